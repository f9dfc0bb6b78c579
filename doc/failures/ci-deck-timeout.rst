Wall-clock time-out of ngspice under a loaded CI run
====================================================

In the clean-clone CI run the ring bench stopped at tt, ss_cold and ss_hot with "ngspice ran
past 1800 s" on its six-band deck, so the ring rows had no figure at three corners. signoff
ran the ring and model benches of all five corners at once, 21 ngspice processes on eight
cores, and the deck that takes about 600 s of CPU alone stretched past the runner's fixed
wall-clock limit.

A wall-clock limit inside a bench judges the machine's load, not the simulation. The runner
and the loop bench's interactive sessions now have no time-out of their own, and each bench
is bounded by its minutes in the signoff configuration, which signoff enforces for the whole
bench.
