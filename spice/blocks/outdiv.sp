* ==========================================================================================
* outdiv.sp : output divider, latch and clock driver
* ==========================================================================================

.subckt outdiv vreg vdd vss ck m0 m1 out_en ck_out

* ------------------------------------------------------------------------------------------
* Toggle stages
* ------------------------------------------------------------------------------------------

Xckb ck ckb vreg vss                 div_inv     $ clocks two flops at ring rate
Xt1  ckb t1 t1 vreg vss              div_tspc    $ /2, toggles after each falling ck edge
Xt2  t1 t2 t2 vreg vss               div_tspc    $ /4, ripple
Xt3  t2 t3 t3 vreg vss               div_tspc    $ /8, ripple
Xt4  t3 t4 t4 vreg vss               div_tspc    $ /16, ripple

* ------------------------------------------------------------------------------------------
* Select
* ------------------------------------------------------------------------------------------

* m changes only while out_en is low, and out_en gates the decode.
Xenb out_en enb vreg vss             div_inv     $ static controls, minimum cells
Xm0b m0 m0b vreg vss                 div_inv
Xm1b m1 m1b vreg vss                 div_inv
Xe0  m1 m0 enb e0 vreg vss           div_nor3
Xe1  m1 m0b enb e1 vreg vss          div_nor3
Xe2  m1b m0 enb e2 vreg vss          div_nor3
Xe3  m1b m0b enb e3 vreg vss         div_nor3
Xu1  e0 t1 e1 t2 u1 vreg vss         div_aoi22   $ a whole ck period to settle
Xu2  e2 t3 e3 t4 u2 vreg vss         div_aoi22
Xsel u1 u2 sel vreg vss              div_nand2

* ------------------------------------------------------------------------------------------
* Set and reset pulses
* ------------------------------------------------------------------------------------------

* The selected phase is retimed on falling ck and gates rising ck, so both output edges
* come from rising ck through identical gates and the ripple delay drops out.
Xrt  ckb sel phb vreg vss            div_tspc    $ changes only while ck is low
Xph  phb ph vreg vss                 div_inv
Xsn  ck ph out_en sb vreg vss        div_nand3   $ set, ck on the input nearest the output
Xrn  ck phb out_en rb vreg vss       div_nand3   $ reset, same gate and load as set
Xsi  sb s vreg vss                   div_inv     $ drives one shifter input
Xri  rb r vreg vss                   div_inv     $ same as Xsi

* ------------------------------------------------------------------------------------------
* Level shift and latch
* ------------------------------------------------------------------------------------------

Xss  s sb sx sxb vdd vss             out_shift   $ identical to the reset shifter
Xrs  r rb rx rxb vdd vss             out_shift
Xqn  sxb qb q vdd vss                out_nand2   $ two-high stack, the reset edge takes one more stage
Xqbn rxb q out_en qb vdd vss         out_nand3   $ out_en low forces q low with ck stopped

* ------------------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------------------

* The first stage is skewed to slow the rising output edge by the latch's extra stage.
Xb1  q ckn vdd vss                   out_inv     $ nfin 6 up, 2 down
Xb1d qb ckd vdd vss                  out_inv     $ dummy, loads qb like q
Xb2  ckn ck_out vdd vss              out_drv     $ converter clock input, 20 fF
.ends outdiv
