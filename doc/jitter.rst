==========================================================================================
Random jitter estimate
==========================================================================================

ngspice devices are silent in a transient, so the random jitter of ringclock is an estimate
from device noise, made by the jitter bench (benches/jitter.py) at N = 12 on the band that
the RTL's search keeps on the bench's own ring decks.
The free ring's phase noise comes from its impulse sensitivity, measured by small charge
kicks in transient runs, and from the current noise of every loop device, taken by .noise at
48 points of the cycle. The linear loop model shapes the ring's noise and adds the noise of
the pump, the filter and the regulator, each from its own .noise run. The result is the
rms jitter from 10 kHz to 125 MHz at the 1.5 GHz output. Every figure here comes from the
model on schematic netlists, never from an extracted layout.

1. Bench
========

The jitter bench runs once a corner and measures everything it needs itself, because
benches share no results. Its runs follow in the order below, each on the schematic
netlists at the corner under test.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - what it gives
   * - band search
     - bias, ldo and ring with its divider load, one deck a band counted by the search,
       plateaus at 0.15, 0.30 and 0.45 V at 2 ps (the model bench's ring-table deck)
     - the band that the RTL keeps at N = 12
   * - lock point
     - the same circuit, plateaus at the estimate and 20 mV either side of it at 2 ps
       (the model bench's lock-point deck)
     - lock point, local Kvco and ring supply current
   * - pump sweep
     - bias and pump at N = 6 and 12, vctrl swept 0.15 to 0.45 V
     - Icp and its up-down mismatch at the lock point
   * - kick decks
     - the ring at the lock point on an ideal supply (section 3)
     - impulse sensitivity, the quiet cycle, supply gain and load
   * - reset width
     - detector and pump at zero phase error
     - the share of a cycle in which both pump legs are on
   * - .noise
     - loop gates at 48 phases, pump, filter, regulator (sections 5 and 7)
     - device noise of every source

Each band that the search counts is run at its own vpre, and its count is the floor of
W·f/(N·fref) with W = 32, f taken straight between the plateaus that enclose vpre. The
search bisects on L from band 8, a count of at least W marking a band as fast, and then
counts the neighbour on the far side of the last trial. The band of the pair whose count
lies nearer W is kept, and the faster band on a tie. A pair that does not bracket W within
one count, or a slowest band that counts above W + 1, fails the bench, as it sets cal_fail
in the RTL. The search counts five times, so at most five ring decks are run.

A window can read the floor of its count or one more, by the phase at which it opens. The
bench takes the floor at every band, so one fixed rule picks the band. At tt, N = 12, bands
1 and 2 count 34.31 and 30.27 and read 34 and 30, a tie that goes to the faster band 1. A
reading one higher on either band would keep band 2 instead. The model bench's lock-time run
at tt on the same tree, the RTL in Icarus around the reference-cycle plant, locked on band 1
at N = 12 as well.

The loop at the lock point takes Icp from the pump sweep, blended between N = 6 and 12,
the local Kvco and the built filter at the corner's passive scale, as the model bench does.
The log prints the case with its bandwidth and phase margin for reference only, since the
model bench holds those rows. The figures below are printed as name = number lines, and the
log ends with the CPU of every simulator child as "child cpu time".

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - rj_rms_ps
     - total with the carried terms, flicker at the BSIM-CMG defaults
     - random_jitter
   * - rj_flicker_low_ps, rj_flicker_high_ps
     - the same total with every flicker density scaled by 0.1 and by 10
     - none
   * - rj_ring_ps, rj_pump_and_bias_ps, rj_filter_ps, rj_regulator_ps
     - each simulated source alone, in the closed loop
     - none
   * - ring_white_NODE_pct (ring_white_t1_pct, ring_white_xd1_mid_pct)
     - each loop node's share of the ring's white fractional frequency noise in %, one line
       a node of the kept band's loop, adding up to 100 (section 5)
     - none

`python3 benches/jitter.py --corner CORNER --step-study` (make step-jitter) runs the band
search and the lock point at 2 and 1 ps, the kick decks at 1.25 and 0.625 ps, and the
estimate on the alternate 25 kicks and 24 phases. The chosen steps and counts are those of
the model bench's halving records (make step-model at tt and ff_cold), which were made while
that bench still ran these decks. The jitter bench's own study at tt
(doc/results/step-jitter-tt.txt, schematic, on the tree of commit e115ab1 with the split)
converged, with the moves of rj_rms_ps below against a tenth of its 2.15 ps margin. The band
search kept band 1 at both steps, and its probed frequencies moved by 0.176 % at most. The
study took 1413 s of CPU. It was not run at ff_cold.

.. list-table::
   :header-rows: 1

   * - halving
     - rj_rms_ps
     - move
   * - chosen setting
     - 1.8500 ps
     - reference
   * - lock-point decks at 1 ps (0.2499 V, 1.355 per volt)
     - 1.8509 ps
     - +0.0009 ps
   * - kick decks at 0.625 ps
     - 1.8512 ps
     - +0.0012 ps
   * - alternate 25 kicks
     - 1.8436 ps
     - -0.0064 ps
   * - alternate 24 phases
     - 1.8444 ps
     - -0.0056 ps

2. Sources
==========

The table lists each term of the estimate and what it rests on.

.. list-table::
   :header-rows: 1

   * - term
     - how it is obtained
     - what it rests on
   * - ring
     - impulse sensitivity of every loop node times its devices' current noise over the
       cycle, high-passed by the loop
     - kicks into e1 and mid of the first element, the sensitivity of the other nodes as
       in section 4, .noise of frozen gates, BSIM-CMG default flicker
   * - pump and bias
     - .noise of the pump's current into a held vctrl with both legs on, scaled by the
       share of the cycle in which the detector's reset pulse holds both legs on
     - the reset width from a detector and pump run at zero phase error
   * - filter
     - .noise of the filter's vctrl with preset off
     - the corner's resistor value
   * - regulator
     - .noise of vreg into the ring's load, times the ring's supply gain
     - the load and gain from the supply step of the first kick run
   * - detector and divider
     - carried at 0.5 ps, not simulated
     - the plan's jitter budget
   * - output path
     - carried at 0.3 ps, not simulated
     - the plan's jitter budget
   * - reference clock
     - not included
     - an ideal source outside the IP

The terms add in power. The two terms that are carried at their allocations are added to
the printed total, so that the row can only read high on their account. The reference
clock's own phase noise belongs to the system, not to the IP, and the regulator's reference
(vref from the bias block) is inside the regulator term.

3. Impulse sensitivity
======================

3.1 Ring decks
--------------

Every ring deck of the estimate holds the built ring at its band code and at the lock
point's vctrl, on an ideal supply at the regulator's operating point with the ring's mean
current as its load. An ideal supply is used because the estimate needs no quiet reference
run: without the regulator's slow settling the ring's period stays constant to a few
femtoseconds. All decks use trapezoidal integration with a 1.25 ps step, which gives 267
steps a cycle at 3 GHz. In the halving study at tt (runs/model-jitter/tt/study) the step
of 0.625 ps moved rj_rms_ps by +0.005 ps, the alternate 25 kicks by -0.007 ps and the
alternate 24 phases by -0.005 ps, against a margin of 2.30 ps.

A first run without kicks (period) gives the ring's own period and the rising and falling
crossing of every loop node. The kicks are placed by phase from it, one kick a cycle, so two
kicks are 1.0 to about 1.1 periods apart. A period taken from the ring table's curve was 2 %
off the ring, which bunched a sweep of 50 kicks into a tenth of the cycle.

3.2 Kicks
---------

The table gives the two kick runs. Each kick is a triangle of 200 aC and 4 ps. A node's
kicks are stratified: 72 % of them lie in the windows from 0.10 of a cycle before to 0.04
after each of its own edges, where its sensitivity and its driver's lie, and the rest are
spread evenly over the remainder.

.. list-table::
   :header-rows: 1

   * - run
     - kicks
     - also gives
   * - kick_e1
     - 50 into e1, 36 of them in its windows
     - the quiet cycle for the .noise phases, the supply step
   * - kick_path
     - 25 into mid of the first element (18 in its windows), 5 into each select-path
       node (tap gate, group nand4, group nand2f, sum nand4, start nand2f), two at each
       of its edges and one between them
     - the check of section 4

3.3 Extraction
--------------

Each loop node's rising and falling edges form one class of edges, 22 in band 1. Without
kicks every class is periodic with one period, so each edge is fitted by least squares as
its class's offset, plus its count times the period, plus the shifts of the kicks that lie
more than 0.75 of a period before it. Edges less than 0.75 of a period after a kick, while
some loop node has not yet switched since the kick, and edges within 4 ps before a kick are
left out. Six quiet periods before the first kick and four after the last fix the period
and the offsets, and the edges between consecutive kicks fix each shift. Crossings come
from a cubic through four samples, because a straight line misplaces the crossing of a
20 ps transition by tens of femtoseconds at this step. The fit's rms residual is logged for
each run (3.3 fs at tt, against a shift of 1 fs for 5 s/C).

The sensitivity h is a kick's shift per coulomb, positive when the kick delays the ring.
Its phase is taken from the last rising edge of e1 before the kick. Between kicks h is
interpolated linearly over the cycle. The halving check keeps every other kick of each node
in phase order and repeats the whole estimate, and the bench prints the ring's share for
both.

4. Sensitivity of the other loop nodes
======================================

Kicking each of the seven node kinds of the loop (element mid and output, tap gate, group
nand4, group nand2f, sum nand4, start nand2f) 50 times would take about 120 ns of ring
transient, about 730 s of CPU at tt, against a budget of 400 s for the whole jitter part.
Two kinds are kicked and the others are derived from them, in two ways.

Every element node other than the kicked ones takes the kicked node of its own kind (e1
for outputs, mid of the first element for mids), moved onto its own edges by a piecewise
stretch of the cycle and scaled by the ratio of the two capacitances. This keeps a feature
that no waveform model shows. The two nodes of an element are coupled through their shared
foot and the output inverter's gate-to-drain capacitance, so charge into the output while
it is held low slows the falling edge of mid. At tt a kick into e1 0.04 of a cycle before
e1 rises delays the ring by 530 s/C, where the waveform model predicts an advance.

The select-path nodes take a waveform model, h_k = -a v_k' / (C_k sum_j v_j'^2), the part
of a kick of charge q (which moves node k by q / C_k) along the orbit, with the sum over the
loop nodes. Its single scale a is fitted to the kicks of e1 and of mid. C_k counts the gate
and diffusion fins on the node, each at the capacitance of one fin at mid swing from an .ac
run of one device of each kind, and the node's wire loads.

The check compares the scaled model with the select-path kicks of the second run and with
the kicked element nodes. The table gives the rms misfit at tt, as a share of the measured
rms, from the jitter bench's run of section 8.

.. list-table::
   :header-rows: 1

   * - node
     - kicks
     - measured rms (s/C)
     - model rms (s/C)
     - misfit
   * - e1
     - 50
     - 478
     - 312
     - 61 %
   * - mid of the first element
     - 25
     - 529
     - 550
     - 50 %
   * - tap gate (t1)
     - 5
     - 4500
     - 4323
     - 9 %
   * - group nand4 (or0)
     - 5
     - 713
     - 1006
     - 50 %
   * - group nand2f (ors0)
     - 5
     - 1227
     - 1666
     - 36 %
   * - sum nand4 (tap)
     - 5
     - 710
     - 718
     - 30 %
   * - start nand2f (n0)
     - 5
     - 859
     - 1076
     - 35 %

The model places the select path's sensitivity within about 1.4 times of these five kicks
but misses the element nodes' shapes, which is why those nodes use their kicked kind. Its
scale a was 0.771 at tt. Section 9 checks the three heaviest select-path nodes against 25
kicks each.

5. Device noise over the cycle
==============================

The quiet cycle before the first kick is sampled at 48 phases. One .noise deck holds a copy
of every loop gate with each of its ports held by a source at that phase's voltage, so that
each copy gives the short-circuit current noise into the node it drives. An element appears
twice, once for mid and once for its output, with mid held at its own waveform in both.
Every sensed current returns through one meter, and ngspice's contribution of each device
is read at 100 kHz, 1 MHz and 10 MHz. A device's white noise is its total less its 1/f part
at 10 MHz, its flicker is its 1/f part at 1 MHz, and the slope of the summed flicker from
100 kHz to 10 MHz is carried into the spectrum (1.000 at tt).

Each device's current charges its node (PMOS) or discharges it (NMOS). A device that
reaches two nodes (the shared foot of an element) adds coherently over them, and different
devices add in power. Flicker is slow, so each device's flicker amplitude is weighted by h
and averaged over the cycle before it is squared, NMOS and PMOS apart. The noise densities
are interpolated linearly between phases onto the 600-point grid of the sensitivity. The
halving check repeats the estimate on the alternate 24 phases.

The ring's white and flicker levels are split over the loop nodes. A node takes the part of
each device's power that its own entry carries, the cycle mean of its h-weighted noise times
the device's sum over its nodes, so the parts add up to the ring's levels exactly. A node
whose entry works against the device's other entry (mid against the output of an element)
can take a small negative part. A node's part of the ring's jitter is its share of the white
level times the white jitter power plus its share of the flicker level times the flicker
jitter power, and these parts add in power. The log prints a table by node and one by node
kind, and the bench fails when the parts do not add up to the levels or a level is not
finite.

6. Flicker
==========

The kit's model cards hold no noise parameters, so every device's flicker takes the
BSIM-CMG defaults (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7). The ring's, the pump's, the
filter's and the regulator's spectra are each split into white and flicker from the same
.noise runs, and the bench returns the jitter with every flicker density scaled by 0.1
(rj_flicker_low_ps) and by 10 (rj_flicker_high_ps) beside rj_rms_ps.

7. Regulator and supply gain
============================

After the four quiet periods the first kick run steps its supply by 10 mV. The step gives
the ring's supply gain, its mean current, its incremental conductance and, from the charge
beyond the two mean currents, its capacitance. The regulator's .noise deck loads vreg with
that current, conductance and capacitance.

8. Figures at tt
================

The table gives the figures of one run of the jitter bench, `python3 benches/jitter.py
--corner tt` on commit bc1e59b, model on schematic netlists. The search kept band 1 at
N = 12, with its lock point at 0.2503 V, Kvco/f 1.356 per volt, Icp 248.7 uA and the filter
at 680 ohm, 166 pF and 2.5 pF. rj_rms_ps reads 1.8505 ps. The run on the tree of commit
e115ab1 read 1.85001 ps, and the whole move is the pump-and-bias term (0.350 ps there), as
the detector's reset pulse now holds both pump legs on for 1.08 % of a cycle against 1.06 %.
The detector has gained its wide flag in between.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ring, 50 kicks and 48 phases (rj_ring_ps)
     - 1.016 ps
   * - ring, alternate 25 kicks
     - 1.005 ps
   * - ring, alternate 24 phases
     - 1.006 ps
   * - ring white, NMOS flicker, PMOS flicker
     - 1.006, 0.098, 0.109 ps
   * - pump and bias (rj_pump_and_bias_ps)
     - 0.353 ps
   * - filter (rj_filter_ps)
     - 0.319 ps
   * - regulator (rj_regulator_ps)
     - 1.351 ps
   * - simulated total
     - 1.756 ps
   * - total with the carried terms (rj_rms_ps)
     - 1.851 ps
   * - flicker x0.1 (rj_flicker_low_ps)
     - 1.836 ps
   * - flicker x10 (rj_flicker_high_ps)
     - 1.987 ps
   * - supply gain, ring load on vreg
     - 8.887 GHz/V, 1.344 mA, 7.007 mS, 1.100 pF
   * - pump on, share of a cycle
     - 1.08 %

The ring's noise by node kind in the same run follows. The ps column is each kind's part of
the ring's 1.016 ps, and the parts add in power. The nodes other than e1 and mid of the
first element take their sensitivity as section 4 describes.

.. list-table::
   :header-rows: 1

   * - node kind
     - nodes
     - sensitivity
     - white
     - flicker
     - ps rms
   * - start nand2f
     - n0
     - waveform model
     - 6.0 %
     - 6.0 %
     - 0.248
   * - element mid
     - xd1.mid, xd2.mid, xd3.mid
     - kicked, moved
     - 14.7 %
     - 4.7 %
     - 0.387
   * - element output
     - e1, e2, e3
     - kicked, moved
     - 10.4 %
     - 3.7 %
     - 0.325
   * - tap gate
     - t1
     - waveform model
     - 36.5 %
     - 60.9 %
     - 0.618
   * - group nand4
     - or0
     - waveform model
     - 13.1 %
     - 16.0 %
     - 0.368
   * - group nand2f
     - ors0
     - waveform model
     - 14.5 %
     - 5.3 %
     - 0.384
   * - sum nand4
     - tap
     - waveform model
     - 4.9 %
     - 3.4 %
     - 0.224

The five select-path nodes carry 74.9 % of the ring's white noise and 91.6 % of its
flicker, 0.882 ps of the ring's 1.016 ps. The light tap gate t1 alone carries 36.5 % of
the white noise and 60.9 % of the flicker, so the ring's share rests mostly on the
waveform model's sensitivity. Section 9 checks that model against 25 kicks a node. Within
the elements the three mids carry 4.7 to 5.0 % each and the three outputs 3.2 to 3.8 %.

The CPU of each part of that run follows. The machine was shared with about twenty other
simulator runs (load average 21 on eight cores), so these figures read high. The run on
the tree of commit e115ab1 took 503.2 s, 364.2 s of it in the kick decks. The plan allows
the jitter bench 26 CPU minutes over the three CI corners, 520 s a corner.

.. list-table::
   :header-rows: 1

   * - part
     - CPU
   * - band search, four ring decks at 2 ps (bands 8, 4, 2 and 1)
     - 93.4 s
   * - lock point, two decks at 2 ps
     - 30.1 s
   * - pump sweep
     - 2.3 s
   * - kick decks (period run, two kick runs, regulator operating point, fin capacitance)
     - 492.3 s
   * - detector reset width
     - 11.3 s
   * - .noise (48 phases of the loop gates, pump, filter, regulator)
     - 24.2 s
   * - jitter bench in all
     - 653.7 s

`make jitter` at tt also writes the phase noise by source at the output to
doc/phase_noise.png. The plot there now was made by make model-sweep on the tree of commit
74e4597, before the split, from the same decks.

The first figures of the estimate, from runs before R1 was re-centred to 680 ohm (900 ohm,
band 1 at 0.25 V, Icp 249.1 uA), gave 1.699 ps for rj_rms_ps with the kick decks at 276 to
315 s of CPU.

9. Select path against 25 kicks a node
======================================

`make jitter-select` runs benches/jitter_select.py at tt, ss_hot and ff_cold side by side,
each with one ngspice run at a time, and writes each log to
doc/results/jitter-select-CORNER.txt. A run repeats the jitter bench at its corner and adds
a third kick run at the same lock point, with 25 kicks into each of the tap gate, the group
nand4 and the group nand2f of the kept band (t1, or0 and ors0 at tt, t0 at ss_hot and t3 at
ff_cold, where the search keeps bands 0 and 3). A node's kicks are stratified as in section
3.2, 18 in its own windows and 7 over the rest of the cycle. The three nodes' kicks share
one phase order, and a kick that lands on a phase already taken is moved on by 1/4000 of a
cycle. The figures below come from the runs on commit bc1e59b, model on schematic
netlists. Each run took 809 to 823 s of CPU on a machine shared with other simulator runs,
of which the third kick run took about 200 to 235 s by its share of the kick decks' wall
time.

The first table compares the waveform model at the bench's scale with the kicks at the
kicks' own phases. A node's own scale is the least-squares scale of its model onto its 25
kicks, given also for the even and odd kicks alone, and the misfit is the rms difference
at that scale as a share of the kicks' rms.

.. list-table::
   :header-rows: 1

   * - corner
     - node
     - kicked rms (s/C)
     - model over kicked
     - own scale (even, odd)
     - misfit at own scale
   * - tt
     - t1
     - 4177
     - 0.784
     - 1.169 (1.184, 1.154)
     - 40.0 %
   * - tt
     - or0
     - 504
     - 1.488
     - 0.592 (0.577, 0.608)
     - 47.2 %
   * - tt
     - ors0
     - 864
     - 1.100
     - 0.741 (0.729, 0.750)
     - 57.9 %
   * - ss_hot
     - t0
     - 5539
     - 0.759
     - 1.206 (1.196, 1.214)
     - 40.2 %
   * - ss_hot
     - or0
     - 660
     - 1.361
     - 0.681 (0.695, 0.667)
     - 37.5 %
   * - ss_hot
     - ors0
     - 1008
     - 0.923
     - 0.907 (0.901, 0.912)
     - 54.6 %
   * - ff_cold
     - t3
     - 2838
     - 0.805
     - 1.056 (1.090, 1.025)
     - 52.7 %
   * - ff_cold
     - or0
     - 356
     - 1.650
     - 0.457 (0.466, 0.448)
     - 65.7 %
   * - ff_cold
     - ors0
     - 681
     - 1.163
     - 0.708 (0.672, 0.734)
     - 56.7 %

The model reads the tap gate at 0.76 to 0.81 of its kicks and the group nand4 at 1.36 to
1.65 times them. The even and odd kicks agree on each own scale within 0.07, so the scales
are measured, but even at its own scale the model misses a node's kicks by 38 to 66 % rms.
Its shape is wrong, not only its size. The bench's five kicks a node had put the tap gate's
own scale at 1.04 to 1.09.

The second table repeats the estimate with the three nodes' kicked curves in place of the
model, and with the alternate 12 or 13 kicks of each node. The last column is the move of
rj_rms_ps from the kicked curves to the bench's model, against a tenth of the margin to the
4 ps limit.

.. list-table::
   :header-rows: 1

   * - corner
     - ring, model
     - ring, kicked
     - ring, alternate kicks
     - rj_rms_ps, model
     - rj_rms_ps, kicked
     - move (tenth of margin)
   * - tt
     - 1.016 ps
     - 1.123 ps
     - 1.143 ps
     - 1.851 ps
     - 1.911 ps
     - -0.061 ps (0.209 ps)
   * - ss_hot
     - 1.258 ps
     - 1.550 ps
     - 1.573 ps
     - 2.119 ps
     - 2.304 ps
     - -0.185 ps (0.170 ps)
   * - ff_cold
     - 0.805 ps
     - 0.876 ps
     - 0.902 ps
     - 1.587 ps
     - 1.624 ps
     - -0.037 ps (0.238 ps)

With the three nodes kicked the ring's share rises by 8.8 to 23.2 %, and the tap gate
carries 51 to 64 % of the ring's white noise against 33 to 38 % on the model. The bench's
rj_rms_ps therefore reads low, and at ss_hot by more than a tenth of its margin. The kicked
figure stays 1.70 ps inside the limit. The alternate kicks move the ring's share by 1.5 to
3.0 %, so 25 kicks a node hold it to a few percent. One scale a node does not close the gap,
because the shape is off: the model at each node's own scale from these kicks gives a ring
share 10 to 16 % below the kicked one. The bench still takes the select path from the
model, and the gap is listed in signoff/pending.

10. Limits
==========

The estimate holds each gate at one point of its cycle for .noise, so its inner nodes take
their DC values rather than their transient ones. The select path's sensitivity is a
calibrated model checked at five kicks a node, and against 25 kicks a node at the tap gate
and the group gates it reads rj_rms_ps 0.04 to 0.19 ps low (section 9). The detector,
divider and output path are carried at their allocations, not simulated. The kicks run on an
ideal supply at the regulator's operating point, and the regulator's noise reaches the ring
through the supply gain alone.
