Plant dropped a feedback edge at the reference edge
===================================================

The first logic bench runs lost lock every few hundred cycles, and vctrl jumped by up to
0.1 V in one cycle while the count still read W. The plant kept the ring's phase as one
growing number of feedback cycles. In lock each fb edge lands on a reference edge, which is
also where a plant cycle ends, and when the phase reached a whole number there by rounding
alone the next cycle looked for the following half cycle and skipped that edge. The
detector then held up for a whole period.

The plant now keeps only the progress since the last fb edge and its level, and an edge
that is due at the start of a cycle is taken there. A 60000-cycle run in lock with 3 ps of
jitter shows fb periods of 3.99 to 4.01 ns and no gap.
