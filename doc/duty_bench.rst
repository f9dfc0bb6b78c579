==========================================================================================
Duty bench
==========================================================================================

The output clock's duty cycle is set by the output divider and buffer alone. Both edges of
ck_out start at rising edges of the ring's clock: the set path (set nand3, inverter, level
shifter) sets the latch on one rising edge, and the reset path, built of the same gates,
resets it on the next. The duty cycle therefore departs from 50 % by the skew between the two
paths, divided by twice the output period, and device mismatch between the two paths is what
the bench measures.

1. Method
=========

The bench runs the output divider at M = 2 with a 3.0 GHz input, so the output runs at
1.5 GHz into 20 fF (scaled by the corner's c_scale). The table gives its conditions.

.. list-table::
   :header-rows: 1

   * - item
     - setting
   * - circuit
     - the built output divider, flattened, one copy for each seed and one nominal copy
   * - mismatch
     - a threshold offset on every device instance, drawn from the seed and the instance's
       own name, with a sigma of 15 mV·sqrt(2/nfin) (ringclock/mismatch.py)
   * - seeds
     - 1 to 30 at every corner, in three decks run side by side
   * - input clock
     - an ideal 20 ps edge through 200 ohm into a 4-fin inverter on its own supply, one
       driver a copy, as the dividers bench drives its divider
   * - supplies
     - vdd at the corner's supply, vreg held at 0.55 V by a source
   * - simulator
     - trap, 4 ps maximum step, start from zero (uic), as the TSPC flops' floating nodes
       need
   * - timing
     - out_en rises at 0.5 ns, and the duty is timed over the two whole output periods
       that follow half an output period

Each copy must divide by exactly two in both periods, or the bench fails. The log gives
each seed's duty, and the rise and fall delays of every stage of the two paths for the
nominal copy and for the seeds of lowest and highest duty.

2. Time step
============

The step is the largest at which halving it moves duty_min_pct and duty_max_pct by less
than a tenth of their margins to 48.5 and 51.5 %. The study runs the whole bench (nominal
copy and 30 seeds) at 8, 4, 2 and 1 ps at tt and ss_hot (make step-duty,
doc/results/step-duty-CORNER.txt). The table gives the lowest duty, which holds the least
margin, at each step.

.. list-table::
   :header-rows: 1

   * - step
     - tt
     - ss_hot
     - ngspice CPU at ss_hot
   * - 8 ps
     - 49.7031 %
     - 49.0680 %
     - 41 s
   * - 4 ps
     - 49.4893 %
     - 49.0101 %
     - 63 s
   * - 2 ps
     - 49.4621 %
     - 48.9973 %
     - 120 s
   * - 1 ps
     - 49.4546 %
     - 48.9930 %
     - 207 s

At ss_hot, halving 4 ps moves the lowest duty by 0.013 points against a tenth of its
margin of 0.050 points, and halving 8 ps moves it by 0.058 points against 0.051. At tt, halving 8 ps
moves it by 0.21 points against 0.099. The bench therefore runs at 4 ps. Seed 28 gives
the lowest duty and seed 19 the highest at every step.

3. Results
==========

Standalone runs at the 4 ps step (python3 benches/duty.py --corner CORNER, schematic) at
the three CI corners gave these figures.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal
     - lowest
     - highest
     - sigma over the seeds
     - ngspice CPU
   * - tt
     - 50.09 %
     - 49.49 %
     - 50.47 %
     - 0.21 %
     - 61 s
   * - ss_hot
     - 49.75 %
     - 49.01 %
     - 50.29 %
     - 0.27 %
     - 63 s
   * - ff_cold
     - 50.18 %
     - 49.71 %
     - 50.49 %
     - 0.17 %
     - 61 s

The last clean-clone CI run at five corners, made at the former 2 ps step, gave the figures
below, the same to the last digit as standalone runs at that step. Seed 28 gives the lowest
duty and seed 19 the highest at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal
     - lowest
     - highest
     - sigma over the seeds
     - ngspice CPU
   * - tt
     - 50.06 %
     - 49.46 %
     - 50.45 %
     - 0.21 %
     - 136 s
   * - ss_cold
     - 50.04 %
     - 49.22 %
     - 50.56 %
     - 0.28 %
     - 146 s
   * - ss_hot
     - 49.74 %
     - 49.00 %
     - 50.27 %
     - 0.27 %
     - 133 s
   * - ff_cold
     - 50.16 %
     - 49.68 %
     - 50.46 %
     - 0.17 %
     - 127 s
   * - ff_hot
     - 50.12 %
     - 49.67 %
     - 50.41 %
     - 0.17 %
     - 131 s

The least margin to the 48.5 to 51.5 % rows is 0.51 points at ss_hot at the 4 ps step
(0.50 at 2 ps), where the nominal copy already sits 0.25 points low. The level shifters' cross-coupled pull-ups are single-fin devices,
and they have not yet been sized for matching. The regulator's ripple and the supply's are
left out here and belong to the supply bench.
