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
