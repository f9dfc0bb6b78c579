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
