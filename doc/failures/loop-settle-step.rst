Settling run stalls above a 5 ps step
=====================================

The settling run was tried at larger maximum steps so that its step would follow the
reference and the detector's pulses rather than a fixed cap. Every try below stopped with
"Timestep too small" on node vdd, at the smallest step ngspice allows. The decks were cut
from the bench's own settling deck at tt (band 2) and ff_cold (band 3), run to 2 to 12 ns,
and their logs are kept in runs/loop/tt/trial and runs/loop/ff_cold/trial.

.. list-table::
   :header-rows: 1

   * - corner
     - maximum step
     - change to the deck
     - stopped at
   * - tt
     - 20 ps
     - none, with rshunt = 10 GOhm, with Gear, with gmin = 1e-10, with itl4 = 30 or 100,
       with xmu = 0.3, with pivrel = 0.1, with the Sparse solver in place of KLU, with fb
       driven as a Norton source, or with the tanh argument clamped to ±15
     - 0.544 ns, the detector's first reset
   * - tt
     - 20 ps
     - phase held through 1 mS until the ring starts and left free after it
     - 4.684 ns, the first fb edge
   * - tt
     - 20 ps
     - the same hold, and either a 1 Ohm, 1 nF supply, 10 fF on fb or an fb edge of half
       the sharpness
     - 4.684 ns
   * - ff_cold
     - 10 ps
     - the same hold
     - 4.705 ns, the first fb edge (4.7725 ns with Gear)
   * - ff_cold
     - 8 ps, 7 ps
     - the same hold
     - 4.788 ns, 0.5105 ns

With the fixed 1 GOhm hold, the stall at the first reset went away when fb was a constant,
a linear function of the phase node, or a fixed tanh value, and stayed when fb's level was
a constant instead of v(vdd). A 1 MOhm hold also cleared it at tt, but that hold pulls the
free-running phase by about 1000 ppm and is not used. At 10 ps with the fixed hold the tt deck ran through its first 20 ns.
At 6 ps with the switched hold it passed 7 ns at ff_cold, which saves too little to be worth
a new setting.

The settling run therefore stays below 5 ps. Halving 5 ps moved the settled error at ss_hot
by 0.81 ps against the 0.21 ps that its margin allows, and halving 2.5 ps moved it by
0.03 ps (doc/loop_bench.rst, section 6), so the settling run runs at 2.5 ps with its fixed
1 GOhm hold. It costs 580 to 1370 s of CPU a corner.

Third attempt: a table oscillator, and the regulator left out
-------------------------------------------------------------

The plan's lever for the settling run is a behavioural block whose fb edges follow the
integral of f(vctrl), so that the step follows the reference and the detector rather than a
fixed cap. The B-source above does that through a phase node and a tanh edge. The third
attempt put the ngspice XSPICE ``square`` oscillator in its place: its frequency is read from
a table of the band's fitted f(vctrl)/12 at 1 mV spacing, it integrates phase at every time
point, and it sets a breakpoint at each of its own edges, whose ramps are straight lines. A
test deck with a control ramp of 100 MHz in 100 ns put its tenth and 25th edges 1.8 and
3.6 ps from the integral of the table (50 ps steps), where the XSPICE ``d_osc`` oscillator, which holds its
frequency between its own edges, was 61 and 112 ps off and was not used.

The settling deck of band 2 at tt, with the oscillator started by a gate source so that its
first rise falls where the B-source's did, stopped with "Timestep too small" at the first fb
edge (4.70 ns) at every setting below. The logs are kept in runs/loop/tt/trial-table.

.. list-table::
   :header-rows: 1

   * - maximum step
     - change to the deck
     - stopped at
   * - 50 ps, 20 ps
     - none
     - 4.70 ns, the first fb edge
   * - 20 ps
     - Gear; trtol = 1 with reltol = 1e-4
     - 4.70 ns
   * - 20 ps
     - fb edges of 100 ps in place of 20 ps
     - 4.74 ns, halfway up the first fb edge
   * - 10 ps
     - none
     - 4.78 ns

At 5 ps the same deck ran its 200 ns in 114 s of CPU, against about 108 s for 200 ns of the
B-source deck at 5 ps (479 s for 885 ns), so the table oscillator saves nothing at the steps
that converge. The stall follows the detector and pump as fb crosses their threshold, not
the shape of fb's source.

The regulator in the settling deck feeds only the current source that stands for the ring's
load, so it was also replaced by a source at its operating point. 50 ns at 2.5 ps took 55.3 s
of CPU with the regulator and 55.3 s without it: the detector, pump and bias set the cost of
a time step, and the regulator stays in the deck as the plan names it.

With this third attempt the loop bench stays above its allowance, and the settling run at
2.5 ps; the CPU stays listed as pending (ci-cpu-budget, loop-bench-time) with its best figure
from the CI record.

Fourth attempt: a step that follows the detector's events
---------------------------------------------------------

The remaining lever of the design review (RV35) is a step that is fine only where the
detector acts. ``make settle-events`` (benches/settle_events.py) takes the settling deck
that the loop bench leaves in its run folder, opens its maximum step to 20 ps and adds a
PWL source on a node of its own, loaded by 1 kOhm, whose corners fall every 3 ps from 20 ps
before to 220 ps after each reference edge and each fb rise. Every corner is a breakpoint.
The run pauses every 1 ns, predicts the fb rises of the next 1.3 ns from the slope of the
ring model's phase node, and sets the windows again. The same script then runs the bench's
own deck at 2.5 ps over the same span. In the design review, windows of 3 ps and 20 ps ran
at 0.51 s of CPU a ns against 0.99 s, and every variant stalled between 2.1 and 17 ns.

The table gives both runs of the script at tt, band 2. The first took the deck of commit
1b3e935, whose start phase the node shunt had halved (doc/failures/settle-start-phase.rst),
and the second the deck of commit 965cdea. Both CPU figures include an operating point of
about 6 s, which is most of the cost over a few nanoseconds.

.. list-table::
   :header-rows: 1

   * - deck
     - stopped at
     - last pause
     - median step in the windows, outside them
     - CPU, events
     - CPU, bench's deck over the same span
   * - 1b3e935, half the start phase
     - 3.730 ns on node vdd, the first fb rise, which fell before the window set for it
     - 3.0 ns
     - 0.48 ps, 20 ps
     - 8.0 s (2.65 s a ns)
     - 8.3 s (2.78 s a ns)
   * - 965cdea
     - 4.684 ns on node vdd, the first fb edge, inside the window from 4.490 to 4.913 ns
     - 4.0 ns
     - 0.48 ps, 20 ps
     - 8.2 s (2.04 s a ns)
     - 9.7 s (2.43 s a ns)

The second run stalled where the 20 ps tries with the phase held stalled in the first table, although
every step around the edge was below 3 ps. The stall therefore does not come from a large
step across the edge alone, and the steps before it matter as well. ngspice also cuts the
step after each breakpoint to a fraction of the distance to the next one, so breakpoints
3 ps apart gave steps near 0.5 ps, six times finer than the window asked for. No run got
past the first fb edge, so there is no halving record, and the event-following step is not
used in the bench. The printouts are kept in doc/results/settle-events-tt.txt and
doc/results/settle-events-tt-halfphase.txt. The settling run stays at 2.5 ps, and the CPU
stays listed as pending (ci-cpu-budget, loop-bench-time).
