Lengthening a running ring left three edges in it
=================================================

The restart run (``make ring-restart``, schematic, tt) switches the 19-element ring to code 15
from code 8 (10 elements) and from code 12 (14 elements) at eight phases of the old period,
with vctrl held at 0.30 V. Each switch is made once directly and once inside a 4 ns ring_en
stop, and the rising edges of ck are counted over 4 ns from 1 ns after the ring runs again.
One edge in the ring gives 4.6 rising edges in that window.

Switched directly from code 12 at phase 4, the ring ran with three edges. It gave 14 rising
edges in the window, and its periods of 271 to 298 ps held to the end of the run, against
879 ps for one edge. With code 12 the elements after e14 keep running as a delayed copy of the
ring, so when the tap moves to e19 they can hold an edge of their own, and the jump of the tap
from the level of e14 to that of e19 can add another. From code 8 the elements after the gated
element xd14 are static, and no case ran with more than one edge. The first release's
17-element ring showed no such mode at tt (design review, DR6).

The counts of every case are given below (doc/results/ring-restart-tt.txt).

=======  ==========  ==========================  ================
step     stop        edges at phases 0 to 7      cases over 1 edge
=======  ==========  ==========================  ================
8 → 15   none        5 5 5 5 5 5 5 5             0
8 → 15   4 ns        5 5 5 5 5 5 5 5             0
12 → 15  none        4 4 4 4 14 5 5 4            1
12 → 15  4 ns        5 5 5 5 5 5 5 5             0
=======  ==========  ==========================  ================

The fix is the stop that the logic already applies, and no circuit was changed. ring_en is
pulsed low for one reference cycle before every trial and before the acquisition, and L is
loaded on the falling edge of ref_clk in the middle of that pulse, so a running ring is never
switched (Control logic, section 5). With ring_en low, n0 is held high and the chain settles
in half a period, about 0.44 ns for code 15 at tt. In the run's stop cases L changes 0.1 ns
after ring_en falls, while the ring is still running down, and every one of the 16 cases ran
with one edge.

The run covers tt only. It does not time the stop as the logic does (2 ns on each side of the
change of L), and a start on a rising vreg (design review, R4) is not simulated.
