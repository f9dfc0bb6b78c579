==========================================================================================
Changes to the plan
==========================================================================================

The plan of the ringclock architecture holds except where this page changes it. Each change
answers a case found on a second reading of the plan against the specification, and each was
put through the same design review as the plan before design work on it started. The results
are in the design review table.

1. Preset voltage
=================

vpre is 0.30 V from a divider on vref followed by a unity-gain buffer in the bias block. The
divider alone could not charge the filter's C1 (150 pF, 180 pF at slow passives) through
R = 1 kOhm in the time band search allows, because its source resistance had to be high to
spare vref. The buffer drives the lpf's preset switch. A transistor bench (startup) starts the
bias and regulator from off at every corner with the passives at their corner value, and prints
the time for vref and vreg to settle within 1 % and the time for vpre to charge the loaded
filter to within 1 % of 0.30 V.

2. Start-up sequence
====================

The sequencer asserts preset from reset, through the regulator wait and band search, and
releases it only when the pump is enabled. Its regulator wait is a count of reference cycles
set from the slowest vreg settling that the startup bench measures, with a margin of two.
Regulator ready is the end of that wait. It is shown as a status bit, and lock time is
counted from it. After a loss of lock, preset is asserted again, and the first search window
opens only after a count of reference cycles that covers C1's charging from either rail to
within 1 % of vpre at slow passives, as the startup bench measures it.

3. Ring enable
==============

ring_en stays low until the regulator wait has ended and L and preset are set. It is pulsed low
for one reference cycle before every trial of band search, the first trial and a band override
included, whether or not L changes, and each window opens only after the restart. A ring
started on a rising vreg, or switched while running, can hold several edges, and the pulse
clears them.

4. Band reach
=============

A band must reach, on both sides of its frequency at the preset, half the band step plus the
count error of the nearer-count rule (1/W with W = 32) plus the drift of the ring's frequency
over the whole temperature range and the supply tolerance at a fixed L. The budget is written
in vctrl volts from the vpre that the bias block produces, with Kvco at the lowest value the
loop accepts, and the band step falls until it closes. The ring bench prints each
band's reach, and the model gains a case that locks at one temperature extreme and moves to the
other, both ways, without a new search.

5. Band plan and ring size
==========================

The ring is sized from the jitter budget and its bands are spent on the range that the
corners need. At the 0.30 V preset the ring runs at about 0.85 of its tt frequency at ss_hot
and about 1.18 of it at the fast corners, so the fastest band must reach about 3.8 GHz at tt
(3.19 GHz at ss) and the slowest at most 1.19 GHz at tt (1.41 GHz at ff). The 16 codes of L
keep four bits. Code k taps element k + 2 of one chain of 19 starved elements for codes 0 to
13, and codes 14 and 15 tap elements 17 and 19. Every tap passes the same light select gate.
Gated elements after the first and second groups stop the chain beyond the chosen group, so
elements outside the loop are static. At tt the codes cover 3.76 to 1.14 GHz at the preset.

Each element is two lvt inverters (96 p fins and 144 n fins) over one starved slvt foot made
of a fixed floor (48 fins) and a tuned device (96 fins), each a two-gate stack against
flicker. Only the fall is starved. The ring draws 1.40 mA from vreg at 3 GHz at tt, above
the 1.1 mA that its thermal floor needs at ss_hot for its 1.2 ps share of the jitter budget.

The reach budget of section 4 is 12 to 14 % for codes 0 to 2, whose steps are 17.0, 13.3 and
11.0 % because no tap of the chain falls between them, and about 11 % for the other codes,
whose steps are 3 to 10 %. The least Kvco/f over a band's reach must be 0.85 per volt. Iu·R
is scaled once, by R with C1 raised to keep the zero, within the capacitance row.

6. Regulator within the capacitance budget
==========================================

All on-chip capacitance of the IP stays at or below 500 pF, so the regulator gets 300 pF in
place of its 12 nF. It stays a PMOS pass device (2000 slvt fins) with a one-stage
five-transistor error amplifier, and its loop is made fast, because at 300 pF the pass device
alone cannot give 32 dB at 50 MHz near triode. 40 pF sit directly on vreg for the ring's
cycle current and 260 pF sit behind 5 ohm, whose zero near 120 MHz lets the loop cross at 150
to 800 MHz with the gate pole above it. The amplifier uses single gates (rvt input pair of
48 fins, lvt mirror of 72 fins) on a 120 uA tail. The 1.1 kohm bleed stays until the third
release. No RC is placed on the ring's supply, because a pole at 50 MHz within the budget
needs 50 ohm or more, which would cost 50 to 100 mV of the drop at ss.

The capacitance is then 300 pF in the regulator, 24 pF in the bias, 4 pF in the pump and
168.5 pF in the filter, 496.5 pF in all. The regulator is measured with the ring as its load
for headroom (at least 60 mV at 0.665 V), rejection at 50 MHz (at least 32 dB) and phase
margin with the ring running and stopped, at every corner.

7. Ring, reference and regulator rebuilt
========================================

This section replaces the element, select path and band plan of section 5 and the bleed of
section 6. It answers design review findings RV13 to RV16 and holds the targets of sections
3, 4 and 5 of the plan. Ports of every block stay as they are.

7.1 Ring topology
-----------------

The loop is a chain of current-starved inverters closed through one tap driver and one NAND,
and nothing else. Every inverter of the chain has its own head (PMOS) and its own foot (NMOS)
current source, so both edges are starved and no two inverters share a node other than the
two bias lines. The sixteen tap drivers are small starved tri-state inverters whose outputs
join one return node; only the driver of the chosen code is enabled, so the return node sees
one live driver and fifteen off ones. The return node drives the loop NAND (its other input
ring_en), whose output starts the chain. Tap driver and NAND are starved from the same bias
lines as the chain, so the loop's fixed overhead is two gates that tune with the chain and
there is no unstarved gate in the loop. Taps sit at single inverters; a tap after an odd
number of chain inverters uses an inverting driver and one after an even number a driver with
one more inverter stage in front (also starved), so that every loop holds an odd number of
inversions. After codes 3, 7 and 11 one chain inverter is a NAND2 of the same starved kind,
whose static second input is high only when a later code is chosen, so the chain beyond the
chosen group stands still and draws no current; in the loop it tunes like any chain stage.

The bias lines come from one control current I = If + It, made in the ring block:

* If, the fixed share, is vreg through a resistor Rf into the diode of the foot mirror, so
  If rises with vreg. A starved stage's delay is C·Vsw/I with Vsw about vreg/2, which alone
  gives a supply gain near -1 %/% (a faster vreg, more swing, slower ring); If's rise
  cancels most of it. The ring's supply gain is then -(It/I) plus the share of If that does
  not follow vreg, plus what channel-length modulation adds; at tt and vctrl = 0.30 V,
  It/I is about 0.25, so the gain is about -0.25 %/%, within the 0.5 %/% of the row.
* It, the tuned share, comes from a degenerated transconductor with its gate on vctrl and
  its source resistor Rt to vss; its drain current is mirrored into both edges. Rt is chosen
  so that gm·Rt is 3 or more over 0.20 to 0.45 V, so that dIt/dvctrl varies by 1.3:1 or less
  there. At 0.15 V the transconductor may leave strong inversion; the 2:1 rule over 0.15 to
  0.45 V bounds that end.
* Kvco/f = (dIt/dvctrl)/I in a fully starved ring. With It/I = 0.25 at 0.30 V and It nearly
  linear, Kvco/f is about 0.9 per volt at 0.15 V and 0.7 per volt at 0.45 V, about 1.3:1.

Every head and foot is a single device (no stack) sized so that its Vds stays above its
Vdsat through each edge, with the mirror's diode devices of the same kind. The bias lines
carry a small capacitor each to vss (head line to vreg), at most 2 pF together, so the
transconductor's pole is above 300 MHz, twenty times the loop's widest bandwidth. The
transconductor, Rf and the mirror diodes draw at most 1/8 of the ring's current.

7.2 Band plan
-------------

At 0.30 V the ring at ss_hot runs near 0.85 of its tt frequency and near 1.18 of it at ff,
so code 0 reaches about 3.8 GHz at tt (3.1875 GHz at the slowest corner, the end-band rule)
and code 15 about 1.19 GHz (1.406 GHz at the fastest). That is 3.2:1 in 15 steps, 8.1 % a
step of equal ratio. With the overhead of about two inverter delays, the stage counts at
code 0 to 15 are about 13, 14, 15, 16, 17, 19, 20, 22, 24, 26, 28, 30, 32, 35, 38 and 41
inverter delays, taps rounded to whole inverters and checked by the ring bench. Each band
reaches about 12 % on both sides of its preset frequency (Kvco/f near 0.8 per volt over
0.15 V), so neighbours overlap by about 16 % of the preset frequency.

Reach rule of section 4 of the plan, at the worst code: half a step (4.1 %) plus 1/W
(3.1 %) plus the drift at fixed L. The drift has a supply part, the ring's supply gain
(0.5 %/% at most) times vreg's move over the supply range (3 mV of 0.55 V, 0.55 %), under
0.3 %, and a temperature part, which the fully starved ring with a temperature-flat
current (ideal resistors from vreg and vctrl) keeps to the capacitance's and the swing's
drift, 3 % or less over -40 to 105 °C. The need is then 10.5 % or less against 12 %.

7.3 Ring current
----------------

The ring draws 1.0 to 1.4 mA from vreg in the 3 GHz band at tt, as today, so that its share
of the jitter stays within 1.2 ps (the model's 50-kick impulse sensitivity). The control
current's own noise is mirrored into every stage and counts in the ring's share. The
heaviest band at ff_cold and vctrl = 0.45 V draws at most 2.5 mA.

7.4 Reference
-------------

vref is lowered to 0.40 V and vreg = k·vref with k = 1.375 set by a resistive divider in the
regulator's feedback. The reference keeps its form (core current through Rref into a diode
device, then the RC filter), and the 0.15 V freed by the lower vref goes to the core's and
the reference branch's current sources: each becomes a two-device stack or gets a cascode,
so that the Rref current moves by 0.4 % or less over 0.665 to 0.735 V. vref then moves by
1.5 mV or less, and vreg by 3 mV or less with the regulator's offset, at each corner's
process and temperature (the row vreg_supply_mv). vpre stays 0.30 V (0.75·vref from the
divider) and iunit_cp stays vref/Ru with Ru rescaled to 20 kOhm, so Icp·R holds.

7.5 Regulator and power-good
----------------------------

The pass device is lvt (slvt leaks too much with its gate at vdd), sized for 2.5 mA at
0.665 V with 60 mV across it at ss_hot. The error amplifier's output swings to vdd, and with
ldo_en low a switch ties the pass gate to vdd and a second switch ties vreg to vss, so vreg
falls below 20 mV at every corner; the second switch carries no current while the regulator
runs. The 1.1 kOhm bleed goes; the feedback divider (about 5 uA) and the power-good divider
(2.8 uA) are the only minimum load. The output capacitance stays 300 pF (40 pF on vreg, 260
pF behind the zero resistor), within the 500 pF row. The loop is stable from the lightest
running load (ring stopped: dividers and the dividers' leakage, 10 uA or less) to the
heaviest (2.5 mA), with 45 degrees of phase margin or more at both, and rejects 32 dB or
more at 50 MHz with the rebuilt ring as its load. The power-good comparator compares the
divider's tap with vref, so its thresholds stay in per cent of vreg's target.

7.6 Changes after the review
----------------------------

The review of this section (design review, section 9) showed nine faults. Its fixes change
sections 7.1 to 7.5 as follows, and win where the two differ.

* Band grain. A loop always holds an odd number of inversions, so whole inverters give steps
  of two inverter delays, 15 % at the fast end. A code between two taps of the same polarity
  enables both tap drivers onto the return node, and the interpolated edge gives a grain of
  about one inverter delay. The stage list is fixed only after the ring bench has measured
  the return node's own delay.
* Control current. Both shares are forced by amplifiers across ideal resistors, so they do
  not follow any VGS and stay flat over temperature. If is a fixed fraction of vreg, taken
  through a low-pass near 1 MHz into the amplifier's input, so If follows vreg's static
  moves but not its noise. It is vctrl, level-shifted and held across Rt by an amplifier on
  vdd, with the level shift cancelled by a matched replica, so vctrl drives gates only.
  Heads and feet are two-gate stacks. The supply gain is worked with the output conductance
  included and measured for both step signs at tt, ss_hot and ff_cold before the band plan
  is fixed, and Kvco/f is held to 0.8 per volt within 20 % at every corner.
* Control-path noise. The bias lines are common to every stage, so their noise modulates the
  ring's frequency. The control path is budgeted by .noise before the ring is sized, at no
  more than 0.6 ps of the ring's 1.2 ps.
* Regulator. The pass device's flavour and size are chosen for 32 dB at 50 MHz at ss_hot on
  a deck with the real amplifier, within the 500 pF row. The pass gate follows vdd by design,
  and the amplifier keeps loop gain at 50 MHz. A discharge switch on vreg takes the pass
  device's leakage with ldo_en low. The zero resistor is 30 Ohm or less. Phase margin is
  shown at ff_cold with 2.5 mA, at ss_hot, and at the lightest load. The ring's control
  branch is gated off by ring_en, so the lightest load is the dividers.
* vreg over supply. k multiplies vref's move, the amplifier's offset and its noise by 1.375.
  The regulator's DC loop gain is shown on a deck to keep its own share within what vref's
  1.5 mV leaves of 3 mV, and vref's noise times k is counted in the regulator's jitter share.
* Return node and bias lines. The return node's load and the bias lines' poles are sized by
  current on the ring bench, each pole at 300 MHz or more, twenty times the widest loop
  bandwidth.
