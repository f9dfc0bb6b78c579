Static phase error at ss_hot
============================

The settling run at ss_hot settles to a phase error of 12.19 ps (1.40 ps peak to peak over
its last 20 cycles, vctrl 0.392 V, drift 0.015 mV) and never enters the bench's 10 ps lock
tolerance, so lock_every_corner is missed there (loop bench, clean-clone CI run of the
second release). The first attempt on this ring missed it too, with the whole top 2444 ppm
from the fitted point; the second attempt took that gap to -509 ppm
(doc/failures/loop-regulator-creep.rst), and the static error stayed.

What is known: band search at ss_hot chooses band 1 (2.768 GHz at the preset, 7.7 % below
the target, against band 0 at 7.9 % above), so the loop sits at 0.392 V, 0.27 V below vdd at
0.665 V. The pump bench at ss_hot, on the pump of the first two attempts, gave a detector
reset pulse of 56.3 ps, a skew of -8.5 ps between the pump's switch drives, 1.42 uA through
the pump with cp_en low, and a net charge of zero at about +4.5 ps of phase error at the
preset. Over a 56 ps reset pulse, a 20 % difference of the up and down currents alone would
hold 11 ps.

The pump bench rerun at ss_hot (python3 benches/pump.py --corner ss_hot, 40.5 s of CPU)
gave, at N = 12 and vctrl 0.40 V, 204.3 uA up and 217.0 uA down (6 % apart; 211.0 and 213.8
uA at 0.30 V), and 0.5 nA through the idle pump. Over the 56 ps overlap the 6 % holds about
3.4 ps; the idle leakage holds well under 0.1 ps. The rest, about 9 ps, comes from the
switching itself: the timing of the up and down switches and the charge they inject, which
the pump bench's charge of -1.0 fC at zero phase error (about 4.5 ps) already shows at 0.30
V.

The third attempt took the pump's up and down currents together over the whole control range
(doc/failures/cp-updn-mismatch.rst). A scratch sweep of detector and pump (its script was
not kept) with vctrl held at 0.392 V at ss_hot split the 9.67 ps of zero-charge error there
into about 3.8 ps from the dump buffer's offset (20 mV, which moves each leg's source node
as it steers), about 3.1 ps from the current mismatch over the reset overlap, and about 2.8
ps from the switching itself. With the replica loop trimming the down legs' bias, the same
sweep gives -4.2 to 4.6 ps over 0.15 to 0.40 V at the five corners, where it gave -15.6 to
10.3 ps.

The first cut of the replica loop, with the amplifier driving nbias alone, settled at ss_hot
to 8.51 ps in a standalone loop bench (settling run only, 1411 s of CPU), but its operating
point failed at ss_cold in the clean-clone CI run (doc/failures/cp-updn-mismatch.rst). With
the amplifier trimming the reference diode instead, the clean-clone CI run locks at all five
corners. At ss_hot the settling run settles to 7.94 ps (1.59 ps pp, vctrl 0.392 V) and locks
1036 ns after the first reference edge, with step_error_pct = 2.13 and a ten-cycle
transistor error of 21.03 ps. The settled errors at the five corners run from -7.43 ps
(ss_cold, vctrl 0.2725 V) to 7.94 ps. The settling run holds about 4 ps more than the
held-vctrl sweep at ss_hot and tt, and about 9 ps less at ss_cold. That part was not split
here. The bench feeds ref through its source resistance and fb from the fitted divider with
its own rise time, and both edges set when the detector's flops fire. The margin to the
bench's 10 ps tolerance is 2.1 ps at ss_hot and 2.6 ps at ss_cold.

The reset overlap (42 to 56 ps, pending pfd-reset-width) and the 30-seed pfdcp bench stay
with the third release.
