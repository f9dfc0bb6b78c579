* ==========================================================================================
* fbdiv.sp : feedback divider, N = 6 to 12
* ==========================================================================================

.subckt fbdiv vreg vdd vss ck n0 n1 n2 n3 fb

* ------------------------------------------------------------------------------------------
* Prescaler at ring rate
* ------------------------------------------------------------------------------------------

* Divides by 2, or by 3 in the one prescaler cycle in which swb is low.
Xpa  ck ab swb ab vreg vss           div_tspcn   $ NAND folded into the flop keeps the full-rate loop short
Xpb  ck ab b vreg vss                div_tspc    $ standard flop, 10 GHz at ss_cold
Xsw  b n0 tc swb vreg vss            div_nand3   $ swallow when n0 is set, two ck periods to settle
Xpck ab pck vreg vss                 div_inv     $ counter clock, light load

* ------------------------------------------------------------------------------------------
* Program counter
* ------------------------------------------------------------------------------------------

* Counts n3 n2 n1 down to 1 once per prescaler cycle, then loads again.
Xf0  pck x0 q0 vreg vss              div_tspc    $ half rate, standard flop
Xf1  pck x1 q1 vreg vss              div_tspc    $ half rate, standard flop
Xf2  pck nx2 qb2 vreg vss            div_tspc    $ half rate, standard flop
Xi0  q0 qb0 vreg vss                 div_inv     $ complements, minimum cell
Xi1  q1 qb1 vreg vss                 div_inv
Xi2  qb2 q2 vreg vss                 div_inv

* terminal count
Xtcn qb2 qb1 q0 tcb vreg vss         div_nand3   $ state 001
Xtc  tcb tc vreg vss                 div_inv     $ drives four gates and the retime flop

* decrement or load
Xg0  tc n1 qb0 x0 vreg vss           div_aoi21   $ static gates, a whole prescaler cycle to settle
Xg1  q1 q0 qb1 qb0 tc n2 x1 vreg vss div_aoi222
Xg2a q1 q0 q2 m1b vreg vss           div_oai21
Xg2b qb2 qb1 qb0 m2b vreg vss        div_nand3
Xg2c tc n3 m3b vreg vss              div_nand2
Xg2  m1b m2b m3b nx2 vreg vss        div_nand3

* ------------------------------------------------------------------------------------------
* Retime and level shift
* ------------------------------------------------------------------------------------------

* Retiming on ck removes the counter's delay and its corner spread from the fb edge.
Xrt  ck tc rb vreg vss               div_tspc    $ rb falls one stage after ck rises
Xri  rb r vreg vss                   div_inv     $ minimum cell, drives one shifter input
Xls  r rb fb vdd vss                 div_shift   $ fb rises through the fast pull-down side
.ends fbdiv
