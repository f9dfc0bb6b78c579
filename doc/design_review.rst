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
       0.560 V at the corners (doc/results/regulator-CORNER.txt). make crossings gives a
       headroom of 90.6 mV or more at three crossing corners (doc/crossings.rst). The supply
       bench comes in the third release.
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
     - regulator bench with the resized ring as its load: 34.8 dB at ss_hot, 42.1 dB at tt
       and 44.1 dB at ff_cold (doc/results/regulator-CORNER.txt; ss_cold and ff_hot not run
       yet). The supply bench comes in the third release.
   * - DR4
     - The whole-transistor loop at N = 12 would take 20 to 80 minutes a corner.
     - blocks reference_spur and power as planned
     - two runs at every corner, a settling run with a behavioural ring and dividers and
       ten reference cycles on transistors started in lock (RO3).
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
     - ring restart run on the 19-element ring (make ring-restart, schematic, tt,
       doc/results/ring-restart-tt.txt). Switched directly from code 12 to 15 at one of eight
       phases, the ring ran with three edges (14 rising edges in 4 ns against 4.6 for one
       edge). Inside a 4 ns stop every switch from code 8 or 12 ran with one edge (design
       failure "Lengthening a running ring left three edges in it"). A mode that dies within
       the first 1 ns is not counted. The first release's 17-element ring showed no multi-edge mode. The logic
       bench's case ring_enable_pulses checks the pulse.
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
     - make ring-bands prints each band's reach. The logic cases come in the second release.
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
     - From cold, an unbuffered vpre divider behind the 100 kHz vref filter charges C1 with
       a
       time constant of 1.65 µs, so vctrl is still near 0.15 V after band search and a wrong
       band is kept.
     - blocks lock_time
     - vpre is buffered in the bias block, and the sequencer holds preset from reset through
       the regulator wait.
     - startup bench prints vpre_charge_us and preset_c1_us at every corner (row
       preset_charge holds preset_c1_us). The sequencer holds preset from reset through
       the wait and search (Control logic, section 4), and the logic bench starts cold at
       N = 6 and 12.
   * - R2
     - A band chosen by a tie of counts can be 10.1 % from the target, leaving 1.7 % of
       reach for the drift from -40 to 105 °C at fixed L.
     - blocks holding lock
     - the reach budget includes half a band step, the count error and the drift at fixed
       L (see R5 and R6).
     - make ring-bands prints each band's reach. The model case that moves temperature at fixed
       L (make model-band-drift) holds in all 39 moves. The budget itself is short (pending
       band-reach-budget).
   * - R3
     - No bench starts the bias and regulator from off, so a slow or failed start passes
       every row, and the counted regulator wait is tied to nothing.
     - blocks lock_time
     - a startup bench ramps the supply from 0 V at every corner with the corner's passives,
       and the wait is set from its slowest vreg settling.
     - startup bench, rows regulator_settle and preset_charge. The logic counts 40 µs,
       twice the 20 µs limit of regulator_settle (Control logic, section 3).
   * - R4
     - The ring enabled on a rising vreg can start with three edges, and the first trial
       needs no change of L, so it has no ring_en pulse and reads three times too high.
     - blocks lock_time
     - ring_en stays low until the regulator is ready and L and preset are set, and is
       pulsed low before every trial.
     - the ring restart run shows the stop clearing a three-edge mode after a change of L
       at tt (see DR6). A start on a rising vreg is not simulated. The logic bench's case
       ring_enable_pulses checks the pulse before every trial.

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
     - open. make ring-bands prints each band's reach and the band steps at any corner.
       The model's check (make model-band-reach) holds 1 of 35 cases (pending
       band-reach-budget).
   * - R6
     - At the lowest Kvco the loop tolerates (0.64·f per volt) a band reaches 9.6 %, below
       the 10.1 % the search needs with no drift.
     - blocks lock_time
     - reach gets its own lower bound on Kvco.
     - open. make ring-bands prints kvco_norm_min at any corner (pending band-reach-budget).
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
     - the logic's regulator wait, whose end is regulator ready (Control logic, section
       4); the model bench measures lock time from it.
   * - R9
     - After loss of lock with vctrl at vdd, a buffer that slews 50 µA leaves vctrl 78 mV
       high after 1.07 µs, so the search picks a wrong band.
     - fails the logic bench's loss-of-lock case
     - the startup bench steps C1 from 0 V and from vdd with vpre settled, and the relock
       wait is set from it.
     - the logic's preset wait of 0.512 µs before a relock (Control logic, section 3) and
       the logic bench's case loss_and_relock. The startup bench charges C1 from 0 V only.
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

4. Review of the first release
==============================

The first release was reviewed as built. Its netlists, benches, logs and recorded results were
read, the measurement tests were run, and the loop's linear gain was computed from the ring
waveforms and pump results of a clean-clone CI run at the five corners. A reviewer then read
the specification and the revised plan for the later releases and worked cases across the
parts (WP1 to WP5). The table gives each finding, its severity, the fix, and the run or test
that covers it in this release. RV8, RV9, WP4 and WP5 belong to the third release, and so
does the rest of RV10 after its replica loop. They stand in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV1
     - At tt the ring core drew about 45 µW at 3 GHz, which at a ring figure of merit of
       -155 to -160 dBc/Hz gives 3 to 9 ps rms against 4 ps.
     - blocks random_jitter
     - The ring is sized from the jitter budget: 19 elements of 96 p and 144 n lvt fins
       over a two-gate starved foot, 1.40 mA at 3 GHz at tt.
     - make ring-bands, which prints the ring current at 3 GHz (1.39 mA at tt on 78c344f,
       doc/results/ring-bands-tt.txt). The jitter is 1.59 to 2.12 ps rms at the three CI corners (CI
       record), an estimate from device noise.
   * - RV2
     - Kvco/f at the lock points spanned 0.58 to 2.0 per volt, and the closed-loop
       bandwidth reached 36.5 MHz.
     - blocks bandwidth_high
     - Band plan first, then Iu·R scaled once (R = 900 ohm, C1 = 166 pF) to centre the
       window. The pump stays plain.
     - model bench at the three CI corners, on the bands that search keeps: 4.64 MHz or
       more and 62.7 deg or more (doc/failures/loop-override-bands.rst). Over every band in
       which the loop can lock, 2.40 to 15.26 MHz and 34.69 deg or more (CI record), which
       misses both rows (LD1). The sweep at tt with Kvco ±20 % and crossed passives gives 4.80 to 16.91 MHz
       with 56.3 deg or more (make model-sweep on 74e4597, doc/results/model-sweep-tt.txt).
       The local Kvco/f is not yet held within 1.5:1 over each band's lock points (pending
       ring-kvco).
   * - RV3
     - The regulator relied on an ideal 12 nF output capacitor, about 1.2 mm².
     - unbuildable
     - 300 pF in the regulator (40 pF on vreg, 260 pF behind 5 ohm), a single-gate
       amplifier on a 120 µA tail and a 2000-fin pass device. An own row holds all
       capacitance at 500 pF.
     - capacitance bench, 497 pF (CI record). Regulator bench with the ring as the load at
       the five corners: 34.8 dB at 50 MHz and 91.6 deg at ss_hot, 41.4 dB and 62.9 deg at ss_cold,
       42.1 dB at tt, 44.1 dB at ff_cold, 39.4 dB and 86.1 deg at ff_hot, with 105 mV of
       headroom or more (doc/results/regulator-CORNER.txt).
   * - RV4
     - The ring, startup and loop benches retried a failed simulation with other settings
       and hid its error.
     - voids rows
     - One simulator setting a bench. A failed run keeps its log and the bench exits non-
       zero.
     - the last clean-clone CI run at five corners voided no bench. An earlier one voided
       the ring bench at ss_hot (a torn .spiceinit, doc/failures/ci-spiceinit-race.rst) and
       the loop bench at tt and ff_cold (doc/failures/loop-probe-window.rst and
       doc/failures/loop-stop-off-grid.rst); each error stood and its cause was fixed.
   * - RV5
     - Spur and power were read over cycles that carried the forced steps.
     - wrong figure
     - Spur and power are read over the first four reference cycles of the transistor run,
       before its phase step at edge 5 (RO3), and the log names the window.
     - loop bench log; a measurement test in which a step inside the window moves the spur
       from -50.0 to -43.8 dBc.
   * - RV6
     - The behavioural ring was fitted through exactly three points, so its residual was
       always zero.
     - untested
     - A cubic through five points, one of them at the predicted lock point, with the
       residual and the gap between the settled lock point and the whole top printed and
       bounded at 1000 ppm. The ring decks carry the ring's load on vreg from their
       operating point, let vreg settle 5 ns, and time each point over one whole divider
       cycle (doc/failures/loop-regulator-creep.rst).
     - loop bench (fit_residual_mhz, gap_ppm); an ngspice test of the behavioural ring and
       dividers alone. The loop bench gives gap_ppm of -41, -177 and 157 ppm at tt, ss_hot and
       ff_cold (CI record).
   * - RV7
     - Reach above the preset was 8.4 to 10.2 % against about 12 %, and the bands spanned
       40 to 48 % more range than the corners need.
     - blocks lock_every_corner
     - The 16 codes tap one chain of 19 elements and span 3.76 to 1.14 GHz at the preset at
       tt.
     - ring bench: the overlap is 9.33 % or more at the three CI corners (CI record). The
       least reach, 11.82 % at tt and 9.58 % at ff_hot in the five-corner CI run of 29ac9d5,
       the short-end steps (17.0, 13.3 and 11.0 %) and code 0 at ss_cold (3.128 against
       3.1875 GHz) are open (pending ring-reach).
   * - RV8
     - One-fin cross-coupled pull-ups in the output shifter, and no mismatch netlists.
     - blocks duty
     - The duty bench runs the flattened output divider over 30 seeds at every corner, with
       an offset on every device instance. The pull-ups are not yet sized for matching.
     - duty bench: 49.01 to 50.49 % at the three CI corners (CI record). make corners on
       1cabd8e gives 49.25 to 50.61 % at ss_cold (doc/results/corner-duty-ss_cold.txt), and
       the pull-ups stay open (pending rv8-duty-path).
   * - RV9
     - The regulator bleeds 0.5 mA and the output path runs on raw vdd.
     - costs power and supply_jitter
     - Third release, with the supply bench.
     - pending rv9-bleed-output-path.
   * - RV10
     - The pump's down path passes two extra mirrors with a fixed 41/40 ratio.
     - costs static_phase_error
     - The down legs take their bias from a replica loop held at vctrl, which brought the
       settling run at ss_hot inside the lock tolerance (doc/failures/cp-updn-mismatch.rst).
       The pump's mirrors, replica switches and legs and the filter's preset switch are
       now xschem leaf cells, so that a mismatch bench can give each device its own
       offset. The reference of several units, the reset pulse and the 30-seed check come
       in the third release, with the pfdcp bench.
     - pump bench, five corners (make pump-corners); loop bench, five corners; pending
       rv10-pump-matching.
   * - RV11
     - CI's CPU time did not fit 120 minutes on a two-core machine.
     - CI may not land
     - The whole .ci/run is measured with /usr/bin/time in one clean-clone run and recorded
       against the plan's CPU budget.
     - The clean-clone run of 6f79bdf took 480.9 CPU minutes (CI record). The budget is
       exceeded at the convergent step (pending ci-cpu-budget).
   * - RV12
     - The ring's frequency and gain followed the simulator's time step.
     - wrong gains
     - trap, with the maximum step of every deck that measures a ring frequency or is
       compared with one taken from a halving record.
     - make ring-step (doc/results/step-ring-CORNER.txt): from the ring bench's 4 ps to
       2 ps the largest band frequency moves 0.749 % at tt, 0.729 % at ss_hot and 0.954 %
       at ff_cold, and every row by less than a tenth of its margin. The records of the
       other decks are listed in CPU time of the benches, section 2.
   * - WP1
     - The ring grown for jitter on a regulator that was then replaced.
     - designs the ring twice
     - Ring and regulator were sized together, with the ring as the regulator's load.
     - regulator bench with the resized ring at tt, ss_hot and ff_cold.
   * - WP2
     - A pump trim cannot fix reach and leaves the specification.
     - blocks reach and bandwidth
     - No trim. The gain is held between the reach's floor and the bandwidth's cap, and
       Iu·R is scaled once.
     - model bench's bandwidth and phase-margin rows; make ring-bands prints each band's
       least and greatest Kvco/f.
   * - WP3
     - The CPU budget did not hold with the second release's benches.
     - CI may not land
     - An allowance for every bench and fault.
     - In the clean-clone run of 6f79bdf the ring, loop, model and jitter benches took
       485.0, 5029.0, 1377.6 and 1000.4 s at tt (CI record). The allowances are in CPU time of the benches,
       section 1, and the budget is not met (pending ci-cpu-budget).
   * - WP4
     - The supply figure could be scaled by the wrong transfer.
     - blocks supply_jitter
     - The supply bench reports its own time-interval error, with only the ring's share
       scaled by max(1, |1 - H|).
     - third release (pending bench-supply).
   * - WP5
     - Mismatch drawn per cell cannot show mismatch between instances.
     - blocks duty and static_phase_error
     - Offsets are drawn per device instance in the flattened netlist.
     - tests of ringclock/mismatch.py (sigma over 1500 instances, one seed gives one set,
       two instances of one cell differ, the flat nominal divider equals the built one in
       ngspice); the duty bench uses it, and the pfdcp bench is to come (pending
       mismatch-netlists).

5. Review of the changed band plan and regulator
================================================

Sections 5 and 6 of the changes to the plan (band plan and ring size, regulator within the
capacitance budget) were reviewed before the ring and regulator were fixed, by one reviewer
who read only the specification, the plan and its changes, worked cases by hand and ran no
simulation. The table gives each fault shown and what answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - With 300 pF and a fast loop the regulator was estimated at 24 to 28 dB at 50 MHz at
       ss_hot, and the ring's 1 %/% gain to vreg leaves little of the supply-jitter limit.
     - high, supply_jitter
     - The amplifier moved to single gates on a 120 µA tail, so the pass device alone gives
       20 to 27 dB at ss_hot.
     - regulator bench with the ring as the load: 34.8 dB at ss_hot. The ring's gain to
       vreg is 1.48 %/% (scratch replica) against the 0.4 %/% asked. No attempt at a lower
       gain is recorded, and the gain is taken up with the supply bench of the third
       release (pending ring-supply-gain).
   * - CR2
     - No choice of 16 taps of a 1 to 13 element chain holds every step under 10 %, so the
       reach must be budgeted at about 12.7 %.
     - medium, band reach
     - Budget the reach of codes 0 to 2 at 12 to 14 % and the least Kvco/f at 0.85 per
       volt.
     - ring bench: least reach 11.82 % at tt in the CI run of 29ac9d5, short-end steps 17.0,
       13.3 and 11.0 %. The
       model's check holds 1 of 35 cases, and a fine bit of L was tried and not carried
       into the design (pending ring-reach, band-reach-budget).
   * - CR3
     - At 0.8 mA the ring's thermal floor alone gives 1.35 ps rms against its 1.2 ps share.
     - medium, 2 ps target
     - The ring was resized to 1.40 mA at 3 GHz at tt (1.28 mA at ss_hot).
     - ring bench; the jitter bench prints the ring's share at every CI corner, an estimate
       from device noise: 1.016, 1.258 and 0.805 ps at tt, ss_hot and ff_cold (CI record).
   * - CR4
     - Scaling Iu·R by R alone moves the filter zero and costs phase margin at N = 6 with
       -20 % passives.
     - high, phase_margin and bandwidth
     - R was scaled by 0.9 with C1 raised to keep the zero at 1.07 MHz, within the
       capacitance row.
     - model bench: 34.69 to 57.49 deg at the three CI corners over every band in which the
       loop can lock (CI record), below 50 deg in the override's bands (LD1). The sweep with
       crossed passives at tt gives 56.3 deg or more (make model-sweep on 74e4597,
       doc/results/model-sweep-tt.txt).
   * - CR5
     - The dividers on vreg were left out of the regulator's load.
     - medium, headroom
     - The dividers draw tens of µA (dividers bench and the first release's loop log),
       small against the ring's 1.3 to 2.2 mA.
     - regulator bench with the ring as the load.
   * - CR6
     - At N = 6 the fastest band counts 106 in a window, which a 6-bit count would wrap,
       and fb reaches 827 MHz at ff.
     - low, band search
     - The window count is 8 bits wide in Gray code.
     - logic bench. The dividers bench counts N = 6 and 12 exactly at every step from 3.0
       to 10 GHz at the five corners (fbdiv_fmax_ghz = 10, the highest step tried,
       doc/results/dividers-CORNER.txt), above the 5.1 GHz of the fastest band at ff_hot.

6. Review of the second release
===============================

The second release was reviewed as landed. Its netlists, leaf cells, benches, model, logic,
recorded results and sign-off files were read side by side, small decks were run on the built
cells (the ring's supply split, the element's foot, DC sweeps of bias and regulator, band
decks at eleven control points), the logic bench and a synthesis of the RTL were run, and a
clean clone ran CI with an empty HOME. The table gives each finding and what answers it.
RV23 to RV28 are answered in this release, and RV29 and RV30 in part. RV18 to RV22 are
answered by the model's repair, which measures the gain where the loop locks and checks it on
the transistor ring, and RV13 to RV16 belong to the rebuild of the ring, the reference and the
regulator that follows it. RV17 belongs to
the third release's duty and supply work. Each of those stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV13
     - Band 2 at tt moves 1.62 % for 1 % of vreg, against the plan's 1 %/%, because half
       the half period is the unstarved select path.
     - costs supply_jitter, random_jitter and band reach
     - Every gate in the loop starved from one control current, or the loop's overhead cut
       to one gate.
     - open, with the ring's rebuild (pending ring-supply-gain).
   * - RV14
     - The element's shared foot sits in triode, so band 1's local Kvco/f runs from 0.39 to
       1.41 per volt.
     - blocks bandwidth_high
     - One foot per inverter held in saturation, and a linear transconductor for vctrl.
     - open, with the ring's rebuild (pending ring-kvco).
   * - RV15
     - vref rises 11 to 19 mV over the supply range.
     - costs band reach
     - More headroom in the reference, with vreg = k·vref.
     - open, with the reference's rebuild (pending rv15-reference-supply).
   * - RV16
     - The pass device cannot shut off, so a 0.5 mA bleed absorbs its leak.
     - costs power and start-up
     - A pass device that shuts off and a driver that pulls its gate to vdd.
     - open, with the regulator's rebuild (pending rv9-bleed-output-path).
   * - RV17
     - Duty 3σ is 0.4 % inside the floor at ss_hot, and the vdd output chain adds about
       2.6 ps pp under ripple.
     - costs duty and supply_jitter
     - A symmetric latch with 4-fin pull-ups, and only the last shifter and the driver on
       vdd.
     - open, third release (pending rv8-duty-path, rv9-bleed-output-path).
   * - RV18
     - The model's parabola puts band 1 at tt, N = 12 at 0.228 V with Kvco/f 1.02 per volt,
       where the band's own deck gives 1.35 to 1.38 per volt at 0.250 V.
     - wrong figure, bandwidth_high
     - Kvco as the local slope within ±20 mV of the lock point.
     - The model bench and the loop bench take Kvco from plateaus at the lock point and
       20 mV either side (ringclock/tuning.py, tests/test_tuning.py with an S-shaped band on
       which the wide parabola is 31 % off); R1 re-centred from 900 to 680 ohm on those
       gains; bandwidth_low, bandwidth_high and phase_margin in the CI record.
   * - RV19
     - The agreement run shares the model's fitted gain and passes a loop gain 1.5 times
       wrong.
     - untested, model_agreement
     - Compare the model with the transistor ring after a known phase step.
     - step_error_pct, the worse of the transistor run's five corrections after its 100 ps
       step and the settling run's first cycle and slow tail (RV33); tests/test_loop_agreement.py
       fails every wrong model, and the loop bench prints each wrong model's figure.
   * - RV20
     - 77 % of the jitter is regulator flicker from the default noise parameters.
     - fragile, random_jitter
     - Print the jitter with flicker at ×0.1 and ×10, and add or bound the missing terms.
     - rj_flicker_low_ps and rj_flicker_high_ps beside rj_rms_ps from one split of every
       spectrum into white and each device's flicker; the regulator loaded by the ring's
       measured current, conductance and capacitance. The detector, divider and output path
       are carried at their allocations, not simulated (pending rv20-detector-output-noise).
   * - RV21
     - The ring's impulse sensitivity moved 35 % between two runs of one ring.
     - unconverged, random_jitter
     - 50 kicks and 48 or more phases, each checked by halving.
     - 50 kicks into e1 and 25 into xd1.mid, one a cycle, and .noise at 48 phases, each
       printed at half the count (tests/test_sensitivity.py); NMOS and PMOS flicker apart.
       The select path's nodes use a calibrated waveform model (pending
       rv21-select-path-sensitivity).
   * - RV22
     - The model's band choice misses cases that the RTL's search picks, and drifted lock
       points get no loop check.
     - unchecked cases
     - Bands from the RTL's own search on the corner's table, and bandwidth and phase
       margin at the drifted points.
     - The bands of every ratio are the RTL's lock band in the lock-time run and the set
       that search may keep (tests/test_model_bench.py); make model-band-drift gives
       bandwidth and phase margin at every drifted lock point
       (doc/results/model-band-drift.txt).
   * - RV23
     - The fb Gray bus reaches the ref domain's first synchroniser flop with no clock on fb,
       no asynchronous groups, no bound on the bus's skew and no false path for the reset
       into the fb flops.
     - blocks flow_setup and flow_hold
     - One SDC beside the RTL: ref at 4000 ps, fb at 1170 ps (the fastest band over the
       lowest ratio), the crossings bounded at 1000 ps data path only or cut one by one,
       the reset into the fb flops cut, and the half-cycle window paths timed. A plain
       asynchronous group drops the bound in OpenSTA, so the groups carry -allow_paths
       (doc/failures/logic-sdc-clock-groups.rst).
     - tests/test_sdc.py maps the RTL with Yosys onto the kit's cells and times the SDC in
       OpenSTA (every crossing endpoint against 1000 ps); tests/test_rtl.py synthesises the
       RTL with read_slang and finds 0 latches. The flow's own rows come with the flow
       (pending flow rows).
   * - RV24
     - An acquisition of 20 windows of 128 ns lets a loop that reaches its fourth clean
       window in window 18 to 20 assert lock at 3.1 to 3.4 µs with no flag.
     - hides a lock_time miss
     - The acquisition limit is what is left of 3 µs after 1 µs of search and the lock
       count of 4 windows (0.512 µs): 11 windows, so an acquisition gives up after 15. A
       lock later than 750 reference cycles from regulator ready sets lock_late.
     - logic bench, case slow_acquisition (lock at 8.68 µs after two failed acquisitions,
       lock_late set); lock_late is 0 in every ratio's lock from cold.
   * - RV25
     - With ref held low in lock, lock and out_en stay high while the detector pumps vctrl
       to its rail.
     - unsafe output
     - A watchdog on fb, reset asynchronously, counts 16 fb edges with no change of a ref
       toggle and forces lock and out_en low, and the event is held in a register.
     - logic bench, case reference_stopped (lock and out_en fall 96 ns after ref stops).
   * - RV26
     - With the bias stuck at zero, the blind timer raises reg_ready and search walks to
       band 0 and sets cal_fail.
     - wrong diagnosis
     - A synchronised vreg_ok input that the sequencer waits for after its counted
       minimum, with a timeout that sets reg_fail. The plant drives vreg_ok. The analog
       comparator comes with the regulator's rebuild.
     - logic bench, cases regulator_never_ready (reg_fail at 20,000 cycles) and
       regulator_late.
   * - RV27
     - The bench never took the fast-end calibration failure, a dead fb, a reset while
       running or a lost ref, and accepted either band of the nearer-count pair.
     - untested paths
     - Seven new cases, and each chosen band is checked against the plant's own table with
       the floor-or-floor-plus-one count and the tie rule.
     - logic bench: 0 failures in 29 cases, among them the seven new ones and
       half_reference_trial, whose first trial runs near half the reference rate
       (doc/failures/logic-watchdog-alias.rst).
   * - RV28
     - Six pending rows quoted stale figures, the documents disagreed on one CI run, and
       two result files held machine paths.
     - untraceable figures
     - make ci-record writes each clean-clone CI run's figures, CPU and verdict into
       doc/results/ci-run.txt, and the documents cite that record. A test fails on any
       absolute machine path in a committed text file. Figures of runs that were not kept
       are marked where they stand.
     - tests/test_cirecord.py and tests/test_committed_paths.py; doc/results/ci-run.txt.
   * - RV29
     - The circuit fault on the filter reruns the whole model bench at every corner.
     - over budget
     - The model bench's ring table runs at 2 ps and its kicks at 1.25 ps from its step
       record, with a short reset deck. The figures of the model stay in one bench, because
       the locked rows name them as the model bench's, so the split into a loop-dynamics
       bench and a jitter bench waits for a change of the locked limits.
     - With the jitter bench apart, the model bench took 1104.5 to 1632.8 s a corner, its
       fault 1068.4 to 1509.5 s and the jitter bench 1000.4 to 1028.1 s in the clean-clone
       run of 6f79bdf (CI record).
   * - RV30
     - Clean-clone runs took 316 to 414 CPU minutes at five corners.
     - CI may not land
     - Three corners in CI (tt, ss_hot, ff_cold), ss_cold and ff_hot in make corners, and
       each deck's step from a halving record (make steps, make loop-step): ring bands at
       4 ps, the model's ring table at 2 ps and kicks at 1.25 ps, duty at 4 ps, startup at
       20 ns. The loop bench's decks fail their halving check above 1 ps and 2.5 ps.
     - The clean-clone run of 6f79bdf took 480.9 CPU minutes (CI record). That is above the
       budget (pending ci-cpu-budget, loop-bench-time) after three recorded attempts. make corners
       ran on commit 1cabd8e (doc/results/corner-BENCH-CORNER.txt): every figure holds its
       row except the loop bench at ff_cold_rc_high, whose settling deck finds no operating
       point (pending crossings).

7. Review of the repair plan
============================

The repair plan and its orders were reviewed before they were taken up, by one reviewer who
read the specification, the revised plan and the findings above. Five faults were shown, and
each changed the plan before work began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - PR1
     - The loop bench alone cost 109 to 127 CPU minutes at three corners against 55, and the
       other repairs added more.
     - CI may not land
     - Spur and power before the phase step, closely spaced kicks, the supply bench's length
       from its own record, one step rule, and an ordered list of cuts.
     - doc/cpu_time.rst; the budget is not met (pending ci-cpu-budget).
   * - PR2
     - The older orders still named 200 CPU minutes.
     - CI may not land
     - The plan's budget replaces them, and the existing benches hold to 145.
     - doc/cpu_time.rst.
   * - PR3
     - A signed supply-gain row would fail a good ring and pass a bad one.
     - wrong row
     - The row holds the magnitude, the worse of a step up and down.
     - with the ring's rebuild (pending ring-supply-gain).
   * - PR4
     - vref and vreg were bounded at odds.
     - wrong row
     - vreg = k·vref, with vreg bounded.
     - with the reference's rebuild (pending rv15-reference-supply).
   * - PR5
     - Drifted lock points were judged nowhere.
     - unchecked cases
     - The linearity window covers drifted lock points, and make model-band-drift gives
       bandwidth and phase margin there.
     - make model-band-drift on 74e4597 gives bandwidth and phase margin at every drifted
       lock point (doc/results/model-band-drift.txt).

8. Review of the repairs of the second release
==============================================

The repairs of the second release were reviewed on the commit that carried them, with the
model checked against a fine band sweep held out from it, the logic run against cases of the
reviewers' own in Icarus and in OpenSTA, the CI's cost taken from its logs, and the documents
read against the record. A second review of the repair order followed. The table gives each
finding and the run or test that covers it, with figures from the clean-clone run of 6f79bdf
(doc/results/ci-run.txt) where a cell says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV31
     - With the pump dead at N = 9 the logic asserted lock 19 times in 40 µs and never set
       cal_fail, because a count over K·W = 128 cycles passes a ring running free within
       1/128 of N·fref.
     - wrong figure
     - Lock needs K windows with exact counts in which the detector's wide flag never rose.
       A
       loss within the first windows after lock counts as a failed acquisition, and the
       failure count clears only once lock has held.
     - logic bench cases dead_pump_n6 to dead_pump_n12 and kept_band_off at 0.1, 0.5, 1 and
       2 %, each ending in cal_fail with out_en low and no false lock; the settling and
       transistor runs of the loop bench count no wide cycle after lock
   * - RV32
     - A single 4 ns vreg_ok pulse let the search run, a brown-out in lock ended in cal_fail
       with reg_ready high, and no block drove vreg_ok.
     - untested
     - A power-good comparator on vreg in the top drives vreg_ok. The logic filters it over
       several cycles, waits for it under the power-up timeout and watches it from then on.
     - logic bench cases vreg_ok_single_pulse, brown_out_1us, brown_out_100us and
       regulator_never_ready; the startup bench prints the comparator's thresholds and delay
       at each CI corner
   * - RV33
     - A model with C1/3, whose phase margin falls to 46.8°, read 8 to 17 % against the
       transistor run's four corrections, and the settling run's 40 cycles in % of the step
       passed gain ×1.5, ×0.7 and C1/3.
     - untested
     - step_error_pct is the worse of the transistor run's corrections and the settling
       run's first cycle (from the ring model's phase node, in % of the run's first
       correction) and slow tail (edges 20 to 39 about their mean, in % of the model's
       deepest point), after the loop's slow mode before the step is taken off.
     - tests/test_loop_agreement.py, the right model and each wrong model against synthetic
       runs at three corners' loops; the loop bench prints each wrong model's figure on both
       runs, 36.6 % or more on the settling run at tt on commit 965cdea
   * - RV34
     - The loop bench locked on the band nearest 3.0 GHz, band 2 at tt and band 1 at ss_hot,
       where the RTL's search picks band 1 and band 0.
     - wrong case, lock_every_corner and model_agreement
     - The loop bench runs the RTL's search (ringclock/bandsearch.py, shared with the jitter
       bench) on its own ring probes at vpre and locks on the band it keeps at N = 12.
     - tests/test_bandsearch.py and tests/test_loop_band.py, with the tie and the nearer
       count in either order; the loop log names band 1 at tt, 0 at ss_hot and 3 at
       ff_cold (CI record)
   * - RV35
     - The loop bench took 7494 s over three corners, and cuts worth about 34 CPU minutes
       were not taken.
     - CI may not land
     - Band-choice probes at 2 ps, one coarse plateau on the lock side with windows of one
       whole divider cycle, a transistor run of ten cycles with the step at edge 5, the
       first settling check at 200 ns, the ring bench's bands at their end points with the
       curves in make ring-bands, and the jitter bench apart. The settling run stays whole,
       and a step that follows the detector's events was tried once.
     - the halving records of make loop-step, make ring-step and make step-jitter
       (doc/results/step-BENCH-CORNER.txt);
       make settle-events (doc/results/settle-events-CORNER.txt); the bench CPU of the CI
       record against CPU time of the benches, section 1: the loop bench took 4495.0 to
       5666.0 s a corner (CI record)
   * - RV36
     - Three quarters of the ring's white noise sits on select-path nodes whose sensitivity
       is a waveform model 25 to 41 % above its own kicks.
     - fragile, random_jitter
     - The jitter bench prints the ring's white noise by node, and make jitter-select kicks
       t1, or0 and ors0 25 times each against the waveform model.
     - tests/test_model_jitter.py and tests/test_sensitivity.py; the jitter log's table by
       node (ring_white_NODE_pct) at every CI corner, the select path's four nodes 68.9 %
       at tt; make
       jitter-select at tt, ss_hot and ff_cold (doc/results/jitter-select-CORNER.txt)
   * - RV37
     - About fifteen README figures marked as the CI record were only in bench logs, and
       the documents quoted older runs, a missing step file and a missing pending row.
     - wrong record
     - make ci-record also writes every "name = value" line that each bench prints, by bench
       and corner. The documents quote that record or a named make-target record, and name
       the decks that have no halving record.
     - tests/test_cirecord.py on a known small log, with two corners in either order and a
       missing log failing; tests/test_readme_record.py checks every figure marked as the CI
       record in the README and in this review
   * - RV38
     - signoff/pending had no row for the pass device that cannot shut off, and its
       reset-pulse row quoted tt alone. The restart hazard was checked only on the 17-element
       ring.
     - missing rows
     - RV16 in the row rv9-bleed-output-path, pfd-reset-width at every CI corner, and make ring-restart
       on the 19-element ring. The power-good comparator is built (RV32).
     - signoff/pending; make ring-restart (doc/results/ring-restart-tt.txt)
   * - RV39
     - The set-up named two commands, listed three and installed nothing that make needs,
       and the first run printed nothing for minutes and gave figures without limits.
     - costs a new user
     - The first command installs numpy, scipy and matplotlib with the pip line of CI. Every
       stage of make prints the CPU and wall time so far, and the model and jitter benches
       print each figure beside its limit.
     - tests/test_progress.py; make first-run, CI's pip line and make in a clone with an
       empty HOME (doc/results/first-run-tt.txt)
   * - RV40
     - A 1.8 ns source latency on fb left the worst crossing at +900.6 ps, since the
       asynchronous bound ignores latency.
     - untested
     - The in-lock half-cycle window is timed as a synchronous path with fb's latency.
     - tests/test_sdc.py, negative slack at 1.8 ns on the slow cells; the logic bench prints
       the path's slack at the divider bench's latency (in_lock_slack_ps,
       in_lock_slack_ss_ps)
   * - RO1
     - With the kept band 0.1 % off, fb drifts 4 ps a cycle and a level of fb sampled on ref
       changes only every few hundred cycles.
     - wrong fix
     - The lock test reads the detector's pulse widths through its wide flag, which the
       logic bench's plant models from the phase error.
     - the plant's wide flag in tests/test_plant.py; the loop bench's threshold deck prints
       the flag's threshold beside the reset pulse at each CI corner
   * - RO2
     - A latency on a clock of an asynchronous group times nothing.
     - wrong fix
     - A clock on fb at the reference period, aligned with ref and carrying the latency,
       captured at ref's falling edge with the 5 % derate.
     - tests/test_sdc.py, negative slack at 1.8 ns on the slow cells; the logic bench prints
       the path's slack at the divider bench's latency (in_lock_slack_ps,
       in_lock_slack_ss_ps)
   * - RO3
     - The step at edge 5 with four cycles after it stopped the transistor run at edge 9,
       against the specification's ten cycles.
     - misses the specification's check
     - Ten reference cycles, spur and power over the first four, the step at edge 5 and the
       corrections over edges 6 to 10.
     - tests/test_loop_step.py; the loop log names both windows at every CI corner, and
       top_step_error_pct reads 5.08, 5.28 and 0.98 % at tt, ss_hot and ff_cold (CI record)
   * - RO4
     - The order put the ring's rebuild after the fourth release, while two ring rows had
       no recorded attempt.
     - breaks the release rule
     - The rebuild comes before the rest of the third release, and one attempt at the
       event-following settling step is recorded in this repair.
     - make settle-events (doc/results/settle-events-CORNER.txt)
   * - RO5
     - A brown-out longer than the 10,000-cycle start timeout ended in FAIL, which only a
       register write leaves.
     - lock-up
     - The timeout applies at power-up only. After a loss the sequence waits for vreg_ok and
       restarts when it holds.
     - logic bench case brown_out_100us, which outlasts the power-up timeout and relocks

9. Review of the rebuilt ring, reference and regulator
======================================================

The changed plan of the ring, reference and regulator (changes to the plan, sections 7.1 to
7.5) was reviewed before design work by one reviewer who read only the specification, the
plan and that section. The reviewer worked the cases by hand on device figures from small
decks of the kit's cards (NMOS and PMOS current over VGS and VDS at the five corners, pass
device leakage, rejection of the pass device alone with the output capacitors). No ring,
reference or regulator was built for the review, so every ring, jitter and regulator figure
below is a hand estimate. The fixes are in section 7.6 of the changes to the plan. The table
gives each finding and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RC1
     - A loop holds k chain inverters, the tap driver and the NAND, always an odd count, so
       two neighbouring lengths give the same count and the fast end steps from 13 to 15
       delays, 15.4 %. The reach need at code 0 is then 14.1 % against 12 %.
     - blocks band_overlap, reach rule
     - Interpolated codes: two tap drivers of the same polarity on the return node, a
       grain of about one inverter delay, the stage list fixed after the ring bench.
     - open, with the ring's rebuild (pending ring-reach, band-reach-budget).
   * - RC2
     - If = (vreg - VGS)/Rf rises 1.9 times as fast as vreg in relative terms, so the supply
       gain is +0.41 to +0.50 %/% before output conductance, not -0.25, and about 0.6 to
       0.8 %/% with it.
     - blocks the supply-gain row (RV13)
     - If forced from a fixed fraction of vreg by an amplifier; heads and feet as two-gate
       stacks; both step signs measured at three corners before the band plan.
     - open, with the ring's rebuild (pending ring-supply-gain). The first element with
       forced shares reads +0.24 to +0.31 %/% for both step signs on a seven-inverter ring at
       tt, ss_hot and ff_cold (scratch deck, schematic, doc/failures/ring-rebuild.rst).
   * - RC3
     - The diode's VGS falls 20 to 45 mV from -40 to 105 C, so If rises 8 to 15 % and a
       weak-inversion It 47 to 50 %: the ring drifts 18 to 23 % at fixed L, against a reach
       of 12 %.
     - blocks the reach rule
     - Both shares forced across ideal resistors, so they follow no VGS; drift recorded by
       make model-band-drift.
     - open, with the ring's rebuild (pending band-reach-budget).
   * - RC4
     - A degenerated NMOS on vctrl is in weak inversion at 0.20 V (gm·Rt 0.41 lvt, 1.23
       slvt at tt). The best single-device design gives Kvco/f of 0.96 to 1.45 per volt over
       corners, outside 0.8 per volt within 20 %.
     - blocks the bandwidth rows (RV14)
     - An amplifier on vdd holds a level-shifted vctrl across Rt, the shift cancelled by a
       matched replica.
     - open, with the ring's rebuild (pending ring-kvco). The first element's seven-point
       Kvco/f spreads 1.28 to 1.34:1 at the three CI corners, 0.711 to 0.813 per volt at
       0.30 V (doc/failures/ring-rebuild.rst).
   * - RC5
     - Bias lines common to every stage carry the control path's noise into the ring's
       frequency: about 4.9 ps rms at 75 uA a line (hand estimate), against the ring's
       1.2 ps.
     - blocks random_jitter
     - Control path budgeted by .noise before sizing, 0.6 ps at most; a low-pass on If's
       input.
     - open, with the ring's rebuild. .noise of the first control path gives about 3.9 ps
       rms at tt, and 2.5 ps at four times its current (doc/failures/ring-rebuild.rst).
   * - RC6
     - The pass device alone at ss_hot (gds 4.8 mS at 1.2 mA, 115 mV across it) gives
       12.1 dB at 50 MHz with the planned split of 40 and 260 pF, and a one-stage amplifier
       of gain 10 only 19 to 28 dB at ss_hot (hand estimate).
     - blocks the regulator's 32 dB and costs supply_jitter
     - Pass device chosen for 32 dB at ss_hot on a deck with the real amplifier; the pass
       gate follows vdd; loop gain at 50 MHz; discharge switch for the leakage.
     - open, with the regulator's rebuild (pending rv9-bleed-output-path). The first
       attempt, on branch h22-reg (509cf9b, regulator bench, schematic), rejects 35.8 to
       43.6 dB at the five corners and 26.95 dB at ss_hot_rc_low.
   * - RC7
     - With a 300 Ohm zero resistor the heavy load (ff_cold, 2.5 mA) leaves 23 to 40 degrees
       of phase margin; with 30 Ohm, 45 to 57 degrees (hand loop model).
     - costs the regulator's stability
     - Zero resistor 30 Ohm or less, amplifier current stated, margin shown at ff_cold with
       2.5 mA, at ss_hot and at the lightest load.
     - open, with the regulator's rebuild. The first attempt on branch h22-reg keeps 55 to
       82 degrees at 2.5 mA and 94 to 98 degrees stopped at the five corners (regulator
       bench, schematic).
   * - RC8
     - vref's 1.5 mV becomes 2.06 mV on vreg at k = 1.375, and a one-stage amplifier of gain
       10 to 20 leaves 2 to 4 mV more at 0.665 V: 4 to 6 mV against 3 mV.
     - blocks the vreg-over-supply row (RV15)
     - DC loop gain shown on a deck; vref's noise times k counted in the jitter split.
     - open, with the reference's and regulator's rebuild (pending rv15-reference-supply).
       On branches h22-bias and h22-reg the startup bench reads vreg_supply_mv 0.63 to 1.74
       at the five corners (schematic); they are not on main (loop bench trial, pending).
   * - RC9
     - The return node carries sixteen drivers of five devices in series each, and 1 pF on
       a 75 uA bias line puts its pole near 143 MHz, below the planned 300 MHz.
     - costs band steps and the loop's phase margin
     - Return node and bias-line poles sized by current on the ring bench.
     - open, with the ring's rebuild.

The reviewer also found these sound: the end-band arithmetic (3.1875 and 1.406 GHz); an lvt
pass device of about 574 fins carries 2.5 mA with 60 mV across it at ss_hot (4.36 uA a fin);
its leakage with the gate at vdd at ff_hot is 3.37 nA a fin, so a discharge switch below
10 kOhm holds vreg under 20 mV; the capacitance of the plan is about 457 pF; the ring's power
at 1.0 to 1.4 mA stays within its 1.5 mW target. The regulator's phase margin with its real
amplifier, the vreg window of 0.505 to 0.595 V over process and passive spread, and the
flicker terms were not worked in the review.

10. Finding after the reviews
=============================

One further fault showed once the model bench judged every band that the BAND override can
hold. The table gives it and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 26 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LD1
     - Override bands lock near 0.15 or 0.45 V at Kvco/f down to 0.29 per volt: 2.49 MHz
       and 34.7° at ff_cold.
     - blocks bandwidth_low, phase_margin
     - The rebuilt ring, both edges starved from a linear control.
     - open; model bench, pending.
