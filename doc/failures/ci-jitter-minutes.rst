Jitter bench stopped by the bench time-out in a loaded CI run
==============================================================

The clean-clone CI run of commit 8f985d5 ended SIGNOFF FAIL. Every built row held its limit
at tt, ss_hot and ff_cold and the three planted faults were caught, but random_jitter had no
value: signoff stopped the jitter bench at all three corners after 30 minutes, in its kick
decks, with the band, lock point and filter already printed. The machine was shared with
other simulations during that run (a load of 20 to 26 on eight cores), so the whole run took
14614 s of CPU and 6108 s of wall time. Its record is kept as
doc/results/ci-run-8f985d5-fail.txt, written by make ci-record from that run.

The jitter bench had been split from the model bench in that commit, and it was given no
minutes of its own, so it ran under the default of 30 minutes, where the model bench that
had carried the same decks has 60. Run alone at tt on the same machine under a similar load
it took 654 s of CPU and 537 s of wall time, so the time-out judged the load and not the
decks. The jitter bench now has minutes = 60 in the signoff configuration, as the model
bench has. Its CPU is unchanged.
