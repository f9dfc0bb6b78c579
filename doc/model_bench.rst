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

The table measures bands until every band that search may keep at any ratio (section 2)
is measured. Its first two bands are the ones nearest 1.5 and 3.0 GHz at the preset by the
ring bench's tt frequencies, slowed by the process.

2. Band cases
=============

The loop is judged on every band that the RTL's own search can pick on the corner's table,
at each N from 6 to 12. ringclock.plant.search_bands gives that set from the table at vpre.
A window reads the floor of its count or one more, and a tie between neighbours goes to
the faster band, so a neighbour of the nearest band is allowed when some pair of readings
puts it ahead. The band that the RTL locked on in the lock-time run is added to the set.
When it lies outside the set, the bench fails and names the ratio, and the case is still
taken.

The earlier rule, the band whose count at 0.30 V lies nearest W, missed tt N = 9 band 5,
ss_cold N = 7 and 9, ss_hot N = 12 band 1 and ff_hot N = 10 to 12 on the CI tables of the
second release. Each of these is in the set above.

3. Lock point and local gain
============================

Wherever the loop uses Kvco it is the local slope at the lock point, measured within 20 mV
of it. The three-point parabola of the table is used only for a first estimate. Plateaus at
the estimate and 20 mV either side of it are run, and ringclock.tuning.local_gain solves
the parabola through those three for the target and takes its slope there. When the lock
point lands more than 10 mV from the middle plateau, or outside the plateaus, the case is
run once more around the straight-line estimate of its first plateaus, extended past the
end pair when needed. A case that misses on that second deck stops the bench.

The ring's curve is S-shaped today. The table's parabola then puts lock points in the
steep part (below about 0.30 V) up to 22 mV low, and those above it up to 18 mV high. This
error has the same sign and size on every band, so the bench runs the bands in waves of
two, from both ends of the lock range inwards, and starts each later band from the table's
estimate moved by the straight line that the cases already measured give. At tt this cut
the second decks from five to two. The start decides which plateaus are run, so on the
most curved bands it moves a local gain by up to about 3 % (section 5). Every case still
meets the 10 mV rule.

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
whether the RTL or only search picks it, the table's and the measured lock point, local
Kvco/f, Icp, up-down mismatch, bandwidth, phase margin and the number of decks), and names
the cases of the lowest and highest bandwidth and of the lowest phase margin with their
band, N, lock point and local Kvco/f. The figures follow.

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

The option --sweep repeats every case with Kvco at 0.8 and 1.2 times its local value and
R and C at ±20 %, crossed, with Icp following 1/R as Iu = vref/Ru does. Each case is written
with its loop parameters to cases.json in the run folder.

The runs of the table below were made with `python3 benches/model.py --corner CORNER
--sweep` on the schematic, one corner at a time, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - corner
     - cases
     - bandwidth
     - phase margin
     - highest bandwidth case
     - sweep bandwidth
   * - tt
     - 10
     - 7.88 to 19.10 MHz
     - 67.0°
     - N = 12, band 1, 0.2503 V, 1.356 per volt
     - 6.15 to 25.00 MHz, 61.6°
   * - ss_hot
     - 8
     - 5.93 to 16.86 MHz
     - 66.8°
     - N = 12, band 0, 0.2356 V, 1.166 per volt
     - 4.67 to 21.47 MHz, 59.9°
   * - ff_cold
     - 7
     - 10.25 to 19.83 MHz
     - 67.0°
     - N = 12, band 3, 0.3114 V, 1.456 per volt
     - 7.93 to 26.16 MHz, 60.6°

The sweep's spread over the three CI corners is 4.67 to 26.16 MHz (5.6 to 1), and the
plan's window of 4.1 to 14.0 MHz with ±20 % Kvco is 3.4 to 1 wide. One scale of Iu·R can
therefore not put the sweep inside the window. Scaling Icp by 0.726 centres it
geometrically, at 3.38 to 16.96 MHz and 56.1°. Without the Kvco and passive spread the
cases span 5.93 to 19.83 MHz, and a scale of 0.736 puts them at 4.38 to 13.69 MHz with 66.3°,
centred in the rows' 3 to 20 MHz. These scales come from the model alone (the cases.json
files of the runs above), with every other parameter held.

Iu·R was re-centred once on these local gains. R1 of the loop filter moved from 900 to
680 Ω (a scale of 0.756), which leaves the pump and its bias alone and moves the filter's
zero from 1.07 to 1.41 MHz. In the model the highest case at tt (N = 12, band 1) goes from
19.12 MHz and 67.0° to 13.23 MHz and 69.2°, and the lowest case at ss_hot moves in
proportion. The bench at ff_cold on the re-centred filter (`python3 benches/model.py
--corner ff_cold`, schematic, on the tree of commit 74e4597) gave 8.21 to 14.31 MHz and a
least phase margin of 62.6° (N = 6, band 13), against 10.25 to 19.83 MHz and 67.0° before.
The CI record (doc/results/ci-run.txt) holds the three CI corners on the re-centred filter.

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
"cpu loop dynamics" in the log. In the runs of section 4 it took 377 s at tt, 324 s at
ss_hot and 299 s at ff_cold, of which the lock points took 180, 150 and 123 s. The table
alone cost 141 to 191 s at tt over five runs, depending on the load that other runs put on
the machine.

Without the jitter decks, one run at tt (`signoff sim signoff/ringclock.toml model --corner
tt`, schematic, on the tree of commit e115ab1 with the jitter bench apart) gave lock_time_us
1.456, bw_min_mhz 6.203, bw_max_mhz 13.216 and pm_min_deg 66.579, as in the CI record at tt,
over ten cases. It took 423.4 s of CPU: pump sweep 1.9 s, table 203.7 s, lock-time
run 2.6 s and lock points 215.1 s.
