==========================================================================================
Ring bench
==========================================================================================

The ring bench runs the built ring with its own bias and regulator and measures every code
of L at fixed control voltages. Its decks are plain ngspice decks in the benches folder, and
benches/ring.py fills in the corner's header, the cells, the band codes, the control
schedule and the step, runs them, and reads the printed waveforms. The band table (the tap
and tt guess of each code) is held in benches/ring.py alone.

1. Decks
========

The bench uses the two decks of the table below. Each runs on its own in ngspice from
runs/ring/tt once the bench has run at tt there, because the bench leaves the corner's
header, the cells and .spiceinit in that folder. The deck then runs its own example
schedule, given in the table.

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - example schedule
     - lines the bench fills in
   * - benches/ring_bands.sp
     - bias, regulator, ring on vreg through a zero-volt sense source, vctrl through
       10 ohm onto 2.5 pF, two divider inputs on ck
     - band 2 at 0.45 and 0.15 V, at a 4 ps step
     - .include lines, Vl0 to Vl3, Vctl, Ven, .tran, the wrdata file
   * - benches/ring_supply.sp
     - the same, with a source between vreg and the ring alone and vctrl held at
       follow·vpre plus its schedule
     - band 2 at 0.30 V with its supply 1 % above vreg, at a 2 ps step
     - .include lines, .param (code bits and follow), Vctl, Vstep, Ven, .tran, the wrdata
       file

A template line that the bench fills in must appear exactly once, or the bench stops
before it runs ngspice.

2. Figures
==========

The sign-off run (`python3 benches/ring.py`) prints the figures of the table below. With
--curves (`make ring-bands`) every band runs at seven control points from 0.45 to 0.15 V in
50 mV steps, and reach, gain, band step and ring current are printed as well. Among them
kvco_min_bN and kvco_max_bN are the least and greatest Kvco/f of band N between neighbouring
points.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - fmin_ghz, fmax_ghz
     - slowest band at 0.15 V, fastest band at 0.45 V
   * - overlap_min_pct
     - least overlap of neighbouring bands
   * - vref_v, vreg_v, headroom_mv
     - mean reference and regulator output, and vdd less the lowest vreg
   * - f_preset_fast_ghz, f_preset_slow_ghz, preset_margin_fast_pct, preset_margin_slow_pct
     - end bands at 0.30 V and their margins to the band search's limits
   * - ring_supply_gain
     - the ring's frequency move in % for 1 % of its supply, the worse of a step up and a
       step down, at the RTL's band for N = 12 at its lock point

ring_supply_gain has no row yet, and it takes one with the rebuilt ring.

3. Supply gain
==============

The band is chosen as the RTL chooses it. The search of ringclock/bandsearch.py counts the
bands at vpre, each counted band probed by ring_supply.sp with follow=1 (vctrl held at the
bias's vpre). A band whose counts at 0.15 and 0.45 V from the band decks both lie on one
side of W takes the same branch of the bisection at vpre, so it is counted at its nearer end
and not probed. The last pair that the search compares is always probed.

The lock point is where the kept band runs at 3.0 GHz. A first estimate is read between the
band's plateaus at 0.15 V, vpre and 0.45 V, and one deck holds five plateaus 20 mV apart
around it, each timed over one period. The lock point and its slope come from the three
plateaus nearest the target (ringclock/tuning.py), so the slope is the local one within
20 mV.

vctrl is then held at the lock point, and the ring's supply is set to vreg, 1 % above it
and 1 % below it, in three decks. Each level starts from its own operating point, so a slow
node of a control path on the ring's supply starts settled and the gain is the static one.
Each deck times two periods after the warm-up and half a period more, at a 2 ps step. Each
move is divided by the supply's own measured move, and the log prints the band, the lock
point and both moves with their signs.

4. Results at tt
================

The table compares the sign-off run at tt before the decks moved into files (commit cdd6af0)
and after (commit 78c344f), `python3 benches/ring.py --corner tt --jobs 2`, schematic. The
band decks hold the same elements and values, and every figure reads the same to the six
printed digits.

.. list-table::
   :header-rows: 1

   * - figure
     - cdd6af0
     - 78c344f
   * - fmin_ghz
     - 0.972627
     - 0.972627
   * - fmax_ghz
     - 4.23399
     - 4.23399
   * - overlap_min_pct
     - 11.2449
     - 11.2449
   * - vreg_v, headroom_mv
     - 0.557655, 144.26
     - 0.557655, 144.26
   * - preset_margin_fast_pct, preset_margin_slow_pct
     - 17.7904, 19.5964
     - 17.7904, 19.5964
   * - ngspice CPU of the band decks
     - 213 s
     - 205 s
   * - ngspice CPU of the supply gain
     - none
     - 81 s
   * - ring_supply_gain
     - none
     - 1.665

The band decks' CPU moved by -4 %, within the spread of a shared machine. The supply gain
adds 81 s a corner at tt, 38 % of the band decks, against a bench already over its
allowance (CPU time of the benches, section 1).

In that run the search read 34 on band 1 and 30 on band 2 at vpre 0.300 V, a tie kept by
the faster band 1, and bands 8 and 4 were counted at their ends (20 and 28). Band 1 locks at
0.2504 V with a Kvco/f of 1.359 per volt, and runs at 3.0015 GHz on 0.5571 V. The table
gives the two steps.

.. list-table::
   :header-rows: 1

   * - step
     - supply move
     - frequency move
     - gain (%/%)
   * - up
     - +0.988 %
     - +1.631 %
     - 1.651
   * - down
     - -0.987 %
     - -1.643 %
     - 1.665

The supply decks were halved on the band decks' output of the cdd6af0 run, with the code of
78c344f. At 1 ps the gain reads 1.671 (lock point 0.2499 V), a move of 0.4 %, and three
periods after a whole period read 1.660 at 2 ps. The jitter bench's 10 mV step on band 1
(commit bc1e59b, Random jitter estimate, section 8) gives 8.887 GHz/V, which is 1.65 %/% at
3.0 GHz and 0.557 V.

The supply decks of commit cd3d444 stepped the supply within one deck, after a nominal
plateau that followed the warm-up. There the up and down steps read 1.632 and 1.709 at 2 ps
(1.628 and 1.714 at 1 ps), and 1.648 and 1.645 with three periods after a whole one, so the
nominal plateau was still settling. A deck for each level shares its history with the
others, and its two steps agree within 1 %.

5. Supply gain at the CI corners
================================

The table gives the supply gain of `python3 benches/ring.py --corner CORNER` at the three CI
corners, schematic. tt is the run of section 4. ff_cold ran on commit 78c344f, and ss_hot on
commit ce7d257, after the first run there stopped on its end band
(doc/failures/ring-supply-end-band.rst). The change of ce7d257 touches end bands alone, so the
ff_cold run stands. The band figures of every run read as the CI record gives them.

.. list-table::
   :header-rows: 1

   * - corner
     - band kept, counts at vpre
     - lock point, Kvco/f
     - up step, gain
     - down step, gain
     - ring_supply_gain
     - CPU, band decks and supply gain
   * - tt
     - 1 (34 against 30 on band 2)
     - 0.2504 V, 1.359 per volt
     - +0.988 %, 1.651
     - -0.987 %, 1.665
     - 1.665
     - 205 s and 81 s
   * - ss_hot
     - 0 (34 against 29 on band 1)
     - 0.2333 V, 1.121 per volt
     - +0.972 %, 1.430
     - -0.971 %, 1.439
     - 1.439
     - 304 s and 106 s
   * - ff_cold
     - 3 (31 against 34 on band 2)
     - 0.3130 V, 1.377 per volt
     - +0.992 %, 1.614
     - -0.990 %, 1.729
     - 1.729
     - 267 s and 132 s

The ff_cold steps differ by 7 %, against 1 % at the other corners, and that has not been
looked into. The step study of the band decks (`make ring-step`) was not run again, since
those decks did not change, and no run went through signoff itself.
