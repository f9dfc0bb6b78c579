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
* ring_en low holds n0 high, and the chain settles with every node static. Groups 0 and 1
* run e1 to e9. From e10 on, a gated element stops the chain unless a later group is chosen
* (l3 for groups 2 and 3, grp3 for group 3), so idle elements draw no current. A gate at
* e6 was left out, because its extra delay widened the step between codes 3 and 4.
xstart  ring_en tap vctrl n0 vreg vss ring_nand2f  $ the loop's only inversion
xd1     n0 vctrl e1 vreg vss ring_delay            $ chain only
xd2     e1 vctrl e2 vreg vss ring_delay            $ tap of code 0
xd3     e2 vctrl e3 vreg vss ring_delay            $ tap of code 1
xd4     e3 vctrl e4 vreg vss ring_delay            $ tap of code 2
xd5     e4 vctrl e5 vreg vss ring_delay            $ tap of code 3
xd6     e5 vctrl e6 vreg vss ring_delay            $ tap of code 4
xd7     e6 vctrl e7 vreg vss ring_delay            $ tap of code 5
xd8     e7 vctrl e8 vreg vss ring_delay            $ tap of code 6
xd9     e8 vctrl e9 vreg vss ring_delay            $ tap of code 7
xd10    e9 l3 vctrl e10 vreg vss ring_delayg       $ tap of code 8, stops unless l3
xd11    e10 vctrl e11 vreg vss ring_delay          $ tap of code 9
xd12    e11 vctrl e12 vreg vss ring_delay          $ tap of code 10
xd13    e12 vctrl e13 vreg vss ring_delay          $ tap of code 11
xd14    e13 grp3 vctrl e14 vreg vss ring_delayg    $ tap of code 12, stops unless grp3
xd15    e14 vctrl e15 vreg vss ring_delay          $ tap of code 13
xd16    e15 vctrl e16 vreg vss ring_delay          $ chain only
xd17    e16 vctrl e17 vreg vss ring_delay          $ tap of code 14
xd18    e17 vctrl e18 vreg vss ring_delay          $ chain only
xd19    e18 vctrl e19 vreg vss ring_delay          $ tap of code 15

* ------------------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------------------
* The two-input select gates fall through a starved foot like the elements, so most of the
* select delay tunes with vctrl as the chain does. The nand4 stages stay unstarved, because
* their static inputs would join every stack node of the gate to its foot. Every tap gate
* is the light ring_nand2h, because a full-width gate on a chain node slowed that element
* by about half and made the band steps uneven.
xt0     sel0 e2 vctrl t0 vreg vss ring_nand2h      $ code 0
xt1     sel1 e3 vctrl t1 vreg vss ring_nand2h      $ code 1
xt2     sel2 e4 vctrl t2 vreg vss ring_nand2h      $ code 2
xt3     sel3 e5 vctrl t3 vreg vss ring_nand2h      $ code 3
xt4     sel0 e6 vctrl t4 vreg vss ring_nand2h      $ code 4
xt5     sel1 e7 vctrl t5 vreg vss ring_nand2h      $ code 5
xt6     sel2 e8 vctrl t6 vreg vss ring_nand2h      $ code 6
xt7     sel3 e9 vctrl t7 vreg vss ring_nand2h      $ code 7
xt8     sel0 e10 vctrl t8 vreg vss ring_nand2h     $ code 8
xt9     sel1 e11 vctrl t9 vreg vss ring_nand2h     $ code 9
xt10    sel2 e12 vctrl t10 vreg vss ring_nand2h    $ code 10
xt11    sel3 e13 vctrl t11 vreg vss ring_nand2h    $ code 11
xt12    sel0 e14 vctrl t12 vreg vss ring_nand2h    $ code 12
xt13    sel1 e15 vctrl t13 vreg vss ring_nand2h    $ code 13
xt14    sel2 e17 vctrl t14 vreg vss ring_nand2h    $ code 14
xt15    sel3 e19 vctrl t15 vreg vss ring_nand2h    $ code 15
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
