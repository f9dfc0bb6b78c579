==========================================================================================
Design review
==========================================================================================

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases by hand and reported the faults they could show. The plan was
fixed, and each finding is kept here with the run or test that covers it. A finding whose test
belongs to a part not built yet is marked as covered only in the second release, and its part
stands in signoff/pending until then.

1. First review of the plan
===========================

The first review found eleven faults. The table gives each failing case, its severity, the fix
taken into the plan, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At ss_hot a constant-gm vref would rise from 0.55 V to about 0.70 V, the regulator
       would drop out and the supply rejection fall to a few dB.
     - blocks supply_jitter, costs ring_fmax
     - vref is the bias current through Rref in series with a diode-connected device whose
       falling VGS cancels the rise, held within 0.505 to 0.595 V.
     - ring bench prints vref_v, vreg_v and headroom_mv at every corner. vref is 0.548 to
       0.560 V at the corners (doc/results/regulator-CORNER.txt). No kept script has run the
       crossings yet (pending crossings). The supply bench comes in the third release.
   * - DR2
     - With a constant-gm pump current the loop leaves its bandwidth window at ff_cold with
       N = 6 and at hot corners with N = 12.
     - blocks phase_margin, bandwidth_high
     - Iu = vref/Ru so that Icp·R holds, and R = 1.0 kOhm, C1 = 150 pF, C2 = 2.5 pF.
     - the regulator and pump benches print iunit_ua at every corner (doc/results): 16.8 uA
       at ss_cold to 26.3 uA at ff_hot, following 1/r_scale. The model's sweep comes in the
       second release.
   * - DR3
     - At 20 dB of regulator rejection the ring alone adds 5.8 ps pp for 10 mV pp of 50 MHz
       ripple.
     - blocks supply_jitter
     - at least 32 dB of rejection at 50 MHz at every corner.
     - ring bench prints psrr_50mhz_db at every corner, from the regulator bench with a
       5 mA resistor load standing for the ring: 40.3 dB at ss_hot to 46.2 dB at ff_hot
       (doc/results/regulator-CORNER.txt). The supply bench comes in the second release.
   * - DR4
     - The whole-transistor loop at N = 12 would take 20 to 80 minutes a corner.
     - blocks reference_spur and power as planned
     - two runs at every corner, a settling run with a behavioural ring and dividers and
       ten reference cycles on transistors started in lock.
     - loop bench, with the CPU time of 20 ns of the whole deck in its log. The spur
       measurement is tested on a clock with a known -40 dBc sideband.
   * - DR5
     - At ss_cold the path after the divide-by-2 stage skews the duty cycle by up to 10 ps.
     - blocks duty at cold corners
     - both phases pass through two identical shifters into a set-reset latch, with 4 ps
       for the whole path.
     - dividers bench prints duty and each stage's delays (doc/results/dividers-CORNER.txt).
       Without mismatch the duty is 49.7 to 50.2 % over the corners. The 30-seed duty bench
       comes in the second release.
   * - DR6
     - Lengthening the ring while it runs can leave three edges running at three times the
       band's frequency.
     - blocks lock_time
     - ring_en is held low for one reference cycle at every change of L.
     - ring restart run (make ring-restart, doc/results/ring-restart-tt.txt, schematic, tt).
       Lengthening from 8 to 15 and from 12 to 15 elements at eight phases gave 4 or 5 rising
       edges in 4 ns against 4.2 for one edge, with and without the pulse. No multi-edge
       mode appeared in this ring, so the run can't show the pulse clearing one, and a mode
       that dies within the first 1 ns is not counted. The logic's assertion comes in the
       second release.
   * - DR7
     - At ss_cold with N = 12 the shortest ring at the preset gives 2.79 GHz, so no band
       brackets 3.0 GHz.
     - blocks lock_time or the cal_fail case
     - at the preset the end bands pass 3.0 GHz·(1 + 2/W) and 1.5 GHz·(1 − 2/W).
     - ring bench prints the end bands' preset frequencies and margins at every corner.
       The model and logic cases come in the second release.
   * - DR8
     - Bisection can keep a band whose preset is 14 % from the target, outside the pump's
       range.
     - blocks lock_every_corner
     - after bisection the neighbouring band is counted and the nearer count kept.
     - ring bench prints each band's reach. The logic cases come in the second release.
   * - DR9
     - fb-clocked flops see no edge during reset and start unknown.
     - blocks logic_reset
     - every fb-clocked flop is reset asynchronously.
     - second release (logic and its reset test).
   * - DR10
     - In lock the window count is ambiguous by one.
     - blocks holding lock
     - windows open and close on the falling edge of ref.
     - second release (logic bench).
   * - DR11
     - Ports were missing from the block table (ibias_ldo, fbdiv's vdd, lpf's vpre).
     - minor
     - the ports were added.
     - the top netlist instantiates every block by these ports, and every bench that uses
       it would stop on a mismatch.

2. Second review of the plan
============================

A second reading of the plan against the specification gave four cases. Each was entered as a
change to the plan and simulated where a block existed. The table gives the case, its
severity, the fix, and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - From cold, an unbuffered vpre divider behind the 100 kHz vref filter charges C1 with a
       time constant of 1.65 µs, so vctrl is still near 0.15 V after band search and a wrong
       band is kept.
     - blocks lock_time
     - vpre is buffered in the bias block, and the sequencer holds preset from reset through
       the regulator wait.
     - startup bench prints vpre_charge_us and preset_c1_us at every corner (row
       preset_charge holds preset_c1_us). The sequencer comes in the second release
       (pending seq-preset-hold).
   * - R2
     - A band chosen by a tie of counts can be 10.1 % from the target, leaving 1.7 % of
       reach for the drift from -40 to 105 °C at fixed L.
     - blocks holding lock
     - the reach budget includes half a band step, the count error and the drift at fixed
       L (see R5 and R6).
     - ring bench prints each band's reach. The model case that moves temperature at fixed
       L comes in the second release (pending model-band-drift).
   * - R3
     - No bench starts the bias and regulator from off, so a slow or failed start passes
       every row, and the counted regulator wait is tied to nothing.
     - blocks lock_time
     - a startup bench ramps the supply from 0 V at every corner with the corner's passives,
       and the wait is set from its slowest vreg settling.
     - startup bench, rows regulator_settle and preset_charge. The wait itself comes with
       the logic (pending seq-regulator-wait).
   * - R4
     - The ring enabled on a rising vreg can start with three edges, and the first trial
       needs no change of L, so it has no ring_en pulse and reads three times too high.
     - blocks lock_time
     - ring_en stays low until the regulator is ready and L and preset are set, and is
       pulsed low before every trial.
     - the ring restart run found no multi-edge mode after a change of L at tt (see DR6).
       A start on a rising vreg is not simulated yet. The sequencer comes in the second
       release (pending seq-ring-enable).

3. Review of the changed plan
=============================

The changes above were reviewed by one reviewer who read only the specification, the plan and
the changes, and worked cases by hand. The table gives each fault shown, its severity, the fix
or the reason for none, and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5
     - A target midway between bands 14 % apart is 7 % plus a count error of 1/W to 2/W from
       the chosen preset, which leaves 1.9 % or less of the 12 % reach for the drift over
       temperature and supply.
     - blocks lock_time
     - the reach budget is written in vctrl volts with 1/W, and the band step must fall
       until the budget closes (finer steps or a higher Kvco with Iu cut in proportion).
     - open. The ring bench prints each band's reach and the band steps at every corner.
       The budget check comes with the model (pending band-reach-budget).
   * - R6
     - At the lowest Kvco the loop tolerates (0.64·f per volt) a band reaches 9.6 %, below
       the 10.1 % the search needs with no drift.
     - blocks lock_time
     - reach gets its own lower bound on Kvco.
     - open. The ring bench prints kvco_norm_min at every corner (pending band-reach-budget).
   * - R7
     - vpre follows vref across its 0.505 to 0.595 V window and carries the buffer's offset,
       so the preset can sit 0.325 V plus 32 mV high, and the short side of the reach falls
       to 7.4 %.
     - blocks lock_time
     - reach is measured from the vpre that the bias block produces, across mismatch seeds.
     - open (pending band-reach-budget). The bias block prints vpre_v at every corner.
   * - R8
     - "Regulator ready" was not defined. If it means vreg within 1 %, the counted wait of
       twice the slowest settling adds up to 16 µs before lock.
     - blocks lock_time under that reading
     - regulator ready is the end of the counted wait, shown as a status bit, and the model
       measures lock time from it.
     - second release (pending seq-regulator-wait).
   * - R9
     - After loss of lock with vctrl at vdd, a buffer that slews 50 µA leaves vctrl 78 mV
       high after 1.07 µs, so the search picks a wrong band.
     - fails the logic bench's loss-of-lock case
     - the startup bench steps C1 from 0 V and from vdd with vpre settled, and the relock
       wait is set from it.
     - second release (pending seq-preset-hold).
   * - R10
     - While ring_en is low for the regulator wait, leakage can flip the dynamic TSPC nodes
       and leave the divider in an unused state.
     - minor
     - the feedback divider must reach its divide-by-N cycle from any state.
     - dividers bench starts from an arbitrary state and checks every ratio.
   * - R11
     - No bench gives the supply part of the drift at one process, because the corners tie
       supply to process.
     - minor
     - the ring bench's reach is also taken at tt at 0.665 and 0.735 V.
     - open (pending band-reach-budget).
