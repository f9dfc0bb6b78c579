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

The whole .ci/run was timed with /usr/bin/time in a fresh clone with an empty HOME, on the
commit that adds the duty bench and the circuit fault on the filter. The table gives each
bench's CPU a corner from that run (user and system time of its ngspice and Python children,
as each bench prints it), against the allowance of the plan (architecture, section 5), which
is given over five corners.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner in the CI run
     - allowance, five corners
   * - ring
     - 636 (ff_hot) to 962 s (ss_cold); 723 s at tt
     - 20 min
   * - loop
     - 2178 (ff_hot) to 2542 s (ss_hot): band choice 178 to 205 s, fit 540 to 608 s,
       settling run 370 to 788 s, ten-cycle transistor run 978 to 1035 s
     - 50 min
   * - model
     - 726 (ff_cold) to 788 s (tt)
     - 25 min
   * - duty
     - 127 (ff_cold) to 146 s (ss_cold)
     - 15 min
   * - circuit fault on the filter (the model bench at five corners on a patched copy)
     - 555 to 677 s a corner, in the run of the commit before
     - 25 min
   * - startup
     - about 5 s
     - 2 min with its fault
   * - logic
     - 25 s of simulation, run once
     - 5 min with its fault
   * - capacitance
     - under 1 s, run once
     - none
   * - planted faults (startup and logic)
     - 17 s together
     - in the benches' allowances

The whole run of the commit before this one, which first carried the circuit fault and whose
model bench stopped at tt (doc/failures/model-kick-window.rst), took 336 CPU minutes (20085 s
user, 99 s system) and 60 minutes of wall time. Standalone duty-bench runs of about 15 CPU
minutes shared the machine during it. The budget of 200 CPU minutes is not met (pending
ci-cpu-budget).

Earlier runs: the run on the commit that keeps each ring plateau to its first whole period took 316 CPU minutes (user and system, 18881 s and 96 s) and 48 minutes of
wall time on eight cores, against the budget of 200 CPU minutes; the run before these cuts
took 575 CPU minutes. A second clean-clone run, on the commit that adds the regulator
results of ss_cold and ff_hot and changes no bench, took 337 CPU minutes (20145 s user,
102 s system) and 50 minutes of wall time, with the loop bench at 2226 to 2494 s a corner,
the ring bench at 686 to 1005 s and the model bench at 757 to 875 s; the same decks cost
5 to 10 % more CPU from one run to the next on this machine. A third clean-clone run, on the
commit whose pump takes its down bias from a replica loop, took 343 CPU minutes (20478 s
user, 108 s system) and 53 minutes of wall time, with the loop bench at 2073 to 2513 s a
corner, the ring bench at 769 to 1131 s and the model bench at 805 to 902 s. Two model-case
runs (make model-band-drift and model-band-reach, one thread each) shared the machine for
its first half hour. The budget is not met (pending ci-cpu-budget). The ring, loop and
model benches each need their 1 ps ring-rate decks, and the plan's allowances were set
before the convergence run fixed that step. The circuit fault that moves a model row reruns
the model bench at five corners, which adds about 50 CPU minutes.

Why the budget cannot hold at this step, by count: ngspice spends about 9 us per device per
Newton iteration with the BSIM-CMG OSDI model, about three iterations a 1 ps step, and
scratch runs with looser and tighter reltol and vntol took the same number of iterations
(their scripts were not kept). With the step left to the truncation error the ring's frequency
moved 0.5 to 1 %, and trtol = 1 with reltol = 1e-4 took as many points as the 1 ps cap. The
ten-cycle transistor run alone is 45 ns of the whole top, about 850 s a corner, 71 CPU
minutes over five corners; the ring bench's sixteen bands at three points need about 50 ns
of ring time, about 570 s a corner before the operating points. These two alone use more
than half of the budget.

A third attempt tried two ngspice options on one ring deck (code 0 at tt, 2.715 ns at the
1 ps step, one thread, scratch decks not kept). The KLU solver (.options klu) took 25.5 s of
CPU against 24.2 s with the default solver, and device bypass (bypass=1) took 30.2 s and gave
the same periods. Neither option cuts the device evaluations that set the time, so the
budget is still not met, and a re-plan of the allowances is asked for.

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
   * - ring bench at tt (five vctrl points a band, before the cut)
     - 1761 s
     - make ring-bands CORNER=tt
   * - ring bench at tt (three vctrl points a band)
     - 942 s
     - python3 benches/ring.py --corner tt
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
     - 28 to 33 s a corner
     - make pump-corners (doc/results/pump-CORNER.txt)
   * - each block's shortest bench at three crossing corners
     - 3797 s in all
     - make crossings (doc/crossings.rst)
   * - model case, band drift at fixed L
     - 1286 s
     - make model-band-drift
   * - model case, band reach at seven corners
     - 2752 s
     - make model-band-reach
   * - dividers
     - 337 to 341 s
     - doc/results/dividers-CORNER.txt
   * - ring restart (first release's ring)
     - 562 s
     - doc/results/ring-restart-tt.txt
