Static phase error at ss_hot
============================

The settling run at ss_hot settles to a phase error of 12.19 ps (1.40 ps peak to peak over
its last 20 cycles, vctrl 0.392 V, drift 0.015 mV) and never enters the bench's 10 ps lock
tolerance, so lock_every_corner is missed there (loop bench, clean-clone CI run of the
second release). The first attempt on this ring missed it too, with the whole top 2444 ppm
from the fitted point; the second attempt took that gap to -509 ppm
(doc/failures/loop-regulator-creep.rst), and the static error stayed.

What is known: band search at ss_hot chooses band 1 (2.768 GHz at the preset, 7.7 % below
the target, against band 0 at 7.9 % above), so the loop sits at 0.392 V, 0.27 V below vdd
at 0.665 V. The pump bench at ss_hot (doc/results/pump-ss_hot.txt) gives a detector reset
pulse of 56.3 ps, a skew of -8.5 ps between the pump's switch drives, 1.42 uA through the
pump with cp_en low, and a net charge of zero at about +4.5 ps of phase error at the preset.
Over a 56 ps reset pulse, a 20 % difference of the up and down currents alone would hold
11 ps.

Not yet done: the up and down currents at 0.392 V at ss_hot, and a split of the 12 ps into
the pump's mismatch, its leakage and the detector's skew. The repair belongs with the pump
matching and reset-pulse work of the third release (pending rv10-pump-matching and
pfd-reset-width).
