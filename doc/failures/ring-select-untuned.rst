Select path did not tune with vctrl
===================================

In the first netlist the tap select gates were plain nand gates. About 45 % of the fastest
band's period was then fixed delay, and Kvco/f at the preset was 0.82 per volt in band 0 against
1.42 per volt in band 15 (tt). Feet shared between select gates did not help, since the
static-high inputs of a nand4 join every stack node to the foot and that charge discharges the
output unstarved. A starved pair placed above the switches did tune, but it was slow (140 ps of
select delay) and convex at low vctrl, because its source rides on the stack. Every
two-input select gate now has its own foot with the ring input next to it, and the nand4
stages stay plain. Kvco/f at the preset is then 1.10 to 1.29 per volt over the bands at tt.
