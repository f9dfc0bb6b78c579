==========================================================================================
CPU time of the benches
==========================================================================================

ngspice with the BSIM-CMG OSDI model costs about 10 us per device per Newton iteration on
this machine, so a bench's time follows its number of time steps times the devices in its
deck. Every ring-rate deck runs at a 1 ps maximum step, the setting at which halving the step
moves the ring's frequency by less than 0.1 % (doc/results/ring-step-CORNER.txt). That step
costs about six times the steps of the first release's decks, and the resized ring does not
change the device count. signoff runs the corners of every bench, and several benches, at the
same time, so CI's wall time is set by the total CPU over the eight cores.

1. Clean-clone CI run
=====================

The whole .ci/run was timed once with /usr/bin/time in a fresh clone with an empty HOME.
The table gives each bench's CPU a corner from that run (user and system time of its
ngspice and Python children, as each bench prints it), against the allowance of the plan
(architecture, section 5), which is given over five corners.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner in the CI run
     - allowance, five corners
   * - ring
     - 1820 to 1880 s at ff_cold and ff_hot; at tt, ss_cold and ss_hot it stopped on the runner's time-out after 1800 s of wall time (1761 s at tt from make ring-bands, 2513 s at ss_cold from signoff sim after the time-out was removed)
     - 20 min
   * - loop
     - 2644 (ff_hot) to 3250 s (ss_hot): band choice 352 to 374 s, fit 351 to 368 s, settling run 616 to 1191 s, ten-cycle transistor run 1283 to 1377 s
     - 50 min
   * - model
     - 1578 (ss_cold) to 2038 s (ff_hot)
     - 25 min
   * - startup
     - about 7 s
     - 2 min with its fault
   * - logic
     - 56 s, run once
     - 5 min with its fault
   * - capacitance
     - under 1 s, run once
     - none
   * - planted faults (startup and logic)
     - 25 s together
     - in the benches' allowances

The whole run took 575 CPU minutes (user and system, 34338 s and 159 s) and 78 minutes of
wall time on eight cores, against the budget of 200 CPU minutes. Three corners of the ring
bench were cut short by the time-out, so a whole run costs a few CPU minutes more. The budget is not met (pending
ci-cpu-budget). The ring, loop and model benches each need their 1 ps ring-rate decks, and
the plan's allowances were set before the convergence run fixed that step. The circuit
fault that moves a model row is kept out of CI for the same reason (pending
fault-circuit-2), since it would rerun the model bench at five corners.

2. Benches outside CI
=====================

These run as make targets, and their printouts are kept in doc/results.

.. list-table::
   :header-rows: 1

   * - run
     - CPU
     - where
   * - ring step study, bands 0 and 15 at 2, 1 and 0.5 ps
     - 992 s at tt, 799 s at ff_cold
     - make ring-step
   * - ring bench at tt
     - 1761 s
     - make ring-bands CORNER=tt
   * - regulator bench with the ring as its load
     - 503 to 609 s a corner
     - make regulator-corners
   * - model bench with the sweep of Kvco and passives
     - 1601 s at tt
     - make model-sweep CORNER=tt
   * - logic fault on a patched copy
     - 25 to 29 s
     - signoff's fault run, or benches/logic.py on a patched copy
   * - whole-transistor settling run, 700 ns at tt (first release)
     - about 420 to 500 s for every 50 ns
     - make lock-full (doc/results/lock-full-tt.txt)
   * - pump
     - 40 s
     - doc/results/pump-CORNER.txt
   * - dividers
     - 337 to 341 s
     - doc/results/dividers-CORNER.txt
   * - ring restart (first release's ring)
     - 562 s
     - doc/results/ring-restart-tt.txt
