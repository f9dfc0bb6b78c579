==========================================================================================
Loop bench
==========================================================================================

The loop bench closes ringclock at N = 12 and M = 2 at one corner and shows that it locks.
The whole loop in transistors would take hours of CPU a corner, so two runs stand in for
it. The settling run keeps every block in transistors except the ring and the dividers,
which are a behavioural model fitted to the transistor ring at the same corner. The
transistor run is the whole top in transistors for ten reference cycles, started at the
lock point. Both runs start from the same band choice and fit. A command bench reads the
capacitance of the built netlists for the capacitance row.

1. Runs
=======

The table lists the runs of one corner in the order they start. The settling run and the
transistor run start together once the fit is known.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what it gives
   * - band choice
     - bias, ldo, ring, fbdiv, outdiv and pump in transistors, vctrl held at 0.30 V by a
       source; each probe settles 0.3 ns and is timed over 2.5 ns
     - the band whose preset frequency lies nearest 3.0 GHz, and its load on vreg
   * - band fit
     - the same circuit in two decks of three and two vctrl plateaus (0.24, 0.30 and
       0.36 V, then the lock point that those three predict and a point 0.12 V beyond the
       preset); each deck lets vreg settle 5 ns under the ring's load before its first
       plateau, and each plateau lasts one whole divider cycle
     - a cubic f(vctrl) on five points, its residual and Kvco at the lock point
   * - settling run
     - bias, ldo, pfd, cp and lpf in transistors, ring and dividers behavioural
     - lock from the preset with a 200 ps phase error, then the response to a 100 ps
       step of the reference
   * - transistor run
     - the whole top in transistors, pump off until the first reference edge
     - the count, the sign of the correction, power and spur

The band choice starts from the band that the ring's equation f = 1/(2(L·de + fs)) puts
nearest 3.0 GHz, with de = 18.02 ps and fs = 96.86 ps taken from the end bands of the ring
bench at tt and 0.30 V. The first probe scales both delays to the corner, and the band they
then give is probed next. Probing then steps towards 3.0 GHz until two neighbouring bands
lie on either side of it, and the nearer of the two is chosen. Two or three probes are
usual. The preset frequency must fall with the band over every band probed, or the bench
stops.

2. Lock verdict
===============

The figure locked is 1 only when every condition below holds. The settling run is judged
on its own phase error at each reference edge (fb minus ref).

.. list-table::
   :header-rows: 1

   * - condition
     - run
     - limit
   * - last 20 reference cycles within the tolerance
     - settling
     - 10 ps
   * - vctrl drift over those cycles (peak to peak of the cycle means)
     - settling
     - 1 mV
   * - ck cycles per fb period, every cycle
     - transistor
     - exactly 12
   * - kick of vctrl against the edge before, at the later and at the earlier step
     - transistor
     - right sign, 0.2 mV or more
   * - largest phase error over the ten cycles
     - transistor
     - 30 ps
   * - frequency of the whole top at the settled lock point, against the reference
     - transistor
     - 1000 ppm

The transistor run holds the pump off while the ring starts and ref stays low. It times
the fb period between the first two fb edges after 5 ns of settling, one whole divider
cycle, and places reference edge 0 one such period after the second of them; the pump is
enabled 0.5 ns after it. Edges 1
to 9 keep the reference period. Edge 9 comes 10 ps late and edge 10 comes 10 ps early.
The gap of the last row is the top's offset over its timed fb period plus the fit's change
of frequency between the control voltage that the top held over that period and the settled
lock point. The top starts with its filter at the fitted lock point, but its operating point
and the idle pump move vctrl by 0.1 to 0.3 mV before the timed period, which at ff_cold's
4.3 GHz/V is about 400 ppm. Up to commit 7a0fd25 the gap took the fitted point in place of
the held one, and read 905 ppm at ff_cold at 1 ps (doc/results/step-loop-ff_cold-fitted-gap.txt).

3. Figures
==========

The bench prints the figures below, each from the run named beside it. Every figure is
a schematic simulation in ngspice.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - meaning
   * - band, preset_ghz
     - band choice
     - chosen band and its ring frequency at 0.30 V
   * - fit_residual_mhz
     - band fit
     - largest distance of the five points from the cubic
   * - kvco_ghz_per_v
     - band fit
     - slope of the cubic at the settled lock point
   * - settle_locked, settle_lock_ns, settle_error_ps, settle_vctrl_v
     - settling
     - lock, lock time from the first reference edge, mean error and vctrl over the last
       20 cycles
   * - step_error_pct
     - settling
     - agreement of the settling run with the phase-domain model (section 4)
   * - gap_ppm, count_ok, correction_ok, transistor_error_max_ps
     - transistor
     - the conditions of section 2
   * - power_mw, spur_dbc
     - transistor
     - supply power and the worse sideband at 1.5 GHz ± 250 MHz of ck_out, over reference
       cycles 1 to 9, which hold no forced step
   * - locked
     - both
     - 1 when every condition of section 2 holds

4. Agreement with the model
===========================

Once the settling run has locked, every later reference edge moves 100 ps earlier. The
run's error at the 40 reference edges from the step on, less the mean error of the 20
cycles before it, is compared with the phase-domain model's response to the same step.
step_error_pct is the largest difference of the two over those 40 cycles, in percent of
the 100 ps step. The model takes the parameters that the bench itself measures at the
corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - source
   * - kvco_hz_per_v
     - slope of the band fit at the settled lock point
   * - icp_a
     - 12 times the unit current from the bias to the pump, read in the settling run
   * - r_ohm, c1_f, c2_f
     - the built filter netlist, scaled by the corner's r_scale and c_scale

The model's pump delivers each cycle's charge at the reference edge that starts it, as
the pump does: the error at edge k+1 is the sum of the responses of vctrl's phase to the
pulses of edges 0 to k, each pulse the error times Icp, with the filter's impedance taken
in its time form (T·Icp·Kvco/(N(C1+C2))·(t + (R·C1 − τ)(1 − e^(−t/τ))), τ = R·C1·C2/(C1+C2)).
A continuous-time response delayed by half a period, the model of the second release's first
CI run, corrected 7 ps in the first cycle at ff_cold where the settling run corrected 29 ps,
and read 14 to 23 % against the 20 % of the model_agreement row (doc/failures/model-step-continuous.rst).

5. Regulator load in the ring decks
===================================

Each ring deck finds its operating point with the ring stopped, so vreg starts unloaded and
its amplifier takes several nanoseconds to follow the ring's current: at ss_hot vreg crept
about 1.3 mV over 10 ns, enough to move the ring by 0.25 % after a fit's window. Every ring
deck therefore carries a current source on vreg that stands for the ring's load at the
operating point and ramps off over 0.3 ns as the ring starts (the band choice 1.35 mA, the
fit's first deck the probe's load scaled by 1 per volt, the second deck and the whole top
the load that the first deck's points give at their own vctrl). The ring's period also
follows the divider's twelve states, so a plateau of six periods read up to 400 ppm off its
cycle mean; every fit plateau and the whole top's fb period are therefore timed over whole
divider cycles (doc/failures/loop-regulator-creep.rst).

6. Simulator settings
=====================

Each deck runs one setting at every corner, given in the table, and stops on a whole
picosecond (doc/failures/loop-stop-off-grid.rst). A failed run is not repeated. Its log
keeps the error and the bench exits non-zero.

.. list-table::
   :header-rows: 1

   * - deck
     - method
     - maximum step
   * - band choice
     - trap
     - 1 ps
   * - band fit, transistor run
     - trap
     - 1 ps, the same in both because gap_ppm compares them
   * - settling run
     - trap
     - 2.5 ps, below the 5 ps at which every larger step tried stalls on a detector reset
       (doc/failures/loop-settle-step.rst)

Each step is the largest at which halving it moves every figure that the deck feeds by
less than a tenth of that figure's margin to its limit. ``python3 benches/loop.py --corner
CORNER --step-study`` runs the whole bench at these steps and at half of them, one run
beside the other, and prints every figure with its move and margin. It exits non-zero when
a deck does not hold. The margins are taken from the run at the chosen steps, as the table
gives them.

.. list-table::
   :header-rows: 1

   * - deck
     - figure
     - margin
   * - band choice, band fit
     - probe frequency, fit frequencies at the points that both runs share
     - 2.5 % of the frequency, so that a move below 0.25 % holds
   * - band fit
     - fitted lock point
     - distance to 0.15 V or 0.45 V
   * - band fit
     - Kvco at the fitted lock point
     - the margin of step_error_pct, as a fraction of Kvco, because the model's step
       response moves by less than Kvco does
   * - settling run
     - settle_error_ps, settle_error_pp_ps
     - 10 ps less the magnitude of the error, 20 ps less the peak to peak
   * - settling run
     - settle_lock_ns, settle_vctrl_v, settle_drift_mv
     - 1200 ns less the lock time, distance to 0.15 V or 0.45 V, 1 mV less the drift
   * - settling run
     - step_error_pct
     - 20 % less the figure
   * - transistor run
     - transistor_error_max_ps, gap_ppm
     - 30 ps less the error, 1000 ppm less the magnitude of the gap
   * - transistor run
     - power_mw, spur_dbc
     - 20 mW less the power, -35 dBc less the spur

The band, the count, the correction and the verdict must be the same in both runs, or the
study stops. The study was run on a trial of twice these steps (2 ps for the ring decks and
5 ps for the settling run) against the steps of the table, at tt, ss_hot and ff_cold
(doc/results/step-loop-CORNER-2ps.txt). Every deck held at tt. At ss_hot and ff_cold some figures
moved by more than a tenth of their margins, as the table shows, so the trial's steps were
halved at every corner.

.. list-table::
   :header-rows: 1

   * - figure, at ss_hot unless named
     - trial steps
     - steps of the table
     - move
     - a tenth of the margin
   * - Kvco at the fitted lock point
     - 1.787 GHz/V
     - 1.820 GHz/V
     - 1.85 %
     - 1.79 %
   * - settle_error_ps
     - 7.95 ps
     - 8.76 ps
     - 0.81 ps
     - 0.21 ps
   * - gap_ppm at ff_cold
     - 526 ppm
     - 905 ppm
     - 379 ppm
     - 47 ppm
   * - transistor_error_max_ps at ff_cold
     - 18.08 ps
     - 12.31 ps
     - 5.77 ps
     - 1.19 ps
   * - spur_dbc at ff_cold
     - -69.57 dBc
     - -62.60 dBc
     - 6.97 dB
     - 3.46 dB

The settling deck alone was also run at ss_hot on the fit of the trial, so that only its own
step changed. Its settled error read 7.95, 8.78 and 8.75 ps at 5, 2.5 and 1.25 ps, and
step_error_pct 2.12, 2.56 and 2.55 %. The settling run at 2.5 ps therefore holds at ss_hot.

``make loop-step`` then ran the steps of the table against half of them (0.5 ps for the ring
decks, 1.25 ps for the settling run) at tt and ss_hot on commit 1cabd8e, and at ff_cold on
commit 7a0fd25 (doc/results/step-loop-CORNER.txt). Every deck holds at every corner. The first
run at ff_cold, with the gap taken at the fitted point, failed for the transistor run alone:
gap_ppm read 905 and 885 ppm, a move of 20 ppm against the 9.5 ppm that its margin then
allowed (doc/results/step-loop-ff_cold-fitted-gap.txt). With the gap taken at the control
voltage that the top held (section 2), it reads 543 and 527 ppm, a move of 16 ppm against
46 ppm, and the step holds. The moves at the chosen steps, against a tenth of each margin,
are these.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
   * - Kvco at the fitted lock point
     - 0.28 % against 1.65 %
     - 0.47 % against 1.74 %
     - 0.21 % against 1.71 %
   * - settle_error_ps
     - 0.09 against 0.26 ps
     - 0.03 against 0.12 ps
     - 0.24 against 0.47 ps
   * - step_error_pct
     - 0.06 against 1.65
     - 0.00 against 1.74
     - 0.13 against 1.71
   * - gap_ppm
     - 2 against 49 ppm (gap at the fitted point)
     - 1 against 53 ppm (gap at the fitted point)
     - 16 against 46 ppm
   * - transistor_error_max_ps
     - 0.03 against 1.86 ps
     - 0.04 against 0.90 ps
     - 0.29 against 1.77 ps

The records at tt and ss_hot were made before the gap's change, so their gap_ppm is the gap at
the fitted point. The change moves only gap_ppm; at ff_cold the top's vctrl sat 0.26 and
0.24 mV above the fitted point in the two runs. The tt and ss_hot studies have not been rerun
with the new gap.

7. CPU time
===========

The bench was run standalone at the three CI corners at the settings of section 6
(``python3 benches/loop.py --corner CORNER``, one thread a deck, settling run and transistor
run one after the other). The table gives the CPU of ngspice in each part, in seconds.

.. list-table::
   :header-rows: 1

   * - corner
     - band choice
     - band fit
     - settling run
     - transistor run
     - total
   * - tt
     - 82
     - 525
     - 901
     - 813
     - 2323
   * - ss_hot
     - 116
     - 502
     - 1370
     - 838
     - 2829
   * - ff_cold
     - 90
     - 597
     - 580
     - 934
     - 2205

The three corners take 7357 s together, against 60 minutes in the plan (architecture,
section 5), so the step alone cannot meet the allowance.

8. Capacitance bench
====================

The capacitance bench reads every capacitor under the top ringclock in the built block
netlists and the cell netlist that signoff hands it, counted once for each instance at
its nominal value. The wire-load capacitors ({cw}) are counted apart and left out of the
total. It prints total_pf and logs each capacitor and the area at 10 fF/µm².
