==========================================================================================
Random jitter estimate
==========================================================================================

ngspice devices are silent in a transient, so the random jitter of ringclock is an estimate
from device noise, made by the model bench at N = 12 and the band that search picks for it.
The free ring's phase noise comes from its impulse sensitivity, measured by small charge
kicks in transient runs, and from the current noise of every loop device, taken by .noise at
48 points of the cycle. The linear loop model shapes the ring's noise and adds the noise of
the pump, the filter and the regulator, each from its own .noise run. The result is the
rms jitter from 10 kHz to 125 MHz at the 1.5 GHz output. Every figure here comes from the
model on schematic netlists, never from an extracted layout.

1. Sources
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
       in section 3, .noise of frozen gates, BSIM-CMG default flicker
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

2. Impulse sensitivity
======================

2.1 Ring decks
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

2.2 Kicks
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
     - the check of section 3

2.3 Extraction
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

3. Sensitivity of the other loop nodes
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
rms, from the run in runs/model-jitter/tt.

.. list-table::
   :header-rows: 1

   * - node
     - kicks
     - measured rms (s/C)
     - model rms (s/C)
     - misfit
   * - e1
     - 50
     - 475
     - 311
     - 61 %
   * - mid of the first element
     - 25
     - 523
     - 546
     - 48 %
   * - tap gate (t1)
     - 5
     - 4511
     - 4284
     - 9 %
   * - group nand4 (or0)
     - 5
     - 713
     - 999
     - 49 %
   * - group nand2f (ors0)
     - 5
     - 1226
     - 1650
     - 35 %
   * - sum nand4 (tap)
     - 5
     - 717
     - 711
     - 31 %
   * - start nand2f (n0)
     - 5
     - 854
     - 1066
     - 35 %

The model places the select path's sensitivity within about 1.4 times of the kicks but
misses the element nodes' shapes, which is why those nodes use their kicked kind. Its
scale a was 0.76 at tt.

4. Device noise over the cycle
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

5. Flicker
==========

The kit's model cards hold no noise parameters, so every device's flicker takes the
BSIM-CMG defaults (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7). The ring's, the pump's, the
filter's and the regulator's spectra are each split into white and flicker from the same
.noise runs, and the bench returns the jitter with every flicker density scaled by 0.1
(rj_flicker_low_ps) and by 10 (rj_flicker_high_ps) beside rj_rms_ps.

6. Regulator and supply gain
============================

After the four quiet periods the first kick run steps its supply by 10 mV. The step gives
the ring's supply gain, its mean current, its incremental conductance and, from the charge
beyond the two mean currents, its capacitance. The regulator's .noise deck loads vreg with
that current, conductance and capacitance.

7. Figures at tt
================

The table gives the figures of the run in runs/model-jitter/tt (tt, band 1 at 0.25 V, Icp
249.1 uA, filter 900 ohm, 166 pF and 2.5 pF, Kvco/f 1.36 per volt), model on schematic
netlists. The run was made before R1 was re-centred to 680 Ω, and the CI record holds
the figures on 680 Ω.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ring, 50 kicks and 48 phases
     - 0.912 ps
   * - ring, alternate 25 kicks
     - 0.899 ps
   * - ring, alternate 24 phases
     - 0.903 ps
   * - ring white, NMOS flicker, PMOS flicker
     - 0.904, 0.081, 0.090 ps
   * - pump and bias
     - 0.401 ps
   * - filter
     - 0.326 ps
   * - regulator
     - 1.203 ps
   * - simulated total
     - 1.595 ps
   * - total with the carried terms (rj_rms_ps)
     - 1.699 ps
   * - flicker x0.1 (rj_flicker_low_ps)
     - 1.688 ps
   * - flicker x10 (rj_flicker_high_ps)
     - 1.805 ps
   * - supply gain, ring load on vreg
     - 8.90 GHz/V, 1.343 mA, 7.21 mS, 0.84 pF

The CPU of each part at tt follows, as the range over three runs of the same decks on a
machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - part
     - CPU
   * - kick decks (period run, two kick runs, regulator operating point, fin capacitance)
     - 276 to 315 s
   * - detector reset width
     - 4.5 to 4.8 s
   * - .noise (48 phases of the loop gates, pump, filter, regulator)
     - 8.8 to 10.7 s
   * - jitter part in all
     - 306 to 331 s

8. Limits
=========

The estimate holds each gate at one point of its cycle for .noise, so its inner nodes take
their DC values rather than their transient ones. The select path's sensitivity is a
calibrated model checked at five kicks a node. The detector, divider and output path are
carried at their allocations, not simulated. The kicks run on an ideal supply at the
regulator's operating point, and the regulator's noise reaches the ring through the supply
gain alone.
