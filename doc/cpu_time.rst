==========================================================================================
CPU time of the benches
==========================================================================================

ngspice with the BSIM-CMG OSDI model costs about 9 us per device per Newton iteration on this
machine, so a bench's time follows its number of time steps times the devices in its deck.
signoff runs the three corners of every bench, and several benches, at the same time, so CI's
wall time on eight cores is set by the longest bench, and on two cores by the total CPU. The
plan gives the whole .ci/run 180 CPU minutes at three corners, and the benches that exist
before the supply, pfdcp and flow benches 145 of them.

1. Clean-clone CI run
=====================

The whole .ci/run was timed with /usr/bin/time in a fresh clone of d4f5e56 with an empty
HOME, and make ci-record wrote its figures into doc/results/ci-run.txt as it stood at commit
8d3b591. The table gives each bench's CPU a corner from that record against its allowance
from the plan, which is given over the three corners.

The record now in doc/results/ci-run.txt is the clean-clone run of fbc3fe0 (exit 0, SIGNOFF
OPEN, every row met that the earlier record met). It ran while a loop step study (five
ngspice threads) shared the eight cores for its first 23 minutes, and every bench's CPU in it
is 15 to 30 % above the earlier record's (loop 2634 to 3459 s a corner, model 491 to 553 s,
its fault 563 to 629 s, ring 258 to 331 s), 228.6 CPU minutes and 55.8 minutes of wall time in
all. The figures below keep the clean run of d4f5e56, whose decks and steps are the same; the
only change to the benches since, the control voltage at which gap_ppm is taken, costs no
simulation.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner in the clean-clone run of d4f5e56
     - allowance, three corners
   * - ring
     - 208 (ff_cold) to 271 s (ss_hot); 215 s at tt
     - 18 min (360 s a corner)
   * - loop
     - 2066 (ff_cold) to 2737 s (ss_hot); 2316 s at tt. Band choice 92 to 142 s, fit 520
       to 542 s, settling run 552 to 1289 s, ten-cycle transistor run 784 to 872 s
     - 60 min (1200 s a corner)
   * - model
     - 419 (ss_hot) to 469 s (ff_cold); 451 s at tt
     - 37 min with the fault below (490 s a corner for each run)
   * - circuit fault on the filter (the model bench on a patched copy)
     - 367 (ss_hot) to 404 s (tt)
     - 12 min, traded with the model bench's 37
   * - duty
     - 75 (tt) to 87 s (ff_cold) of ngspice
     - 7 min
   * - startup and its fault
     - about 2 s a corner
     - 2 min
   * - logic and its fault
     - 27.5 s and about 14 s, run once each
     - 3 min
   * - build, pytest and capacitance
     - about 1 minute
     - 3 min

The whole run took 178.6 CPU minutes (10657 s user, 60 s system) and 42.6
minutes of wall time on eight cores. The budget of 145 CPU minutes is not met (pending
ci-cpu-budget). Nearly all of the excess is the loop bench, whose decks fail their halving
check at any step above 1 ps for the ring and 2.5 ps for the settling run (next section). The
cuts that the plan lists were weighed in its order. The ring bench needs none, since it holds
its allowance at its own step. The model's .noise phases cost about 12 s a corner, so halving
them saves nothing. Leaving the settling run's agreement figure to a make target would save
only its last 40 reference cycles. None of them brings the loop bench near 1200 s a corner.

Three attempts on the loop bench are recorded. The first chose each deck's step from its
halving record (section 2), and the second started the band choice from the ring's equation,
which cut it from about 190 s to 92 to 142 s a corner. The third tried the plan's lever for
the settling run, an oscillator whose edges follow the integral of f(vctrl) so that the step
follows the reference and the detector: an XSPICE table oscillator in place of the B-source
stalled at the first fb edge at every maximum step from 10 to 50 ps, as the B-source had, and
leaving the regulator out of the settling deck saved nothing (55.3 s of CPU for 50 ns at
2.5 ps either way; doc/failures/loop-settle-step.rst). The loop bench therefore keeps its
steps, and the budget stays pending with its best figure, the 178.6 CPU minutes of the clean-clone run of d4f5e56.

2. Steps from the halving record
================================

Each deck's step is the largest at which halving it moves every figure that the deck feeds by
less than a tenth of that figure's margin to its limit. The table gives the chosen step of each
kind of deck and the record that chose it.

.. list-table::
   :header-rows: 1

   * - deck
     - step
     - record
   * - ring bench, every band at three vctrl points
     - 4 ps
     - make ring-step (doc/results/step-ring-CORNER.txt at tt, ss_hot and ff_cold): halving
       moves band_overlap by 0.39 points against a margin of 6.0 at tt, and 8 ps fails there
   * - loop bench, band-choice probes, band fit and ten-cycle transistor run
     - 1 ps
     - make loop-step on the trial steps (doc/results/step-loop-CORNER-2ps.txt): from 2 ps, Kvco at the lock point
       moved 1.85 % against 1.79 % allowed at ss_hot, and gap_ppm 526 to 905 ppm at ff_cold
   * - loop bench, settling run
     - 2.5 ps
     - from 5 ps the settled error moved 0.81 ps against 0.21 ps allowed at ss_hot, and 2.5 ps
       against 1.25 ps moved it by 0.03 ps (doc/failures/loop-settle-step.rst). Steps above
       5 ps stop with "Timestep too small".
   * - model bench, ring table
     - 2 ps
     - make step-model (doc/results/step-model-CORNER.txt at tt and ff_cold): every row moves
       by less than a tenth of its margin, and the band choice does not change
   * - model bench, kick decks
     - 1.25 ps, 267 steps a cycle at 3 GHz
     - the same record; at 200 steps a cycle random_jitter moved 0.241 ps against 0.209 ps
       allowed (doc/results/step-model-tt-kick200.txt)
   * - model bench, .noise
     - 12 phases
     - the same record: 24 phases move random_jitter by 0.02 to 0.05 ps
   * - duty bench
     - 4 ps
     - make step-duty (doc/results/step-duty-CORNER.txt at tt and ss_hot): 0.013 points against
       0.050 allowed at ss_hot
   * - startup bench
     - 20 ns
     - make step-startup (doc/results/step-startup-CORNER.txt at tt and ss_hot): preset_c1_us
       moved 3.8 ns against 5.6 ns allowed at ss_hot

The loop bench's first record was made at 2 and 5 ps against their halves
(doc/results/step-loop-CORNER-2ps.txt). make loop-step then compared the chosen 1 and 2.5 ps
with 0.5 and 1.25 ps in the whole bench at tt, ss_hot and ff_cold, and every deck holds
(doc/results/step-loop-CORNER.txt; doc/loop_bench.rst, section 6). At ff_cold it held only
once gap_ppm was taken at the control voltage that the whole top held: at the fitted point it
moved 20 ppm against 9.5 (doc/results/step-loop-ff_cold-fitted-gap.txt).

3. Earlier runs
===============

The second release ran CI at five corners with every ring-rate deck at 1 ps. Its clean-clone
runs took 316 to 414 CPU minutes and 48 to 91 minutes of wall time, with the loop bench at
1987 to 2542 s a corner, the ring bench at 610 to 1131 s and the model bench at 667 to 902 s.
KLU and device bypass cut nothing on a ring deck (25.5 and 30.2 s against 24.2 s).

4. Benches outside CI
=====================

These run as make targets, and their printouts are kept in doc/results.

.. list-table::
   :header-rows: 1

   * - run
     - CPU
     - where
   * - ring step record, every band at 4 and 2 ps
     - 523 s at tt (ngspice), about 600 to 640 s at ss_hot and ff_cold
     - make ring-step
   * - loop step record, 2 and 5 ps against 1 and 2.5 ps
     - 1150 to 1513 s and 2205 to 2829 s a corner
     - the first make loop-step (doc/results/step-loop-CORNER-2ps.txt)
   * - loop step record, 1 and 2.5 ps against 0.5 and 1.25 ps
     - 2256 to 3017 s and 4375 to 5771 s a corner
     - make loop-step (doc/results/step-loop-CORNER.txt)
   * - model step record
     - 1167 s at tt, 1197 s at ff_cold
     - make step-model
   * - duty step record, 8 to 1 ps
     - 423 s at tt, 432 s at ss_hot
     - make step-duty
   * - startup step record, 40 to 2.5 ns
     - 19 s at tt, 16 s at ss_hot
     - make step-startup
   * - ring bench at tt (five vctrl points a band, 1 ps)
     - 1761 s
     - make ring-bands CORNER=tt
   * - make corners on commit 1cabd8e, every CI bench at ss_cold, ff_hot and the three
       crossings
     - loop 2314 to 2779 s a corner (1694 s at ff_cold_rc_high, where it stopped), model 365 to
       442 s, ring 160 to 271 s, duty 84 to 100 s, startup about 2 s; 25 runs, about 4.2 CPU
       hours in all
     - make corners (doc/results/corner-BENCH-CORNER.txt)
   * - regulator bench with the ring as its load
     - 503 to 609 s a corner
     - make regulator-corners
   * - model bench with the sweep of Kvco and passives
     - 1601 s at tt
     - make model-sweep CORNER=tt
   * - logic fault on a patched copy
     - 13 to 14 s
     - signoff's fault run, or benches/logic.py on a patched copy
   * - whole-transistor settling run, 700 ns at tt (first release)
     - about 420 to 500 s for every 50 ns
     - make lock-full (doc/results/lock-full-tt.txt, first release, figures read back by a
       script that was not kept)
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
