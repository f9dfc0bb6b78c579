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
