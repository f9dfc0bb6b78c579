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

The pump bench rerun at ss_hot (python3 benches/pump.py --corner ss_hot, 40.5 s of CPU)
gives, at N = 12 and vctrl 0.40 V, 204.3 uA up and 217.0 uA down (6 % apart; 211.0 and
213.8 uA at 0.30 V), and 0.5 nA through the idle pump. Over the 56 ps overlap the 6 % holds
about 3.4 ps; the idle leakage holds well under 0.1 ps. The rest, about 9 ps, comes from
the switching itself: the timing of the up and down switches and the charge they inject,
which the pump bench's charge of -1.0 fC at zero phase error (about 4.5 ps) already shows at
0.30 V.

Not yet done: a split of those 9 ps between switch timing and injected charge at 0.392 V.
The repair belongs with the pump matching and reset-pulse work of the third release
(pending rv10-pump-matching and pfd-reset-width).
