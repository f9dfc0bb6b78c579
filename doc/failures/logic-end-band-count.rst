End band 0.2 % from the target ended in cal_fail
================================================

With the neighbouring band 0.2 % below the target (count 31.9), the recount after bisection
read 31 where bisection had read 32, and the bracket rule, which asked the faster band for a
count of at least W, set cal_fail although the band locks at 0.30 V. A band that sits at the
target reads W - 1 or W by the phase of its first edge, so the same happens to an end band
that just reaches the target.

The pair now brackets the target when the faster band counts at least W - 1 and the slower
at most W + 1. A target further out still ends in cal_fail at once, and an end band that
counts W - 1 but cannot reach the target ends in cal_fail after three failed acquisitions.
