Kicks bunched in one tenth of the cycle
=======================================

The first kick runs of the rebuilt jitter estimate at tt placed 50 kicks on e1 about one
period apart, so that each would land 0.02 of a cycle later than the one before. Their
sensitivities came out near 2400 s/C at every phase, and the ring's share was 2.47 ps
against 0.8 to 1.1 ps in earlier runs.

Cause: the kick times were computed from the period that the ring table's curve gives at
the lock point (326 ps for band 1 at 0.25 V), while the ring ran at 333 ps. A spacing of
1.02 table periods was then 0.998 of the ring's own, so the 50 kicks covered a tenth of
the cycle, and the fit spread the mean shift of that stretch over every phase.

Fix: a short run of the same deck without kicks (period) gives the ring's own period and
every loop node's edges at the lock point, and the kicks are placed by phase from it, one
a cycle. Every kick run logs the least and greatest spacing of its kicks in periods, and
the test of the kick plan checks that each kick lands at its phase.
