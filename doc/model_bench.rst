==========================================================================================
Model bench: loop cases and gains
==========================================================================================

The model bench (benches/model.py) measures the blocks of ringclock at one corner in
ngspice and closes a linear phase-domain loop on them. It gives bandwidth, phase margin
and lock time, and this document covers which bands and lock points the loop is judged on
and how the oscillator's gain is taken there. The random jitter comes from the jitter bench
(benches/jitter.py, described in the random jitter estimate), which finds its own band and
lock point at N = 12 with the same ring decks. Every figure below is a model figure built
on schematic simulations of the corner under test. No extracted layout is used.

1. Runs
=======

The runs of one corner follow in the order below. Each later run needs the one before, so
the ring table must be complete before any lock point is measured.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what it gives
   * - pump sweep
     - bias and pump at N = 6 and 12, vctrl swept 0.15 to 0.45 V
     - up and down current over vctrl, and the unit current at the preset
   * - ring table
     - bias, ldo and ring with its divider load, one deck a band, plateaus at 0.15, 0.30
       and 0.45 V, each timed over one period
     - f(L, vctrl) for the measured bands, the other bands filled from
       f = 1/(2(L·de + fs)) fitted at each vctrl, vpre and the ring's start delay
   * - lock-time run
     - the RTL in Icarus around the reference-cycle plant on that table
     - lock time from regulator ready at N = 6 to 12 and the band that the logic holds at
       lock (its band register, checked against L)
   * - lock-point decks
     - the ring table's circuit, one deck a band holding the plateaus of every case of
       that band
     - lock point, local Kvco and ring supply current of every case (section 3)

The table measures bands until every band in which the loop can lock at any ratio (section
2) is measured. Its first two bands are the ones nearest 1.5 and 3.0 GHz at the preset by
the ring bench's tt frequencies, slowed by the process.

2. Band cases
=============

The loop is judged on every band in which it can lock, at each N from 6 to 12. Two sets
make up the cases, and the log marks each case with the one that holds its band.

* Search. The bands that the RTL's own search can pick on the corner's table.
  ringclock.plant.search_bands gives that set from the table at vpre. A window reads the
  floor of its count or one more, and a tie between neighbours goes to the faster band, so
  a neighbour of the nearest band is allowed when some pair of readings puts it ahead. The
  band that the RTL locked on in the lock-time run is added to the set. When it lies outside
  the set, the bench fails and names the ratio, and the case is still taken.
* Override. The BAND register can hold any band, and the sequencer then acquires on it with
  no count, so every band whose measured span from 0.15 to 0.45 V holds N·fref is a case.
  While the table is being built, a band that it has only fitted counts when it comes
  within 5 % of a target, so that it gets measured.

A band that only the override holds, and whose measured lock point falls outside 0.15 to
0.45 V, cannot lock there. It is named in the log and not judged. Every other lock point
outside that range stops the bench. The drift and reach targets of section 5 keep to the
search's set.

3. Lock point and local gain
============================

Wherever the loop uses Kvco it is the local slope at the lock point, measured within 20 mV
of it. The three-point parabola of the table is used only for a first estimate. Plateaus at
the estimate and 20 mV either side of it are run, and ringclock.tuning.local_gain solves
the parabola through those three for the target and takes its slope there. When the lock
point lands more than 10 mV from the middle plateau, or outside the plateaus, the case is
run once more around the straight-line estimate of its first plateaus, extended past the
end pair when needed. A case that misses on that second deck stops the bench.

The ring's curve is S-shaped today. The table's parabola then puts lock points near the
bottom of the range up to 36 mV low and those near 0.40 V up to 23 mV high, and this miss
is nearly the same function of the table's lock point on every band. The bench therefore
runs the bands in waves of four, from both ends of the lock range inwards, and starts each
later band from the table's estimate moved by what the cases already measured give: a
straight line through them while fewer than four are known, and from then on a line
between the two measured cases on either side. The start decides which plateaus are run, so
on the most curved bands it moves a local gain by up to about 3 % (section 5). Every case
still meets the 10 mV rule.

The lock-point deck has the timing below. Trial decks at tt with plateaus of 2.5 to 5 ns
(bands 1 and 8, not kept) showed the ring within 0.03 % of its settled frequency from the
first whole period after a 20 mV step of vctrl, and vreg settled 0.6 ns after ring_en
with the load source, against 0.9 ns without it.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - regulator load at the operating point
     - a current source on vreg equal to the band's table current, ramped off over 50 ps
       as the ring starts
   * - wait before the first plateau
     - 0.6 ns after ring_en, or 1.5 periods if that is longer
   * - each plateau
     - 110 ps for vctrl to move and settle, then 1.6 periods of the table's period
       (× 1.05) timed
   * - frequency
     - every pair of like crossings of ck in the timed part, rising and falling together
   * - supply current
     - mean of i(vring) over the whole periods of the middle plateau

Without the load source the regulator starts unloaded. vreg then needs about 0.9 ns to
settle and creeps by about 0.1 mV a nanosecond afterwards, which tilted the slope between
the outer plateaus by up to 2.5 % (tt N = 9 band 5, 0.974 against 0.999 per volt).

4. Loop figures
===============

Each case takes Icp at its lock point from the pump sweep, blended linearly between the
measured N = 6 and 12, and R1, C1 and C2 of the built filter at the corner's passive scale.
The linear loop of ringclock.model, with half a reference period of sampling delay, gives
its closed-loop -3 dB bandwidth and its phase margin. The bench prints every case (N, band,
what holds the band, the table's and the measured lock point, local Kvco/f, Icp, up-down
mismatch, bandwidth, phase margin and the number of decks), and names the cases of the
lowest and highest bandwidth and of the lowest phase margin. The figures follow.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - bw_min_mhz, bw_max_mhz
     - lowest and highest closed-loop bandwidth over every case
   * - pm_min_deg
     - lowest phase margin over every case
   * - lock_time_us
     - slowest lock from regulator ready over N = 6 to 12 in the lock-time run
   * - cases, override_cases
     - cases judged, and those whose band only the override holds
   * - bw_min_ratio, bw_min_band, bw_min_vctrl_v, bw_min_kvco_per_v, bw_min_override
     - N, band, lock point and local Kvco/f of the lowest bandwidth's case, and 1 when only
       the override holds its band; likewise bw_max_* and pm_min_*

The option --sweep repeats every case with Kvco at 0.8 and 1.2 times its local value and
R and C at ±20 %, crossed, with Icp following 1/R as Iu = vref/Ru does. Each case is written
with its loop parameters to cases.json in the run folder.

The filter's R1 of 680 Ω was set once, to centre the local gains of the bands that search
keeps on the rows' window, and it leaves the pump and its bias alone. Those bands lock
between about 0.21 and 0.40 V, near the peak of the ring's S-shaped curve, and hold both
rows with room. The bands that only the override holds may lock near either end of the
control range, where Kvco/f falls to about a quarter of its peak, and there the lowest
bandwidth falls below 3 MHz at every CI corner and the phase margin below 50° at tt and
ff_cold. No scale of Iu, R1, C1 and C2 holds both rows over so wide a spread of gain
(doc/failures/loop-override-bands.rst), so both rows stand in signoff/pending until the
ring's gain is flattened. The figures of each CI corner, with the case that sets each, are
in the CI record (doc/results/ci-run.txt).

5. Drift cases
==============

CI's corners hold ss only hot and ff only cold, so no CI run makes a temperature move at
fixed L. `python3 benches/model_cases.py drift` (make model-band-drift) runs the table,
the lock-time run and the lock points at ss_cold, ss_hot, ff_cold and ff_hot. Every case of
one corner is then moved to its partner at the other temperature: the band is held, and
the lock point is where that band reaches the target at the new temperature. Its local
gain, pump current and passives are measured at the new corner, so one lock-point pass a
corner holds both its own cases and those moved into it. A case whose band no longer
reaches the target within 0.15 to 0.45 V is lost. Each moved case is judged against the
bandwidth and phase-margin rows, and every loss or miss is counted in drift_failures. The
record is doc/results/model-band-drift.txt.

The record was made on the re-centred filter (R1 680 Ω), on the tree of commit 74e4597.
Every one of the 39 moves holds both rows, and no case is lost. The drifted bandwidths span
4.65 MHz (ss_cold to ss_hot, N = 6, band 8 at 0.3065 V, 0.973 per volt) to 15.27 MHz
(ss_hot to ss_cold, N = 12, band 0 at 0.2741 V, 1.546 per volt), and the least drifted
phase margin is 57.0° (ff_hot to ff_cold, N = 6, band 14 at 0.3489 V, 1.104 per volt).
Before the re-centring the same run on 900 Ω missed the bandwidth row twice, at 22.68 MHz
(ss_hot to ss_cold, N = 12, band 0) and 20.55 MHz (ff_hot to ff_cold, N = 12, band 3).

The second of those is the case that gave bw_max_mhz at ff_cold, which the bench itself
read as 19.83 MHz at the same lock point with 1.456 per volt. Its plateaus there were
centred 6.8 mV above the lock point, and in the drift run 1.9 mV below it. On this band the
slope falls from about 1.61 to 1.34 per volt over those 40 mV, so the parabola's slope at
the lock point moves by about 3 % with the plateaus' position, and a cubic through all six
plateaus gives 1.461 per volt. A figure within 3 % of a row's limit is therefore not a clear
pass, which the re-centring removes.

6. Step study
=============

`python3 benches/model.py --corner CORNER --step-study` runs the table at 2 and 1 ps, and
the lock-point decks on the chosen table at 2 and 1 ps. The table's rows are lock_time_us,
the largest move of a band frequency and whether every RTL pick and allowed set stays the
same. The lock-point rows are bw_min_mhz, bw_max_mhz and pm_min_deg, with the largest move
of a lock point and of a local Kvco/f. A figure converges when halving moves it by less
than a tenth of its margin to its limit.

The study was made on the bands that search keeps, before the bands that only the override
holds were judged. With bandwidth_low and phase_margin missing in those bands, no halving
can converge by this rule, and the study has not been repeated on them.

The study at tt was made while this bench still ran the jitter decks, so its record also
holds rj_rms_ps on the chosen and the halved lock points. The jitter bench now runs those
decks on its own lock point, with the same steps. The study at tt converged. Its moves on
halving are listed below. The table's bands moved by 0.177 % at most, and every RTL pick
and allowed set stayed the same. A lock point moved by 1.31 mV at most, and a local Kvco/f
by 2.03 % (N = 12, band 2, 0.941 against 0.960 per volt).

.. list-table::
   :header-rows: 1

   * - decks
     - figure
     - 2 ps
     - 1 ps
     - a tenth of the margin
   * - ring table
     - lock_time_us
     - 1.456
     - 1.452
     - 0.154
   * - lock points
     - bw_min_mhz
     - 7.879
     - 8.005
     - 0.488
   * - lock points
     - bw_max_mhz
     - 19.097
     - 19.067
     - 0.090
   * - lock points
     - pm_min_deg
     - 67.02
     - 67.04
     - 1.70
   * - lock points
     - rj_rms_ps
     - 1.7053
     - 1.7059
     - 0.229

7. CPU
======

The loop dynamics part (pump sweep, table, lock-time run and lock points) is printed as
"cpu loop dynamics" in the log. Judging the override's bands measures 11 to 15 bands
instead of about nine and takes 17 to 29 cases instead of 7 to 10, so the bench costs about
two and a half times its former CPU. The runs below were made on the schematic with the
first start rule of section 3 (a straight line through the cases seen).

.. list-table::
   :header-rows: 1

   * - run
     - bands, cases
     - table (s)
     - lock points (s)
     - in all (s)
   * - tt, `python3 benches/model.py --corner tt` on 10a0b21
     - 14, 22
     - 408.5
     - 652.0
     - 1069.4
   * - ss_hot, the same on 10a0b21
     - 11, 17
     - 341.0
     - 591.3
     - 941.7
   * - ff_cold, `signoff sim` on the bench of 10a0b21, with five ring decks of other work
       sharing the machine
     - 15, 29
     - 799.2
     - 1321.8
     - 2133.4

The bench runs four ring decks at a time at the lowest CPU priority (nice 19). CI starts
every bench and corner at once, and at normal priority this bench's decks crowded the loop
bench past its time-out (doc/failures/ci-loop-timeout-model-load.rst). The bench's cost in
CI is in the CI record, and its share of the CI budget in doc/cpu_time.rst.
