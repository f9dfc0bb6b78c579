Loop dynamics miss in bands held by the BAND override
=====================================================

The BAND register lets the user skip band search and hold any band, and the loop then
locks wherever that band reaches N·fref within the control range of 0.15 to 0.45 V. The
model bench judges bandwidth and phase margin on every such band, on the local slope at its
lock point. Its run at ff_cold (`signoff sim signoff/ringclock.toml model --corner ff_cold`
on the tree of commit 10a0b21, model on schematic ring decks) measured 15 bands and judged
29 cases. The lowest bandwidth and the lowest phase margin both fall in N = 6, band 10,
locked at 0.1664 V with a local Kvco/f of 0.294 per volt: 2.49 MHz against 3 MHz and 34.7°
against 50°. N = 6, band 15, at 0.4352 V (0.479 per volt) gives 42.1°. The bands that
search keeps give 8.25 to 14.53 MHz and 62.7° or more in the same run. The figures of the
three CI corners are in the CI record (doc/results/ci-run.txt).

1. Cause
--------

The ring's tuning curve is S-shaped. On band 8 at tt (scratch deck of the model bench's
ring circuit, bias and regulator in transistors, 15 plateaus 25 mV apart, 2 ps step) the
local Kvco/f is 0.31 per volt at 0.15 V, rises to 1.35 per volt at 0.275 V and falls to
0.39 per volt at 0.45 V. Over the whole range the band moves by 30 %, so a flat curve would
give 0.88 per volt everywhere. The bottom is the tuned stack in weak inversion, where the
fixed floor carries the fall. The top is the unstarved rise and the inverter switches, which
set most of the period once the tuned stack is strong. The bands that search keeps lock
between about 0.21 and 0.40 V, near the peak. A band held by the override may lock at either
end of the range, where the gain is a quarter of the peak.

The loop's bandwidth goes as Iu·R·(Kvco/f)·N. With N over 2:1, the rows' window of 3 to
20 MHz leaves about 2.8:1 for the spread of Kvco/f over every lock point and corner, once
the filter's zero is placed for the phase margin (a model sweep of R, Iu and C2 with the
spread held at 2, 2.5, 3, 3.5 and 4 to 1 at the three passive scales). The present ring
spreads 5.7:1 at ff_cold alone (0.294 to 1.66 per volt).

2. Attempts
-----------

Every attempt below was run on the schematic, outside the repository, with the decks and
scripts not kept.

The first attempt resized the element on band 8 at tt, with the deck above. Each change
moves the S along vctrl or scales it, but none widens it.

.. list-table::
   :header-rows: 1

   * - Element
     - Kvco/f at 0.15 V
     - Peak Kvco/f
     - Kvco/f at 0.45 V
     - Greatest to least
   * - as built
     - 0.307
     - 1.353
     - 0.385
     - 4.41
   * - fixed floor halved (24 fins)
     - 0.549
     - 2.215
     - 0.519
     - 4.27
   * - tuned stack halved (48 fins)
     - 0.207
     - 0.985
     - 0.366
     - 4.76
   * - inverter switches slvt
     - 0.305
     - 1.414
     - 0.411
     - 4.64
   * - floor halved, switches slvt
     - 0.562
     - 2.345
     - 0.562
     - 4.17
   * - floor and tuned stack halved
     - 0.335
     - 1.609
     - 0.577
     - 4.80

The second attempt made the tuned share linear in vctrl. An ideal transconductor of the
scratch deck drove an 8-fin replica of the tuned stack, and the replica's gate drove every
tuned stack of the ring. With a current of 44 uA/V·(vctrl + 0.30 V) Kvco/f ran 0.211,
0.524 and 0.192 per volt at 0.15, 0.25 and 0.45 V (2.7:1), and with 66 uA/V·(vctrl +
0.10 V) 0.291, 0.588 and 0.239 per volt (2.5:1). Band 8 then moves by only 12 to 14 % over
the range, against 30 % as built, and the plan's reach rule asks for 12 % on each side
of the preset. The hump stays, because in
an element whose rise is not starved the share of the period that the foot sets falls as
its current grows.

The third attempt kept the ring and moved the loop. On the 29 cases of the ff_cold run a
grid over R1 (0.6 to 2.5 times), Iu (0.3 to 2.4 times), C2 (0.5 to 1.5 times) and C1 (1 to
3 times) of the model found no set that holds all three rows. The best with the built C1
keeps 2.76 to 20.96 MHz and 44.7° (R1 1.25 times, Iu 1.1 times, C2 half), 0.89 of the
nearest limit, and twice C1, which the capacitance row cannot hold, reaches only 0.90.

3. Fix
------

Not yet made. Each attempt shows that the spread must be taken out in the ring itself: every
gate of the loop starved on both edges from one control current, and that current linear in
vctrl with a fixed share, as the changes to the plan (section 7) prescribe for the rebuilt
ring. The rebuilt element of that plan, with amplifier-forced shares, spread 1.28 to 1.34:1
on a short ring at the three CI corners (ring rebuild note), inside the 2.8:1 found above,
but its speed and its control path's noise are not yet fit for the band plan. The rows
bandwidth_low and phase_margin stay in signoff/pending until the rebuilt ring carries them.
