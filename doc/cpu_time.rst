==========================================================================================
CPU time of the benches
==========================================================================================

ngspice with the BSIM-CMG OSDI model costs about 10 us per device per Newton iteration on
this machine, so a bench's time follows the simulated nanoseconds times the devices in its
deck. The table gives the ngspice CPU time of one run of each bench at one corner. signoff
runs the corners of its benches at the same time, so CI's wall time is set by the slowest
corner of the loop bench and by how many runs share the cores.

1. Benches in CI
================

The loop bench is the longest run in CI. The ring bench uses two ngspice processes at once.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner
     - run that gave it
   * - loop
     - 1031 s at tt, 940 s at ff_hot (bands 62 s, fit 33 s, settling 291 s, ten-cycle
       transistor run 613 s at tt)
     - ``python3 benches/loop.py --corner tt`` and ``--corner ff_hot``
   * - ring
     - 633 to 704 s, 1030 s at ff_cold (bands rerun at half the step)
     - ``python3 benches/ring.py --corner C --no-regulator``, five corners
   * - startup
     - 7 to 12 s
     - doc/results/startup-CORNER.txt

2. Benches outside CI
=====================

These run as make targets, and their printouts are kept in doc/results.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner
     - run that gave it
   * - whole-transistor deck, 20 ns at tt
     - 240 s
     - ``python3 benches/loop.py --corner tt --time`` (the timing that chose two runs a
       corner for the loop)
   * - whole-transistor settling run, 700 ns at tt
     - about 420 to 500 s for every 50 ns
     - ``make lock-full`` (doc/results/lock-full-tt.txt)
   * - regulator
     - 2 s
     - doc/results/regulator-CORNER.txt
   * - pump
     - 40 s
     - doc/results/pump-CORNER.txt
   * - dividers
     - 337 to 341 s
     - doc/results/dividers-CORNER.txt
   * - ring restart
     - 562 s
     - doc/results/ring-restart-tt.txt
