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

The latest clean-clone run, of 6f79bdf with an empty HOME and no other simulation on the
machine, took 480.9 CPU minutes (28731 s user, 122 s system) and 5467 s of wall time, make
test exit 0 (doc/results/ci-run.txt). A corner took, from the lightest to the worst: loop
4495.0 to 5666.0 s, model 1104.5 to 1632.8 s, its filter fault 1068.4 to 1509.5 s, jitter
1000.4 to 1028.1 s, ring 485.0 to 571.0 s and duty 162.5 to 164.7 s. The model bench now
judges every band that the BAND override can hold, 17 to 29 cases a corner against 7 to 10
before, and while it shares the machine every other bench's CPU grows: the loop bench took
5029.0 s at tt against 3970.0 s in the run of e5bd25c (334.7 CPU minutes, 4423 s wall). It
runs at the lowest CPU priority and four decks at a time, because the run of 983ea82, with
it at normal priority and two decks at a time, drove the loop bench at ss_hot past its 90
minutes (543.2 CPU minutes, 7988 s wall, doc/results/ci-run-983ea82-fail.txt and
doc/failures/ci-loop-timeout-model-load.rst). In the run of 6f79bdf the spec check took
4392 s and the faults 985 s of wall time, and the loop bench's time-out is 100 minutes. The
table below is from the run of 6216d9a, which the text after it describes.

The whole .ci/run was timed with /usr/bin/time in a fresh clone of 6216d9a with an empty
HOME, and make ci-record wrote its figures into doc/results/ci-run.txt, which later runs rewrote. For its first ten
minutes a standalone loop bench at tt, and for about 15 minutes a run of make first-run
(model and jitter benches at tt), shared the machine. The table gives each bench's CPU a
corner from that record against its allowance from the plan (section 5), which is given
over the three corners.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a corner in the clean-clone run of 6216d9a
     - allowance, three corners
   * - ring, every band at 0.45 and 0.15 V
     - 300 (ff_cold) to 392 s (ss_hot); 314 s at tt
     - 10 min (200 s a corner)
   * - loop
     - 3211 (ff_cold) to 4032 s (ss_hot); 3576 s at tt. Wide flag 39 to 49 s, band choice
       164 to 231 s, fit 714 to 803 s, settling run 943 to 1806 s, ten-cycle transistor run
       1224 to 1256 s
     - 95 min (1900 s a corner)
   * - model
     - 543 (ff_cold) to 651 s (tt): ring table 317 to 338 s, lock points 218 to 320 s
     - 18 min (360 s a corner)
   * - jitter
     - 695 (ff_cold) to 741 s (tt): band choice 132 to 207 s, kick decks 462 to 513 s
     - 26 min (520 s a corner)
   * - circuit fault on the filter (the model bench on a patched copy)
     - 294 (ff_cold) to 351 s (tt)
     - 18 min
   * - duty
     - 124 (ff_cold) to 134 s (tt) of ngspice
     - 5 min
   * - startup and its fault
     - about 2 s a corner
     - 2 min
   * - logic and its fault
     - 61.0 s and 26.9 s, run once each
     - 2 min
   * - build, pytest and capacitance
     - about 1 minute
     - 3 min

The whole run took 291.0 CPU minutes (17385 s user, 77 s system) and 61.8 minutes of wall
time on eight cores, against 180 (pending ci-cpu-budget). The loop bench took 180 CPU
minutes over the three corners against 95 (pending loop-bench-time). The same decks cost
more in CI than alone: the model bench's ring table took 317 to 338 s a corner here and
204 s at tt in a standalone run on e115ab1, because signoff runs every bench and corner at once. The
ring bench's end points, the jitter bench apart and the ten-cycle transistor run are taken,
and the first settling check at 200 ns saves nothing where the loop locks after 400 ns (tt
and ss_hot). The settling run on the RTL's band locks later than on the band that the bench
took before (708 ns at ss_hot against 628 ns), and its share grew most. The clean-clone run
of 74e4597 took 225.1 CPU minutes and 49.9 minutes of wall time, with the loop bench at 2632
to 2817 s a corner and the model bench, the jitter's decks still inside it, at 720 to 802 s.
The failed clean-clone run of 8f985d5, on a machine loaded by other simulations, took
14614 s of CPU before its jitter bench was stopped by the bench time-out
(doc/failures/ci-jitter-minutes.rst).

The ring bench now measures every band at 0.45 and 0.15 V and the end bands at the preset as
well, and the seven-point curves run in ``make ring-bands``. Its three decks together
simulate 69.1 ns at tt against 85.9 ns, with 29 % less plateau time. Standalone at tt on
commit ba3e9cc (``python3 benches/ring.py --corner tt``) it took 157 and 195 s of ngspice
CPU in two runs, and the three-point bench of 8f985d5 took 242 s between them. The machine's
load average was 10 to 12 on eight cores, and the same decks cost up to 25 % more from one
run to the next. Scaled to the 855 s of the clean-clone run, the bench should take 9.3 to
11.5 CPU minutes over three corners against its allowance of 10. It has not been timed in a
clean-clone run.

The ring's supply gain at the RTL's band for N = 12 (Ring bench, section 3) adds two search
probes, a five-plateau lock deck and three supply decks to the bench, 13.9 ns at a 2 ps step.
Standalone at tt on commit 78c344f it took 81 s of ngspice CPU beside 205 s for the band
decks, which read 213 s on cdd6af0 before the decks moved into files. The supply gain has
not been timed in a clean-clone run.

The jitter bench now runs apart from the model bench, and the filter fault reruns the model
bench alone. One `signoff sim` run of each at tt, on the tree of commit e115ab1 with that
split, took 423.4 s for the model bench (ring table 203.7 s, lock points 215.1 s, pump
sweep 1.9 s, lock-time run 2.6 s) and 503.2 s for the jitter bench (band search 82.4 s,
lock point 32.8 s, pump sweep 2.9 s, kick decks 364.2 s, reset width 4.4 s, .noise
16.4 s), against 802.1 s for the whole model bench at tt in the CI record. The jitter
bench's own band search, lock point and pump sweep add 118 s, and the filter fault at tt
should fall from 635 s to about the model bench's 423 s, which was not run. The plan allows
360 s a corner for the model bench and 520 s for the jitter bench, so the model bench is
63 s over at tt. Neither bench was run at ss_hot or ff_cold after the split.

Three attempts on the loop bench are recorded. The first chose each deck's step from its
halving record (section 2), and the second started the band choice from the ring's equation,
which cut it from about 190 s to 92 to 142 s a corner. The third tried the plan's lever for
the settling run, an oscillator whose edges follow the integral of f(vctrl) so that the step
follows the reference and the detector: an XSPICE table oscillator in place of the B-source
stalled at the first fb edge at every maximum step from 10 to 50 ps, as the B-source had, and
leaving the regulator out of the settling deck saved nothing (55.3 s of CPU for 50 ns at
2.5 ps either way; doc/failures/loop-settle-step.rst). The loop bench therefore keeps its
steps, and the budget stays pending with the figure of this run.

Four of the cuts that the plan lists are taken in the loop bench from commit be70a92: the
band-choice probes at 2 ps, one coarse plateau on the lock side, plateau windows of one
whole divider cycle, and a transistor run of ten reference cycles with its step at edge 5.
Each deck has its halving record at tt (section 2). The bench now also runs the RTL's
search, which counts four bands at tt. One run at tt on that commit took 3271 s of CPU: the
wide flag 26 s, the band choice 104 s, the fit 516 s, the settling run 1410 s and the
transistor run 1211 s, against 2702 s at tt in the CI record (Loop bench, section 8). The
machine was shared during that run, and the same fit deck cost 732 s in the study that ran
beside other simulations, so these figures cannot show savings of a few hundred seconds.
The settling run locks later on band 1 than on band 2 and took most of the increase. A run
of the band choice, fit and settling run at tt on commit 8eb97bc, on a quieter machine, took
117, 505 and 1234 s. The loop bench stays above its allowance of 1200 s a corner.

The settling run's first lock check now comes at 200 ns in place of 400 ns, one of the cuts
that the design review chose (RV35). The run still pauses every 40 ns from there, so a run
that locks at 400 ns or later places its step exactly when it did before, and the cut saves
time only where the loop locks earlier (ff_cold locked 208 ns after the first reference
edge in the clean-clone run). The length record at tt is given in section 2. At tt itself it
adds five pauses and saves nothing, because the run locks at the check at 520 ns. On commit
965cdea, before the band and plateau cuts, the loop bench at tt took 3465 s of CPU (wide
flag 26 s, band choice 104 s, fit 721 s,
settling run 1235 s, transistor run 1376 s) while other runs shared the machine. A fourth
attempt at the settling step, breakpoints every 3 ps around the reference and fb edges at a
20 ps step, stalled at the first fb edge (doc/failures/loop-settle-step.rst).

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
   * - ring bench, every band at 0.45 and 0.15 V, the end bands at 0.30 V as well
     - 4 ps
     - make ring-step on commits 9f7bd17 (tt) and a915d42 (ss_hot),
       doc/results/step-ring-CORNER.txt: halving moves band_overlap by 0.29 points against a
       margin of 6.24 at tt and by 0.28 against 4.33 at ss_hot. The ff_cold record and the
       8 ps trial, which fails at tt, are from the three-point schedule
   * - ring curves, every band at seven vctrl points (make ring-bands)
     - 2 ps
     - no record of its own. From 4 to 2 ps single frequencies move by up to 0.77 % at tt
       (the ring bench's record above), and from 2 to 1 ps earlier rings moved by 0.20 to
       0.26 % (design review RV12, design failure "Ring frequencies followed the maximum
       time step")
   * - loop bench, band-choice probes
     - 2 ps
     - make loop-step at tt on commit be70a92 (doc/results/step-loop-tt.txt): every count of
       the RTL's search stays the same at 1 ps, and the probes move by 0.12 % or less
   * - loop bench, band fit and transistor run
     - 1 ps
     - the same record: the local Kvco moves by 0.01 % and step_error_pct by 0.03 against
       1.49 allowed. The trial of 2 ps failed (doc/results/step-loop-CORNER-2ps.txt): Kvco at
       the lock point moved 1.85 % against 1.79 % allowed at ss_hot, and gap_ppm 526 to
       905 ppm at ff_cold
   * - loop bench, wide-flag deck
     - 2 ps
     - no record file; at tt 1 ps left the thresholds where they were and moved the reset
       pulse by 0.2 ps (Loop bench, section 1)
   * - loop bench, settling run
     - 2.5 ps
     - from 5 ps the settled error moved 0.81 ps against 0.21 ps allowed at ss_hot, and 2.5 ps
       against 1.25 ps moved it by 0.03 ps (doc/failures/loop-settle-step.rst). Steps above
       5 ps stop with "Timestep too small".
   * - loop bench, settling run's first lock check
     - 200 ns
     - at tt on commit 965cdea, the log of the whole bench with the first check at 200 ns
       (doc/results/loop-tt-agreement.txt) and of ``--settle-only --first-check-ns 400``
       (doc/results/loop-tt-first-check-400.txt) agree in every settling line from 400 ns
       on and in every settle_ figure. ss_hot and ff_cold, where the loop can lock before
       400 ns, were not run.
   * - model bench, ring table, and the jitter bench's band search
     - 2 ps
     - make step-model (doc/results/step-model-CORNER.txt at tt and ff_cold): every row moves
       by less than a tenth of its margin, and the band choice does not change
   * - jitter bench, kick decks
     - 1.25 ps, 267 steps a cycle at 3 GHz
     - make step-jitter at tt (doc/results/step-jitter-tt.txt) moved random_jitter by
       0.0012 ps at 0.625 ps, against 0.215 ps allowed. At 200 steps a cycle it moved
       0.241 ps against 0.209 ps (doc/results/step-model-tt-kick200.txt, made when the model
       bench carried the kicks).
   * - model and jitter benches, lock-point decks
     - 2 ps
     - make step-model at tt on 2d9904b (doc/results/step-model-tt.txt): from 2 to 1 ps
       pm_min_deg moved 0.15 deg against 1.66 allowed, bw_min_mhz 0.09 MHz against 0.32 and
       bw_max_mhz 0.02 MHz against 0.68, and the RTL's bands did not change. The run took
       1361 s of CPU. The ff_cold record predates the lock-point decks.
   * - jitter bench, kicks and .noise
     - 50 kicks into e1 and 25 into xd1.mid, 48 phases
     - every run prints the ring's share at half the kicks and half the phases; in the
       jitter bench's record at tt they move random_jitter by 0.0064 and 0.0056 ps against
       0.215 ps allowed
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
(doc/results/step-loop-CORNER.txt; Loop bench, section 7). At ff_cold it held only
once gap_ppm was taken at the control voltage that the whole top held: at the fitted point it
moved 20 ppm against 9.5 (doc/results/step-loop-ff_cold-fitted-gap.txt).

The loop bench's decks changed after that study: the band is now the RTL's choice, the fit
has one coarse plateau on the lock side, and the transistor run has ten cycles with its step
at edge 5. make loop-step ran them at tt on commit be70a92, with the probes at 2 ps, and
every deck holds (doc/results/step-loop-tt.txt). That study leaves out the settling run and
the wide-flag deck. These decks of the loop bench have no halving record on a commit:

- the settling run, whose record at ss_hot was made on an earlier fit and band and is kept
  in doc/failures/loop-settle-step.rst;
- the wide-flag deck, whose check at 1 and 4 ps at tt is given in Loop bench, section 1;
- at ss_hot and ff_cold, the band fit with its local-gain plateaus and the ten-cycle
  transistor run with its phase step, whose records there (doc/results/step-loop-CORNER.txt)
  belong to the earlier decks.

3. Earlier runs
===============

The clean-clone run of d4f5e56, before the model's repair, took 178.6 CPU minutes (10657 s
user, 60 s system) and 42.6 minutes of wall time: loop 2066 to 2737 s a corner with a
ten-cycle transistor run of 784 to 872 s, model 419 to 469 s, its fault 367 to 404 s, ring 208
to 271 s. The record of fbc3fe0 read 228.6 CPU minutes with a loop step study sharing the
cores for its first 23 minutes.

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
     - 441 s at tt and 512 s at ss_hot (ngspice) on the end-point schedule, 471 s at
       ff_cold on the three-point schedule
     - make ring-step
   * - loop step record, 2 and 5 ps against 1 and 2.5 ps
     - 1150 to 1513 s and 2205 to 2829 s a corner
     - the first make loop-step (doc/results/step-loop-CORNER-2ps.txt)
   * - loop step record, 1 and 2.5 ps against 0.5 and 1.25 ps
     - 2256 to 3017 s and 4375 to 5771 s a corner
     - make loop-step (doc/results/step-loop-CORNER.txt at ss_hot and ff_cold)
   * - model step record, ring table and lock points at 2 and 1 ps
     - 1361 s at tt on 2d9904b, on a machine shared with other runs
     - make step-model (doc/results/step-model-tt.txt)
   * - loop step record of the band choice, fit and transistor run, 2, 1 and 1 ps against
       1, 0.5 and 0.5 ps
     - 2043 s and 3586 s at tt, 5618 s with the study's own work, 75 minutes of wall time
       on a shared machine
     - make loop-step LOOP_STEP_CORNERS=tt on commit be70a92 (doc/results/step-loop-tt.txt)
   * - model step record, with the jitter decks that the model bench then ran
     - 1197 s at ff_cold
     - make step-model (doc/results/step-model-ff_cold.txt)
   * - jitter step record, band search and lock point at 2 and 1 ps, kicks at 1.25 and
       0.625 ps
     - 1413 s at tt
     - make step-jitter (doc/results/step-jitter-tt.txt)
   * - duty step record, 8 to 1 ps
     - 423 s at tt, 432 s at ss_hot
     - make step-duty
   * - startup step record, 40 to 2.5 ns
     - 19 s at tt, 16 s at ss_hot
     - make step-startup
   * - first run, make in a clone with an empty HOME (netlists, model and jitter benches
       at tt)
     - 850 s (661 s of wall time) on 714224d; the longest stretches without a printed line
       are the jitter bench's kick decks (220 s) and band choice (75 s)
     - make first-run (doc/results/first-run-tt.txt)
   * - ring curves at tt, seven vctrl points a band at 2 ps
     - 1052 s (ngspice) on commit 78c344f, of which 950 s the band decks and 103 s the
       supply gain, on a shared machine (767 s on bece8d1, before the supply gain)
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
   * - ring restart, 19-element ring at tt
     - 3099 s (ngspice) on 8f985d5, at a load average of about 24 on eight cores; 562 s on
       the first release's 17-element ring
     - make ring-restart (doc/results/ring-restart-tt.txt)
   * - event-following settling step, 4 ns of the settling deck at tt
     - 8.2 s, and 9.7 s for the bench's deck over the same span
     - make settle-events (doc/results/settle-events-tt.txt)
