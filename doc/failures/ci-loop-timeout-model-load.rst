Loop bench time-out under the model bench's larger load
========================================================

The clean-clone CI run of 983ea82 ended SIGNOFF FAIL after 7988 s of wall time and 543.2
CPU minutes (doc/results/ci-run-983ea82-fail.txt). The loop bench at ss_hot had not
finished after its 90 minutes, in the transistor run that follows its settling run, so
reference_spur, lock_every_corner and model_agreement had no value there. The loop bench
took 6566 s of CPU at tt and 5872 s at ff_cold, against 3970 and 3558 s in the run of
e5bd25c.

Cause: the model bench, which now judges every band that the BAND override can hold,
measured 11 to 15 bands and 17 to 29 cases a corner and took 1339 to 2147 s of CPU, against
586 to 711 s. signoff starts every bench and corner at once, so for the first half hour
about twenty simulations shared the eight cores (load average 10 to 13), and every other
bench grew with them: the jitter bench by 1.4 times, the ring bench by 1.3 times and the
loop bench by 1.6 times. The planted fault on the filter then reran the model bench at the
three corners for another 31 minutes, two corners at a time.

Fix: the model bench lowers its own CPU priority (nice 19), so its decks take only the
cores that the other benches leave, and it runs four decks at once instead of two, so the
fault's reruns, which run with little else, end sooner. The loop bench's time-out is
100 minutes and the model bench's 90. The bench's own figures do not depend on either
setting, apart from the order in which later bands start their lock-point decks.
