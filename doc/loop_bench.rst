==========================================================================================
Loop bench
==========================================================================================

The loop bench closes ringclock at N = 12 and M = 2 at one corner and shows that it locks.
The whole loop in transistors would take hours of CPU a corner, so two runs stand in for
it. The settling run keeps every block in transistors except the ring and the dividers,
which are a behavioural model fitted to the transistor ring at the same corner. The
transistor run is the whole top in transistors for ten reference cycles, started at the
lock point, with a known step of the reference at edge 5. Both runs lock on the band that
the RTL's search keeps at N = 12, and start from the same fit. A command bench reads the capacitance of the built
netlists for the capacitance row.

1. Runs
=======

The table lists the runs of one corner in the order they start. The settling run and the
transistor run start together once the fit is known.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what it gives
   * - wide flag
     - pfd in transistors, each output loaded by one inverter of the pump's switch size
       (30 fins a side), ref and fb from sources at a 1 ns clock
     - the least phase offset that sets wide with fb late and with fb early, and the reset
       pulse at zero offset
   * - band choice
     - bias, ldo, ring, fbdiv, outdiv and pump in transistors, vctrl held at the bias's vpre
       by a source; each probe settles 0.3 ns and is timed over 2.5 ns
     - the band that the RTL's search keeps at N = 12, from the window count of every band
       that it tries, and that band's load on vreg
   * - band fit
     - the same circuit in one deck of five or six vctrl plateaus: the preset (0.30 V) and
       one coarse plateau 60 mV from it on the lock side, then three plateaus 20 mV apart
       around the lock point that those two predict, and a far plateau on the lock side;
       vreg settles 5 ns under the ring's load before the first plateau, and each plateau's
       window is one whole divider cycle
     - the lock point and Kvco from the three local plateaus, and the curve of the settling
       run's ring
   * - settling run
     - bias, ldo, pfd, cp and lpf in transistors, ring and dividers behavioural
     - lock from the preset with a 200 ps phase error, then the response to a 100 ps
       step of the reference
   * - transistor run
     - the whole top in transistors, pump off until the first reference edge
     - the count, power, spur, the pump current and the response to a 100 ps step of the
       reference

The wide-flag run gives each phase offset one clock cycle and reads wide 0.55 ns after the
reference edge, before the earliest next fb edge. Each direction tries 400 ps, which must
set the flag, and 80 ps, which must leave it clear, and then halves the bracket down to
5 ps, eight cycles a direction. Two cycles at zero offset come first (the first clears the
detector's start state, the second gives the reset pulse), another comes between the two
directions, and three cycles with fb stopped end the run, in which wide must read high. fb
is high for 0.3 ns a cycle, because at 50 % duty the jump from a zero offset to 400 ps
early left fb low for 0.1 ns, which the delay chain behind fb swallowed. The run pauses at
every read and places the next fb edge from the answer. It costs about 48 s of CPU at tt
at a 2 ps step. At 1 ps the thresholds at tt did not move and the reset pulse moved by
0.2 ps, and at 4 ps the threshold with fb late moved by one 5 ps step.

The band choice runs the RTL's own search on the bench's ring probes, so that both runs
lock on the band that the logic keeps. Each band that the search tries is probed once with
vctrl at vpre, which the preset switch holds while the logic counts. Its window count is the
floor of the fb cycles that one window of W = 32 reference cycles holds at the probe's
frequency. The search bisects on L from band 8, a count of W or more marking a band as
fast, and then counts the neighbour on the far side of the last trial. Of that pair it
keeps the band whose count is nearer W, and the faster band on a tie. The pair must bracket
W within one count, or the bench stops where the logic would set cal_fail. A window of the
logic reads the floor or one more, by the phase at which it opens, and the bench takes the
floor at every band so that one fixed rule picks the band. The jitter bench runs the same
code (ringclock/bandsearch.py). The log lists every trial with its frequency, its exact
count and the count read, and names the band kept.

Note that the band nearest 3.0 GHz in frequency is not always the band that the search
keeps. The table gives the trials of the search at tt in the run of ``make loop-step`` on
commit be70a92 (schematic, probes at 2 ps, doc/results/step-loop-tt.txt). Band 2 lies
nearer the target in frequency, but its count of 30 and band 1's 34 are each two from W,
and the tie goes to the faster band 1. The model bench's search keeps the same band there.

.. list-table::
   :header-rows: 1

   * - trial
     - band
     - frequency at vpre (0.3000 V)
     - W·f/(N·fref)
     - count read
   * - 1
     - 8
     - 1.7382 GHz
     - 18.54
     - 18
   * - 2
     - 4
     - 2.3850 GHz
     - 25.44
     - 25
   * - 3
     - 2
     - 2.8410 GHz
     - 30.30
     - 30
   * - 4
     - 1
     - 3.2184 GHz
     - 34.33
     - 34
   * - neighbour
     - 2
     - 2.8410 GHz
     - 30.30
     - 30

The band choice alone was also run at ss_hot on commit 8eb97bc (the bench's band choice
called from a short script that is not kept, 153 s of CPU, probes at 2 ps), without a step
record at that corner. With vpre at 0.2997 V the search read 15, 21, 26 and 29 at bands 8, 4, 2 and 1 (2.7678 GHz), and
34 at band 0 (3.2402 GHz). Band 1 lies nearer 3.0 GHz in frequency, but band 0's count is
nearer W, so the search keeps band 0.

Wherever the bench uses Kvco it is the local slope at the lock point. The preset's plateau
tells on which side of 0.30 V the band meets 3.0 GHz, and the one coarse plateau is placed
60 mV away on that side. The straight line through the two gives the first estimate of the
lock point, extended past them when the target lies beyond, and the three local plateaus are
placed at it and 20 mV either side. The parabola through them gives the lock point and its
slope (ringclock/tuning.py). When the lock point lies more than 10 mV from the middle
plateau, three more plateaus are run around the estimate of every point so far, and a
second miss stops the bench.

The settling run's ring needs a curve over its whole travel, and the settling run
overshoots the lock point on its way in from the preset. The far plateau therefore lies
60 mV past the first estimate of the lock point, and at least 0.12 V from the preset, within
0.15 to 0.45 V. It is left out when it lies within 20 mV of a local plateau. The curve is a
quartic that passes exactly through the three local plateaus and fits the other points by
least squares, and it must rise over the span of the points, or the bench stops. Past its
outer plateaus it goes on as a straight line at the slope of its end, because the quartic
turns over soon after the last point (section 8). Its slope where it meets the target is
printed beside the local gain. The bench prints how far vctrl
ran past the plateaus in the settling run before its step (settle_beyond_fit_mv).

Each plateau runs until its window holds one whole divider cycle of ck, twelve periods from
the first rising edge after the control step. The deck pauses half a period past that cycle
at an estimate of the frequency, and when the estimate was high it runs on by the periods
still missing, up to four pauses a plateau. A whole cycle leaves out the pattern that the
divider's twelve states put on the ring's period (section 6).

2. Lock verdict
===============

The figure locked is 1 only when every condition below holds. The settling run is judged
on its own phase error at each reference edge (fb minus ref), first at 200 ns and then
every 40 ns until it locks or reaches 1600 ns.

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
   * - wide read high, 2.2 ns after each of those reference edges
     - settling
     - never
   * - wide read high, 2.2 ns after reference edges 1 to 9
     - transistor
     - never
   * - ck cycles per fb period, every cycle
     - transistor
     - exactly 12
   * - kick of vctrl at the step edge against the edge before, and the correction after
       each of the five cycles that follow the step
     - transistor
     - right sign, the kick 0.2 mV or more
   * - largest phase error at reference edges 0 to 4, before the step
     - transistor
     - 30 ps
   * - frequency of the whole top at the settled lock point, against the reference
     - transistor
     - 1000 ppm

The transistor run follows the timeline below. Reference edges are counted from 0, and the
reference period T is 4 ns.

.. list-table::
   :header-rows: 1

   * - time
     - event
   * - 0.1 ns
     - ring enabled, pump off, filter at the local lock point, ref low
   * - from 5.1 ns
     - fb period timed between the first two fb edges, one whole divider cycle
   * - edge 0
     - one timed fb period after the second of those edges; the pump is enabled 0.5 ns later
   * - edges 1 to 5
     - one reference period apart; power, spur and the pump's unit current are taken over
       cycles 1 to 4, from edge 1 to the unmoved time of edge 5
   * - edges 5 to 10
     - each 100 ps later than the reference period gives, so the loop sees a phase step
       of -100 ps at edge 5 and corrects it over edges 6 to 10
   * - edge 10 + 0.5 ns
     - end of the run, about 54 ns

The step is the settling run's 100 ps, which is large against the few picoseconds that the
errors drift before it and small enough to stay in the linear range of the detector and
the pump. It moves the reference later rather than earlier, so that the moved edge 5 and
its pump pulse fall after the window of power and spur, which ends on the unmoved edge 5.
Ten cycles in all are the check's own count for the transistor run, with four before the
step, because the spur and power window must hold no forced step, and five after it.

The gap of the last row is the top's offset over its timed fb period plus the curve's change
of frequency between the control voltage that the top held over that period and the settled
lock point. The top starts with its filter at the local lock point, but its operating point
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
   * - wide_threshold_up_ps, wide_threshold_dn_ps, wide_threshold_ps
     - wide flag
     - least phase offset that sets wide with fb late (up wide) and with fb early (dn
       wide), and the smaller of the two, to 5 ps
   * - pfd_reset_ps
     - wide flag
     - overlap of up and dn above vdd/2 at zero offset
   * - wide_fb_stopped
     - wide flag
     - 1 when wide reads high in each of the three cycles with fb stopped
   * - band, preset_ghz
     - band choice, band fit
     - band that the RTL's search keeps, and its ring frequency at 0.30 V in the fit deck
   * - fit_residual_mhz
     - band fit
     - largest distance of the fit's points from the settling run's curve
   * - kvco_ghz_per_v
     - band fit
     - local slope at the lock point, from the three local plateaus
   * - settle_locked, settle_lock_ns, settle_error_ps, settle_vctrl_v
     - settling
     - lock, lock time from the first reference edge, mean error and vctrl over the last
       20 cycles
   * - settle_beyond_fit_mv
     - settling
     - how far vctrl ran outside the fit's plateaus (and vpre) before the step, 0 when it
       stayed within them
   * - settle_wide_cycles
     - settling
     - cycles of the last 20 in which wide reads high, printed once the phase error and
       drift conditions hold
   * - settle_step_error_pct
     - settling
     - agreement of the settling run with the phase-domain model (section 4.2)
   * - top_step_error_pct
     - transistor
     - agreement of the transistor run with the phase-domain model (section 4.1)
   * - step_error_pct
     - both
     - the worse of settle_step_error_pct and top_step_error_pct, the figure of the
       model_agreement row
   * - settle_wrong_NAME_pct, top_wrong_NAME_pct
     - settling, transistor
     - the same two figures for each wrong model of section 4.3, scored against the run's
       own response
   * - icp_ua, top_kvco_ghz_per_v
     - transistor
     - the pump current of the run and the local Kvco at the top's lock point, which the
       model takes for top_step_error_pct
   * - gap_ppm, count_ok, correction_ok, transistor_error_max_ps, transistor_wide_cycles
     - transistor
     - the conditions of section 2
   * - power_mw, spur_dbc
     - transistor
     - supply power and the worse sideband at 1.5 GHz ± 250 MHz of ck_out, over reference
       cycles 1 to 4, which hold no forced step
   * - locked
     - both
     - 1 when every condition of section 2 holds

4. Agreement with the model
===========================

Both runs are compared with the phase-domain model's response to their own step, and the
model takes the parameters that the bench itself measures at the corner. The table gives
their sources.

.. list-table::
   :header-rows: 1

   * - parameter
     - transistor run (top_step_error_pct)
     - settling run (settle_step_error_pct)
   * - icp_a
     - 12 times the unit current from the bias to the pump, read in the run over cycles 1
       to 4
     - 12 times the same current, read in the settling run over its last 20 cycles
   * - kvco_hz_per_v
     - local slope of the three local plateaus at the top's own lock point, where the curve
       gives the target less the top's offset
     - local slope at the lock point of the band fit
   * - r_ohm, c1_f, c2_f
     - the built filter netlist, scaled by the corner's r_scale and c_scale
     - the same

The transistor run's top is the built ringclock netlist with one zero-volt source added
between the bias and the pump's unit-current input, so that the current can be read. The
model's pump delivers each cycle's charge at the reference edge that starts it, as the pump
does: the error at edge k+1 is the sum of the responses of vctrl's phase to the pulses of
edges 0 to k, each pulse the error times Icp, with the filter's impedance taken in its time
form (T·Icp·Kvco/(N(C1+C2))·(t + (R·C1 − τ)(1 − e^(−t/τ))), τ = R·C1·C2/(C1+C2)). A
continuous-time response delayed by half a period, the model of the second release's first
CI run, corrected 7 ps in the first cycle at ff_cold where the settling run corrected 29 ps,
and read 14 to 23 % against the 20 % of the model_agreement row
(doc/failures/model-step-continuous.rst).

4.1 Transistor run
------------------

The whole top starts a few hundred ppm off the reference, so its errors drift by a few
picoseconds over the cycles before the step while the pump pulls it in. The least-squares
line L(k) through the errors e(k) at edges 1 to 4 stands for the path that the loop would
have taken without the step, and is taken off every error from edge 5 on. The error at edge
5 must then read the placed -100 ps within 10 ps, or the bench stops. The run's correction
after k cycles is::

   c(k) = (e(5) − L(5)) − (e(5 + k) − L(5 + k)),   k = 1 to 5

The model's correction m(k) is the same difference of its own response to a step of
-100 ps. top_step_error_pct is the largest over the five cycles of::

   100 · abs(m(k) − c(k)) / abs(c(k))

The first corrections carry the loop gain and C2 almost in proportion, which the largest
difference of the errors in percent of the step does not. The table gives both for a model
that is wrong by a known factor, against the same model with the right parameters standing
for the run, at the ss_cold parameters of the second release's corner record (Icp 201.5 µA,
Kvco 4.674 GHz/V, R 1080 Ω, C1 199.2 pF, C2 3 pF, doc/results/corner-loop-ss_cold.txt).
The figures come from the model alone, and tests/test_model.py and tests/test_loopmeasure.py
hold them.

.. list-table::
   :header-rows: 1

   * - model
     - m(k)/c(k) − 1, k = 1 to 4
     - top_step_error_pct
     - largest difference of the errors, % of the step
   * - loop gain × 1.5
     - +50, +41, +31, +22 %
     - 50
     - 22
   * - loop gain × 0.7
     - -30, -28, -24, -21 %
     - 30
     - 18
   * - C2 × 3
     - -53, -41, -30, -18 %
     - 53
     - 21

In the model, a top that starts 300 or 1000 ppm off the reference moves the figure by 0.4 or
1.3 % with the line taken off. The line also takes off a steady drift of any size, such as a
static error that is still building up, which a constant from edge 4 alone would leave in
every correction (2 ps a cycle would move the first correction at ss_cold by 8 %).

The bench was run at tt and ss_hot on the tree after commit b0b8331 (``python3
benches/loop.py --corner CORNER``, schematic), with the earlier transistor run of thirteen
cycles, whose step came at edge 9 after a line through edges 5 to 8, and with the earlier
band choice (band 2 at tt, band 1 at ss_hot). At tt it read step_error_pct 4.76 % and
settle_step_error_pct 3.35 %. Its transistor run held Icp at 244.1 µA, and its local Kvco
at the top's lock point (0.3463 V) was 2.918 GHz/V, with R 900 Ω, C1 166 pF and C2 2.5 pF. These runs were made before R1 was re-centred to
680 Ω (doc/model_bench.rst, section 4); the CI record holds the figures on 680 Ω.
The errors before the step rose from 0.7 to 2.9 ps, and the line through edges 5 to 8 rose
0.11 ps a cycle. At ss_hot (band 1, lock point 0.3923 V, Kvco 1.788 GHz/V at the top's
lock point, Icp 209.6 µA) it read 7.53 % and 2.60 %. The table gives the corrections of both
runs.

.. list-table::
   :header-rows: 1

   * - cycles after the step
     - 1
     - 2
     - 3
     - 4
   * - c(k), transistor run at tt
     - -17.08 ps
     - -35.47 ps
     - -50.94 ps
     - -63.50 ps
   * - m(k), model at tt
     - -17.89 ps
     - -35.99 ps
     - -51.28 ps
     - -63.67 ps
   * - m(k)/c(k) − 1 at tt
     - +4.8 %
     - +1.5 %
     - +0.7 %
     - +0.3 %
   * - c(k), transistor run at ss_hot
     - -8.93 ps
     - -20.54 ps
     - -31.97 ps
     - -42.29 ps
   * - m(k), model at ss_hot
     - -9.60 ps
     - -21.19 ps
     - -32.41 ps
     - -42.57 ps
   * - m(k)/c(k) − 1 at ss_hot
     - +7.5 %
     - +3.2 %
     - +1.4 %
     - +0.7 %

At both corners the transistor ring's first correction falls short of the model's by 5 to
8 %, and the gap closes over the next cycles, as a larger C2 would make it. The model leaves
out the capacitance that the ring and the pump add on vctrl, which may account for it, but
that has not been checked.

4.2 Settling run
----------------

Once the settling run has locked, every later reference edge moves 100 ps earlier. When lock
is declared the loop is still settling on its slowest mode, by a few tenths of a picosecond
a cycle at tt. The errors of the 20 cycles before the step are therefore fitted as a
constant plus one exponential, whose rate a cycle is searched from 0.5 to 0.995, and that
curve, carried over the 40 edges after the step, is taken off the run's errors there. A
straight line carried as far put the error 10 ps too high at the last edge at tt.
settle_step_error_pct is the worse of two parts, the first cycle and the slow tail, each
comparing the run with the model's response to the same step.

The first cycle is read from the behavioural ring's phase node at 16 points, from T/16 to T
after the step. At each point the phase gained over the preceding reference period, less
one fb cycle, gives the correction so far, and the last point must agree with the
detector's error at edge 1 within 1 ps, or the bench stops. This part is the largest gap
between run and model over the 16 points, in percent of the run's correction at edge 1. It
carries the loop gain, C2 and any delay of the pump.

The slow tail is edges 20 to 39, where the proportional path has died away and the error is
the integral path's undershoot, whose depth and decay follow C1. The gap between run and
model over those edges is taken about its own mean, so that an offset of a picosecond or
two in the static error is left out, and its largest value is given in percent of the
model's deepest point over the same edges.

The behavioural ring follows the curve through the local plateaus, so this figure tests the
detector, the pump and the filter, and the ring only through the fit.

4.3 Wrong models
----------------

step_error_pct, the figure of the model_agreement row, is the worse of top_step_error_pct
and settle_step_error_pct. The bench also scores six wrong models against the same two
runs and prints each as top_wrong_NAME_pct and settle_wrong_NAME_pct. Every wrong model
must read above the row's 20 %.

.. list-table::
   :header-rows: 1

   * - NAME
     - change to the model
   * - gain_high
     - Icp × 1.5
   * - gain_low
     - Icp × 0.7
   * - c2_triple
     - C2 × 3
   * - c1_triple
     - C1 × 3
   * - c1_third
     - C1 / 3
   * - pump_delay
     - the charge of each edge reaches the filter 1 ns late

The table gives the figures of each wrong model when the right model's response stands for
the run, at the ss_cold, tt and ff_hot loops of tests/test_loop_agreement.py (model only).
The transistor column is top_step_error_pct over five corrections, and the settling columns
give the first cycle, the tail and settle_step_error_pct.

.. list-table::
   :header-rows: 1

   * - NAME
     - transistor, %
     - first cycle, %
     - tail, %
     - settling, %
   * - gain_high
     - 50.0, 50.0, 50.0
     - 50.0, 50.0, 50.0
     - 10.0, 15.5, 14.6
     - 50.0, 50.0, 50.0
   * - gain_low
     - 30.0, 30.0, 30.0
     - 30.0, 30.0, 30.0
     - 4.6, 16.0, 25.2
     - 30.0, 30.0, 30.0
   * - c2_triple
     - 52.5, 40.4, 36.3
     - 52.5, 42.5, 40.8
     - 32.0, 8.1, 6.8
     - 52.5, 42.5, 40.8
   * - c1_triple
     - 2.0, 4.4, 5.4
     - 0.2, 0.8, 1.1
     - 36.7, 59.7, 63.8
     - 36.7, 59.7, 63.8
   * - c1_third
     - 5.8, 12.5, 15.2
     - 0.7, 2.5, 3.3
     - 34.6, 54.5, 61.6
     - 34.6, 54.5, 61.6
   * - pump_delay
     - 15.0, 8.9, 7.3
     - 37.3, 48.6, 52.5
     - 0.0, 1.1, 1.0
     - 37.3, 48.6, 52.5

The transistor run's five corrections span 20 ns against an R·C1 of 96 to 215 ns, so they
cannot tell C1 from three times or a third of it, and a 1 ns delay moves them by only 7 to
15 %. Those three wrong models are caught by the settling run alone. A model 5 % off in Kvco,
20 % off in C2 or with the pump 100 ps late, with 0.1 ps of noise on the run, reads at most
11.1 % on the settling run, and every wrong model still reads 23 % or more against it.

4.4 Figures at tt
-----------------

The bench was run once at tt on commit 965cdea (``python benches/loop.py --corner tt
--plot``, schematic, 3465 s of CPU, doc/results/loop-tt-agreement.txt), with the
transistor run's step still at edge 9 and four corrections after it. step_error_pct read 5.43 %, set by the settling run's first
cycle, and top_step_error_pct read 3.33 %. The table gives the figures of the right model
and of each wrong model against the same two runs. The settling columns give the first
cycle, the tail and settle_step_error_pct.

.. list-table::
   :header-rows: 1

   * - model
     - transistor, %
     - first cycle, %
     - tail, %
     - settling, %
   * - right
     - 3.33
     - 5.43
     - 0.73
     - 5.43
   * - gain_high
     - 54.99
     - 55.20
     - 18.54
     - 55.20
   * - gain_low
     - 27.67
     - 27.57
     - 36.64
     - 36.64
   * - c2_triple
     - 38.43
     - 40.10
     - 6.84
     - 40.10
   * - c1_triple
     - 2.83
     - 5.43
     - 54.22
     - 54.22
   * - c1_third
     - 11.74
     - 6.00
     - 55.87
     - 55.87
   * - pump_delay
     - 5.86
     - 45.21
     - 1.24
     - 45.21

The settling run's errors after the step lay within 1.6 ps of the model's at every edge
once the slow mode was taken off. On commit 1b3e935, with a straight line in its place and
the start phase halved (doc/failures/settle-start-phase.rst), the same comparison read
18.92 %, with c1_triple at 10.61 %. ss_hot and ff_cold were not run with this definition.

5. Terminal lines
=================

The bench writes every line of its log to runs/loop/CORNER/loop.log. Without --summary, as
under signoff, every line also goes to stderr and stdout carries only the figures as
``name = value``. With --summary, as in ``make lock``, stderr carries only the progress
lines and stdout a short summary at the end. A progress line is printed when a band is probed
or chosen, when the fit deck ends, at every 20 ns of simulated time in the fit deck, the
settling run and the transistor run, and when a run ends. Each gives the CPU of its own
ngspice process and of the whole bench so far, as in this line of the run at tt::

   [transistor run] cycles: 40.0 ns simulated, 617 s CPU in this run, 1887 s CPU in the bench so far

6. Regulator load in the ring decks
===================================

Each ring deck finds its operating point with the ring stopped, so vreg starts unloaded and
its amplifier takes several nanoseconds to follow the ring's current: at ss_hot vreg crept
about 1.3 mV over 10 ns, enough to move the ring by 0.25 % after a fit's window. Every ring
deck therefore carries a current source on vreg that stands for the ring's load at the
operating point and ramps off over 0.3 ns as the ring starts (the band choice 1.35 mA, the
fit deck the probe's load scaled by 1 per volt, the whole top the load that the fit's points
give at the lock point). The fit deck's later plateaus follow its first three in the same
run, so vreg settles under the ring's load once. The ring's period also
follows the divider's twelve states, so a plateau of six periods read up to 400 ppm off its
cycle mean; every fit plateau and the whole top's fb period are therefore timed over whole
divider cycles (doc/failures/loop-regulator-creep.rst).

7. Simulator settings
=====================

Each deck runs one setting at every corner, given in the table, and stops on a whole
picosecond (doc/failures/loop-stop-off-grid.rst). A failed run is not repeated. Its log
keeps the error and the bench exits non-zero.

.. list-table::
   :header-rows: 1

   * - deck
     - method
     - maximum step
   * - wide flag
     - trap
     - 2 ps
   * - band choice
     - trap
     - 2 ps, since the probes feed only the window counts
   * - band fit, transistor run
     - trap
     - 1 ps, the same in both because gap_ppm compares them
   * - settling run
     - trap
     - 2.5 ps, below the 5 ps at which every larger step tried stalls on a detector reset
       (doc/failures/loop-settle-step.rst)

Each step is the largest at which halving it moves every figure that the deck feeds by
less than a tenth of that figure's margin to its limit. ``make loop-step`` (``python3
benches/loop.py --corner CORNER --step-study``) runs the band choice, the fit and the
transistor run at these steps and at half of them, one run beside the other, and prints
every figure with its move and margin. The printout names the commit that it ran on. It
exits non-zero when a deck does not hold. The settling run and the wide-flag deck are left
out, because each has its own record (doc/failures/loop-settle-step.rst, and section 1 for
the wide flag), so gap_ppm is taken at the control voltage where the curve meets the target
in both runs of the study. The margins are taken from the run at the chosen steps, as the
table gives them.

.. list-table::
   :header-rows: 1

   * - deck
     - figure
     - margin
   * - band choice
     - the count read at every band that the search tries
     - none: every count must be the same in both runs
   * - band choice, band fit
     - probe frequency of every band tried, fit frequencies at the points that both runs
       share
     - 2.5 % of the frequency, so that a move below 0.25 % holds
   * - band fit
     - fitted lock point
     - distance to 0.15 V or 0.45 V
   * - band fit
     - Kvco at the fitted lock point
     - the margin of step_error_pct, the worse of the two runs' figures, as a fraction of
       Kvco, because the first correction moves about as Kvco does
   * - settling run
     - settle_error_ps, settle_error_pp_ps
     - 10 ps less the magnitude of the error, 20 ps less the peak to peak
   * - settling run
     - settle_lock_ns, settle_vctrl_v, settle_drift_mv
     - 1600 ns less the lock time, distance to 0.15 V or 0.45 V, 1 mV less the drift
   * - settling run
     - settle_step_error_pct
     - 20 % less the figure
   * - transistor run
     - transistor_error_max_ps, gap_ppm, top_step_error_pct
     - 30 ps less the error, 1000 ppm less the magnitude of the gap, 20 % less the figure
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
commit 7a0fd25 (doc/results/step-loop-CORNER.txt at ss_hot and ff_cold, and at tt in the
version of that file before commit 82a622b). Every deck holds at every corner. The first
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

Every record above was made with the earlier fit, a cubic through five points whose slope
gave Kvco, and with the earlier ten-cycle transistor run, whose reference moved 10 ps late at
edge 9 and 10 ps early at edge 10. Its step_error_pct is the settling run's figure, now
settle_step_error_pct.

``make loop-step`` at tt on commit be70a92 ran the decks of this document, with the band
of the RTL's search, the coarse plateau on the lock side and the ten-cycle transistor run
with its step at edge 5, at the steps of the table against half of them
(doc/results/step-loop-tt.txt). Every deck holds, and every count of the search is the
same at both steps. The table gives the largest moves against a tenth of each margin.

.. list-table::
   :header-rows: 1

   * - figure
     - chosen step
     - half step
     - move
     - a tenth of the margin
   * - f of band 1 at vpre (probe)
     - 3.2184 GHz
     - 3.2211 GHz
     - 0.0027 GHz (0.085 %)
     - 0.0081 GHz
   * - fitted lock point
     - 0.24876 V
     - 0.24863 V
     - 0.13 mV
     - 9.9 mV
   * - Kvco at it
     - 4.0643 GHz/V
     - 4.0646 GHz/V
     - 0.0004 GHz/V
     - 0.061 GHz/V
   * - transistor_error_max_ps
     - 2.72 ps
     - 2.84 ps
     - 0.12 ps
     - 2.73 ps
   * - step_error_pct
     - 5.08 %
     - 5.11 %
     - 0.03
     - 1.49
   * - gap_ppm
     - 23 ppm
     - 16 ppm
     - 7 ppm
     - 98 ppm
   * - spur_dbc
     - -79.25 dBc
     - -80.01 dBc
     - 0.76 dB
     - 4.42 dB

The probes, whose step went from 1 to 2 ps, move by 0.08 to 0.12 % and leave every count
where it was. The study took 5618 s of CPU and 75 minutes of wall time on a shared
machine. At ss_hot and ff_cold the decks of this commit have not been through the study,
and the records of those corners (doc/results/step-loop-CORNER.txt) belong to the earlier
band choice, fit and transistor run.

8. CPU time
===========

The bench with the earlier fit and transistor run was run standalone at the three CI corners
at the settings of section 7 (``python3 benches/loop.py --corner CORNER``, one thread a
deck). The table gives the CPU of ngspice in each part, in seconds.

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

The bench as this document describes it, with the local plateaus in the fit deck and the
thirteen-cycle transistor run, was run at tt and ss_hot on the tree after commit b0b8331,
in the same way. The table gives its CPU from the bench's own cost line.

.. list-table::
   :header-rows: 1

   * - corner
     - band choice
     - band fit
     - settling run
     - transistor run
     - total
   * - tt
     - 76
     - 577
     - 945
     - 1054
     - 2655
   * - ss_hot
     - 150
     - 541
     - 1403
     - 1058
     - 3157

Against the earlier table, the fit deck's plateaus cost 52 s more at tt and 39 s more at
ss_hot than the earlier five in two decks, because vreg now settles once. The transistor
run's three added cycles cost 241 s at tt and 220 s at ss_hot.

The bench of this document, with the RTL's band, the coarse plateau on the lock side and
the ten-cycle transistor run, was run once at tt on commit be70a92 (``python3
benches/loop.py --corner tt``, schematic). The machine was shared with other simulations
at a load of 10 to 27 on its eight cores, and that load alone moves the CPU of a deck by a
large fraction: the same fit deck took 732 s in the study of section 7 and 516 s in this
run. The table gives the CPU of each part in seconds against the clean-clone CI run of
74e4597, whose parts are given over its three corners.

.. list-table::
   :header-rows: 1

   * - part
     - tt, commit be70a92
     - CI run of 74e4597, three corners
   * - wide flag
     - 26
     - not split out
   * - band choice
     - 104
     - 107 to 171
   * - band fit
     - 516
     - 597 to 693
   * - settling run
     - 1410
     - 630 to 967
   * - transistor run
     - 1211
     - 1080 to 1193
   * - total
     - 3271 (2241 s of wall time)
     - 2632 to 2817

The band choice now counts four bands where the earlier choice probed two or three, and
the step of 2 ps pays for the added probes. The fit saves one plateau and the margin of its
windows. The transistor run holds three cycles fewer, but in this run and in the study it
cost as much as the thirteen-cycle run of the CI record of 74e4597, so its saving is not shown on this
machine's load. The settling run is longer than before because it locks 496 ns after the
first reference edge on band 1, against 428 ns on band 2 in the CI record of 74e4597. The table gives
the figures of the run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, commit be70a92
   * - band, chosen by the RTL's search (34 against 30, a tie)
     - 1
   * - kvco_ghz_per_v, at the lock point 0.2488 V
     - 4.064
   * - locked, settle_lock_ns, settle_error_ps
     - 1, 496.0, -4.95
   * - settle_step_error_pct, step_error_pct
     - 5.8, 5.08
   * - gap_ppm, transistor_error_max_ps, count_ok, correction_ok
     - -45, 2.72, 1, 1
   * - power_mw, spur_dbc, over reference cycles 1 to 4
     - 1.8412, -79.25
   * - icp_ua, pfd_reset_ps, wide_threshold_ps
     - 244.12, 44.7, 165.0
   * - settle_beyond_fit_mv
     - 137.9

The transistor run corrected the 100 ps step by 19.61, 38.52, 53.89, 66.34 and 76.37 ps
after one to five cycles, and the model by 20.61, 39.57, 55.04, 67.44 and 77.32 ps, 5.1 %
more in the first cycle and 1.2 % more in the fifth.

In that run the first pump pulse after the preset's release took vctrl from 0.30 V up to
0.438 V at 14.8 ns, on the far side of the preset from the lock point and 138 mV above the
highest plateau. The quartic through the plateaus turns over at about 0.365 V and falls at
10 GHz/V at 0.438 V, so the behavioural ring ran on a slope of the wrong sign for a few
nanoseconds before it came back and locked. From commit 8eb97bc the curve goes on past its
outer plateaus as a straight line at the slope of the end (4.25 GHz/V above 0.30 V at tt).
The band choice, fit and settling run were run again at tt on that commit (``python3
benches/loop.py --corner tt --settle-only``, 1883 s of CPU on a quieter machine: wide flag
27 s, band choice 117 s, fit 505 s, settling run 1234 s). vctrl rose to 0.432 V after the
release (settle_beyond_fit_mv 132.4), and the run locked 484 ns after the first reference
edge to -4.14 ps (4.64 ps peak to peak) at 0.2487 V, with settle_step_error_pct 5.14. The
transistor run does not use the curve past its plateaus and was not run again. The
excursion itself comes from the first pump pulse after the release, which no plateau on the
lock side can cover, and it has not been looked into further.

9. Capacitance bench
====================

The capacitance bench reads every capacitor under the top ringclock in the built block
netlists and the cell netlist that signoff hands it, counted once for each instance at
its nominal value. The wire-load capacitors ({cw}) are counted apart and left out of the
total. It prints total_pf and logs each capacitor and the area at 10 fF/µm².
