* ==========================================================================================
* ring.sp : length-banded starved ring oscillator
* ==========================================================================================

.subckt ring vreg vss vctrl ring_en l0 l1 l2 l3 ck

* ------------------------------------------------------------------------------------------
* Band decode
* ------------------------------------------------------------------------------------------
* l0..l3 arrive at vdd level and drive vreg gates directly, so only complements are made.
xlb0    l0 l0b vreg vss ring_inv                   $ complement for the decode
xlb1    l1 l1b vreg vss ring_inv                   $ complement for the decode
xlb2    l2 l2b vreg vss ring_inv                   $ complement for the decode
xlb3    l3 l3b vreg vss ring_inv                   $ complement for the decode
xsel0   l0 l1 sel0 vreg vss ring_nor2              $ position 0 in every group
xsel1   l0b l1 sel1 vreg vss ring_nor2             $ position 1 in every group
xsel2   l0 l1b sel2 vreg vss ring_nor2             $ position 2 in every group
xsel3   l0b l1b sel3 vreg vss ring_nor2            $ position 3 in every group
xgrp0   l2 l3 grp0 vreg vss ring_nor2              $ group 0
xgrp1   l2b l3 grp1 vreg vss ring_nor2             $ group 1
xgrp2   l2 l3b grp2 vreg vss ring_nor2             $ group 2
xgrp3   l2b l3b grp3 vreg vss ring_nor2            $ group 3

* ------------------------------------------------------------------------------------------
* Loop gate and chain
* ------------------------------------------------------------------------------------------
* ring_en low holds n0 high, and the chain settles with every node static.
xstart  ring_en tap vctrl n0 vreg vss ring_nand2f  $ the loop's only inversion
xd1     n0 vctrl e1 vreg vss ring_delay            $ tap of code 0
xh1a    e1 vctrl h1 vreg vss ring_delay            $ two in parallel, one tap load: about de/2
xh1b    e1 vctrl h1 vreg vss ring_delay            $ second half of h1
xd2     e1 vctrl e2 vreg vss ring_delay            $ tap of code 2
xd3     e2 vctrl e3 vreg vss ring_delay            $ tap of code 3
xd4     e3 vctrl e4 vreg vss ring_delay            $ tap of code 4
xd5     e4 vctrl e5 vreg vss ring_delay            $ tap of code 5
xd6     e5 vctrl e6 vreg vss ring_delay            $ tap of code 6
xd7     e6 vctrl e7 vreg vss ring_delay            $ tap of code 7
xd8     e7 vctrl e8 vreg vss ring_delay            $ tap of code 8
xd9     e8 vctrl e9 vreg vss ring_delay            $ tap of code 9
xd10    e9 vctrl e10 vreg vss ring_delay           $ tap of code 10
xd11    e10 vctrl e11 vreg vss ring_delay          $ tap of code 11
xd12    e11 vctrl e12 vreg vss ring_delay          $ tap of code 12
xd13    e12 vctrl e13 vreg vss ring_delay          $ tap of code 13
xd14    e13 vctrl e14 vreg vss ring_delay          $ tap of code 14
xd15    e14 vctrl e15 vreg vss ring_delay          $ tap of code 15

* ------------------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------------------
* Every element output carries one tap, so de is the same along the chain. Code 1 taps a
* double-strength element after e1 (h1), which adds about half of de, because whole steps
* near the short end would leave too little overlap.
* The two-input select gates fall through a starved foot like the elements, so most of the
* select delay tunes with vctrl as the chain does. The nand4 stages stay unstarved, because
* their static inputs would join every stack node of the gate to its foot.
xt0     sel0 e1 vctrl t0 vreg vss ring_nand2f      $ code 0
xt1     sel1 h1 vctrl t1 vreg vss ring_nand2f      $ code 1
xt2     sel2 e2 vctrl t2 vreg vss ring_nand2f      $ code 2
xt3     sel3 e3 vctrl t3 vreg vss ring_nand2f      $ code 3
xt4     sel0 e4 vctrl t4 vreg vss ring_nand2f      $ code 4
xt5     sel1 e5 vctrl t5 vreg vss ring_nand2f      $ code 5
xt6     sel2 e6 vctrl t6 vreg vss ring_nand2f      $ code 6
xt7     sel3 e7 vctrl t7 vreg vss ring_nand2f      $ code 7
xt8     sel0 e8 vctrl t8 vreg vss ring_nand2f      $ code 8
xt9     sel1 e9 vctrl t9 vreg vss ring_nand2f      $ code 9
xt10    sel2 e10 vctrl t10 vreg vss ring_nand2f    $ code 10
xt11    sel3 e11 vctrl t11 vreg vss ring_nand2f    $ code 11
xt12    sel0 e12 vctrl t12 vreg vss ring_nand2f    $ code 12
xt13    sel1 e13 vctrl t13 vreg vss ring_nand2f    $ code 13
xt14    sel2 e14 vctrl t14 vreg vss ring_nand2f    $ code 14
xt15    sel3 e15 vctrl t15 vreg vss ring_nand2f    $ code 15
xg0     t0 t1 t2 t3 or0 vreg vss ring_nand4        $ one tap of the group is live
xg1     t4 t5 t6 t7 or1 vreg vss ring_nand4        $ one tap of the group is live
xg2     t8 t9 t10 t11 or2 vreg vss ring_nand4      $ one tap of the group is live
xg3     t12 t13 t14 t15 or3 vreg vss ring_nand4    $ one tap of the group is live
xs0     grp0 or0 vctrl ors0 vreg vss ring_nand2f   $ group enable
xs1     grp1 or1 vctrl ors1 vreg vss ring_nand2f   $ group enable
xs2     grp2 or2 vctrl ors2 vreg vss ring_nand2f   $ group enable
xs3     grp3 or3 vctrl ors3 vreg vss ring_nand2f   $ group enable
xsum    ors0 ors1 ors2 ors3 tap vreg vss ring_nand4 $ one group is live

* ------------------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------------------
xck     n0 ck vreg vss ring_ckbuf                  $ vreg swing to both dividers

.ends ring
