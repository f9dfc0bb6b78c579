Output duty at 52.2 % in the first cut
======================================

The first outdiv cut gave 52.2 % duty at M = 2 and tt, because the reset edge left the
vdd latch one stage later than the set edge, through a three-high NAND stack (22 ps against
9 ps). The q side of the latch is now a two-high NAND, and the first driver stage has a
strong pull-up (nfin=6) and a weak pull-down (nfin=2), which slows the rising output edge
by the same amount. Duty is then 50.06 % at tt, 50.03 % at ss_cold and 50.12 % at ff_hot
without mismatch.
