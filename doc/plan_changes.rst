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
and about 1.18 of it at the fast corners, so the fastest band must reach at least 3.8 GHz at
tt (3.19 GHz at ss) and the slowest at most 1.19 GHz at tt (1.41 GHz at ff). The 16 codes of
L keep four bits and cover about 4.2 to 1.15 GHz at tt in steps of about equal ratio, 6 to
10 % of f each. One chain of 13 elements is tapped by two-input starved select gates as
before, and double-strength half-step branches after the first four elements give the
half-element steps at the short end. The first cut maps the codes to 1, 1.5, 2, 2.5, 3, 3.5,
4, 4.5, 5, 6, 7, 8, 9, 10, 11 and 13 elements, and the mapping is moved after the first tt
table to hold every step within 6 to 10 %. The chain is cut after the last tap of the chosen
group by gated elements, so elements outside the loop are static.

Each element is two lvt inverters (48 p fins and 72 n fins) over one starved slvt foot made
of a fixed floor and a tuned device, each a two-gate stack against flicker. Only the fall is
starved. The ring draws about 0.8 mA from vreg at 3 GHz at tt, and at most about 1.4 mA in the
fastest band at ff_cold, inside the ring's 1.5 mW share of the power budget.

The reach budget of section 4 is about 11 % on each side: half the largest step (5 %), 1/W
(3.1 %) and the drift at fixed L, which is 0.3 to 0.5 % over temperature at a fixed vreg plus
the drift of vref over temperature. Kvco/f over the reach of a band is about 0.8 to 1.8 per
volt over the corners, within the 2.5:1 that the bandwidth window leaves to the gain once the
ratio has taken 2:1. Iu·R is scaled once to centre the window.

6. Regulator within the capacitance budget
==========================================

All on-chip capacitance of the IP stays at or below 500 pF, so the regulator gets 300 pF in
place of its 12 nF. It stays a PMOS pass device (1600 slvt fins) with a one-stage
five-transistor error amplifier, and its loop is made fast. At 300 pF the pass device alone
gives only 16 to 22 dB at ss_hot, because it runs near triode at 100 to 110 mV of drop, so
the rest of the 32 dB at 50 MHz must come from loop gain. 40 pF sit directly on vreg for the
ring's cycle current and 260 pF sit behind 5 ohm, whose zero near 120 MHz lets the loop cross
at 150 to 800 MHz with the gate pole above it. The amplifier uses single gates (rvt input pair
of 48 fins, lvt mirror of 72 fins) on a 120 uA tail. The 1.1 kohm bleed stays until the third
release. No RC is placed on the ring's supply, because a pole at 50 MHz within the budget
needs 50 ohm or more, which would cost 50 to 100 mV of the 110 mV drop at ss.

The capacitance is then 300 pF in the regulator, 24 pF in the bias, 4 pF in the pump and
152.5 pF in the filter, 480.5 pF in all. The regulator is measured with the ring as its load
for headroom (at least 60 mV at 0.665 V), rejection at 50 MHz (at least 32 dB) and phase
margin with the ring running and stopped, at every corner.
