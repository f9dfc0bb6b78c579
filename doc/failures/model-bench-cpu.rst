Model bench over its CPU allowance
==================================

The model bench cost 726 to 902 s of CPU a corner in the clean-clone CI runs, and the circuit
fault on the filter runs it a second time at every corner. The plan allows 49 CPU minutes
over CI's three corners for both runs, which is 490 s a corner for one run. A standalone run
at tt before the changes below (python3 benches/model.py --corner tt) took 578 s. Its ring
table of ten bands at a 1 ps step took 261 s, the quiet and kicked runs 297 s, the pump's
phase-error deck 23 s, the .noise deck 6 s, and the pump sweep and the lock-time run in
Icarus 5 s together.

Each deck's step now comes from its own halving study, which is run by
`python3 benches/model.py --corner CORNER --step-study` and recorded at tt and ff_cold in
doc/results/step-model-CORNER.txt. The changes and their effects follow.

.. list-table::
   :header-rows: 1

   * - change
     - CPU before (tt) and after (every run)
     - effect on the figures
   * - ring table at a 2 ps step instead of 1 ps
     - 270 to 306 s against 156 to 221 s
     - bandwidth, phase margin, lock time and jitter move by 2 % of their margins or less on
       halving, and a band frequency by 0.215 % at most
   * - quiet and kicked runs at 1.25 ps (267 steps a cycle) instead of 1 ps
     - 297 s against 217 to 275 s
     - random jitter moves by 0.106 ps at tt and 0.035 ps at ff_cold on halving, against a
       tenth of its margin of 0.225 and 0.243 ps
   * - kicked run stops one period after the supply step, since the supply gain is read
       from the quiet run alone
     - 1.6 ns of 21.7 ns of ring time in the kicked run
     - none, because every edge that the fit pairs lies before the step
   * - detector reset width from a deck of two cycles at zero phase error instead of
       the pump's phase-error deck of twelve cycles
     - 22.6 s against 4.4 s
     - reset width 42.40 ps against 42.52 ps at tt

Standalone runs with these settings took 447 s at tt, 390 s at ss_hot and 449 s at ff_cold,
and the run on the copy with the filter fault took 512 s at tt while other benches loaded the
machine. The CPU of one deck varies by about 25 % with the load, as the ranges above show.

The first try put the quiet and kicked runs at 200 steps a cycle (1.667 ps). Halving that
step moved random jitter at tt from 1.914 to 1.673 ps, more than a tenth of the margin
(doc/results/step-model-tt-kick200.txt). Each edge crossing is interpolated on the time
grid of its own run, and the two runs leave the grid at different points after the first
kick. At 1.667 ps this left a floor of about 250 s/C on the sensitivity at phases where the
ring is quiet, against about 30 s/C at 0.833 ps and 1 ps. A run outside the bench put
1 ps against 0.5 ps at 1.700 and 1.631 ps, which also converges but costs 300 s.

The kicks cannot be spaced more closely with the present fit. It drops the edges within 1.5
periods of a kick and needs an unmoved edge between two kicks, so kicks must lie more than
2.5 periods apart, and the spacing of 2.618 periods is kept. Note that the kicks are placed
from the table's frequency at the lock point (3.0 GHz), while the quiet run measured
2.917 GHz at tt, so the spacing is 2.54 measured periods there.

The twenty kicks sample the narrow peak of the sensitivity at two or three points, and the
jitter follows where they land. At one 1 ps step, a lock point 0.65 mV lower (0.2279 V from
the 1 ps table against 0.2286 V from the 2 ps table) moved random jitter from 1.862 to
1.700 ps. This spread is part of every halving above, and it is left to the 50 kicks that the
plan asks for (RV21).
