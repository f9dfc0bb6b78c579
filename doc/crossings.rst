==========================================================================================
Crossings of the ranges
==========================================================================================

The five corners of the sign-off run hold process, supply, temperature and passives
together. Each block's shortest bench was also run once, outside CI, where those ranges
cross. The slow and cold crossing is the ss_cold corner of every CI run. The other three
are defined in ringclock/crossings.toml and run by ``make crossings``. All figures are from
the schematic.

1. Crossing corners
===================

The table gives the three crossing corners.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - passives
   * - ff_hot_low
     - ff
     - 0.665 V
     - 105 °C
     - 0.8
   * - ss_hot_rc_low
     - ss
     - 0.665 V
     - 105 °C
     - 0.8
   * - ff_cold_rc_high
     - ff
     - 0.735 V
     - -40 °C
     - 1.2

2. Results
==========

Each bench's printout is kept in doc/results/crossing-BENCH-CORNER.txt. The runs used the
recipe of ``make crossings``. Its last seven runs were started by hand with the same
command, five at a time, to use the idle cores. The table compares each figure with its
row or with the plan's rule.

.. list-table::
   :header-rows: 1

   * - bench
     - figure and limit
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - ring
     - ring_fmin at most 1.5 GHz
     - 1.131 GHz
     - 0.878 GHz
     - 1.065 GHz
   * - ring
     - ring_fmax at least 3.0 GHz
     - 4.943 GHz
     - 3.774 GHz
     - 4.741 GHz
   * - ring
     - band_overlap at least 5 %
     - 10.36 %
     - 9.19 %
     - 13.60 %
   * - regulator
     - headroom at least 60 mV
     - 115.6 mV
     - 90.6 mV
     - 196.4 mV
   * - regulator
     - rejection at 50 MHz at least 32 dB
     - 36.0 dB
     - **30.7 dB, missed**
     - 43.0 dB
   * - regulator
     - phase margin, ring running and stopped
     - 89.2°, 100.8°
     - 95.2°, 100.6°
     - 54.9°, 89.9°
   * - startup
     - vreg settling at most 20 µs
     - 17.63 µs
     - 17.63 µs
     - 17.83 µs
   * - startup
     - C1 preset at most 0.25 µs
     - 0.117 µs
     - 0.195 µs
     - 0.077 µs
   * - pump
     - pump current within 10 % over 0.15 to 0.45 V
     - 6.6 %
     - **13.3 %, missed**
     - **no figure**
   * - pump
     - up and down currents at 0.30 V, N = 12
     - 0.51 % apart
     - 0.33 % apart
     - **no figure**
   * - dividers
     - counts of N = 6 to 12 and M = 2 to 16, duty at 3.0 GHz
     - exact, 50.15 %
     - exact, 50.06 %
     - exact, 50.09 %

3. Misses
=========

At ss_hot_rc_low the regulator rejects 30.7 dB of 50 MHz ripple. Its 300 pF output
capacitor is 20 % low there, while the slow pass device gives the least headroom. The pump's
up current falls by 13.3 % from 0.15 to 0.45 V, because the low resistors of the bias block
raise the unit current and the up sources lose headroom towards vdd at 0.665 V. The replica
loop still holds the down legs to the up legs within 0.33 % at 0.30 V.

At ff_cold_rc_high the pump bench stopped. Its detector and pump deck found no operating
point (timestep too small at the initial point), so no pump figure is printed there. The
same deck with the pump of the first two attempts, which has no replica loop, converges. In
a scratch trial the deck also converges with 3-fin amplifier tails, or with a 40-fin input
pair, in place of the design's 7 and 6 fins. Neither change was carried into the design,
because both move the replica's accuracy and the loop's static phase error. The fix belongs
with the pump's repair in the third release.

The three misses stay listed in signoff/pending under crossings.

4. Every CI bench at the crossings
==================================

``make corners`` ran every CI bench (ring, model, duty, startup and loop) at the three
crossings and at ss_cold and ff_hot, on commit 1cabd8e, each printout in
doc/results/corner-BENCH-CORNER.txt. Every figure holds its row at ff_hot_low and
ss_hot_rc_low, where the loop locks with a settled error of 1.68 and 7.30 ps and
step_error_pct of 1.49 and 2.74 %. At ff_cold_rc_high the ring, model, duty and startup
benches hold their rows. The loop bench's band choice, fit and transistor run completed
there (band 2, twelve ck cycles in every fb period, corrections of the right sign, power
1.787 mW, spur -76.8 dBc), but its settling deck found no operating point, the same miss as
the pump bench's detector and pump deck above, so the bench exits non-zero and gives no lock
verdict or step_error_pct at that crossing. The miss stays listed under crossings.
