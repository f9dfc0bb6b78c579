Asynchronous clock groups dropped the bound on the Gray bus
===========================================================

The first constraints of the logic put ref and fb in plain asynchronous clock groups and
bounded the paths from fb to ref with a 1000 ps max delay that ignores clock latency. Read
into OpenSTA 3.1.0 on a Yosys mapping of the RTL to the ASAP7 RVT cells at TT, they left no
path from fb to ref timed at all. OpenSTA treats a plain asynchronous group as a false path,
which outranks set_max_delay, so the Gray bus would have gone through the flow with its skew
unchecked.

The groups now carry -allow_paths. The paths from ref to fb and the hold checks from fb to
ref are cut by false paths, and the nine endpoints from fb to ref (eight Gray bits and the
watchdog flag) are timed against 1000 ps. ``tests/test_sdc.py`` checks both, and checks that
removing -allow_paths leaves the crossing untimed again.
