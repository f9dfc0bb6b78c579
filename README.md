# ringclock

ringclock is clock IP for the sampling clock of a data converter. It is an integer-N
charge-pump PLL on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and -40 to 105 °C. A
250 MHz reference and a feedback ratio N of 6 to 12 put a ring oscillator at 1.5 to 3.0 GHz,
and an output divider of 2, 4, 8 or 16 drives the converter's 20 fF clock input at 93.75 MHz
to 1.5 GHz. The ring is banded by its length: a 4-bit code L chooses how many current-starved
elements close the loop through one NAND gate, which also stops the ring. The IP carries its
own bias, regulator, detector, pump, filter and dividers.

In the second release the ring and its regulator are sized from the jitter and capacitance
budgets, the control logic (sequencer, band search, lock and loss-of-lock detection,
registers) is SystemVerilog, and a phase-domain noise model takes its parameters from block
simulations at each corner. The pump's down legs take their bias from a replica loop held
at vctrl, so the up and down currents stay together over the control range, and the loop
locks at every corner. The duty bench runs the output divider over 30 mismatch seeds at
every corner. The supply and static-phase-error benches, doubled wire loads, the logic's
OpenROAD flow and the datasheet follow in the third and fourth releases.

The model takes its loop gains where the loop locks: every band that the RTL's search picks
on the corner's table, that search may keep, or that the BAND override can hold in lock is
run at its lock point and 20 mV either side. The loop filter's resistor is centred on the
gains of the search's bands. The override's bands may lock near either end of the control
range, where the ring's S-shaped curve leaves a quarter of its peak gain, and there the
bandwidth and phase-margin rows miss until the ring is rebuilt
(`doc/failures/loop-override-bands.rst`). The loop bench's transistor
runs ten reference cycles on the band that the RTL's search keeps, takes a 100 ps reference
step at edge 5, and the model predicts its corrections cycle by cycle. model_agreement is the
worse of that figure and the settling run's, whose first cycle and slow tail test the filter's
integral path, so a loop gain ×1.5 or ×0.7, C2 ×3, C1 ×3 or ×1/3, or a 1 ns pump delay fails
it. The jitter bench stands apart from the model bench: it picks its
own band at N = 12 with the RTL's search, measures the lock point, the local gain and the
pump current there, and takes the jitter from 50 kicks and 48 noise phases, each checked at
half the count, printed with flicker at 0.1 and 10 times the model's default.

CI holds three corners: tt, ss_hot (0.665 V, 105 °C) and ff_cold (0.735 V, -40 °C). ss_cold
and ff_hot run every CI bench outside CI with the crossings (`make corners`). Each deck's
step comes from a halving record (`make steps`, `make loop-step`), except the decks that
`doc/cpu_time.rst` (section 2) names: the settling run and the wide-flag deck, and at ss_hot
and ff_cold the band fit and the ten-cycle transistor run, whose records there belong to the
earlier decks (pending loop-bench-time). A power-good comparator on
vreg drives the logic's vreg_ok, which must hold for 16 reference cycles before the search
and is watched from then on, so a brown-out drops lock and out_en and the sequence restarts
once vreg_ok holds again. Lock needs four windows of exact counts in which the detector's
wide flag (an up or dn pulse longer than about 0.2 ns) never rose, so a ring running free
near N·fref can't pass. The logic limits its acquisition to the 3 µs lock budget and flags a
late lock, and drops lock and out_en through a watchdog on fb when the reference stops.

## 1. Block diagram

The ring, the feedback divider and the output divider's toggle stages run on vreg, so that
nothing at ring rate sees vdd. Everything else runs on vdd.

```
 vdd ──┬─────────────┬─────────────────────────────────────────────┐
       │             │                                             │
   ┌───┴──┐ vref ┌───┴──┐ vreg 0.55 V                             │
   │ bias ├─────►│ ldo  ├─────────┬──────────────┬─────────────┐   │
   └─┬──┬─┘      └──────┘         │              │             │   │
     │  └ vpre ─────────┐    ┌────┴────┐   ┌─────┴──┐   ┌──────┴───┴┐
     │ iunit_cp         │    │  ring   │ck │ fbdiv  │   │ outdiv +  │ ck_out
 ref ──►┌─────┐ up ┌────┴─┐  │ L, en   ├─┬►│ ÷N     │   │ buffer    ├──► 20 fF
    ┌──►│ pfd ├───►│  cp  ├──┤         │ │ └───┬────┘   └─────▲─────┘
    │   └─────┘ dn │ N·Iu │  └─────────┘ └─────┼──────────────┘
    │              └──┬───┘ vctrl              │
    │               ┌─┴──┐                     │
    │               │lpf │ preset              │
    │               └────┘                     │
    └──────────── fb (shifted to vdd) ─────────┘

 pgood: vreg_ok from vreg against vpre      pfd: wide, an up or dn pulse over about 0.2 ns

 ctrl (SystemVerilog, on ref): sequencer, band search, lock detector, registers
   in: ref fb vreg_ok wide    out: bias_en ldo_en ring_en l[3:0] n[3:0] m[1:0] cp_en preset out_en
```

The logic's ports, registers and sequence are described in `doc/logic.rst`, and the loop
bench's two runs and its figures in `doc/loop_bench.rst`. The duty bench is described in
`doc/duty_bench.rst`.

## 2. Results

The figures below come from ngspice simulations of the schematic (pre-layout) or from the
phase-domain model, as each row says. None comes from an extracted layout. A row whose run
begins with "CI record" quotes `doc/results/ci-run.txt`, which `make ci-record` wrote from the
clean-clone run of `signoff run` on 6f79bdf at the three CI corners (SIGNOFF OPEN, 19 of 26
items, 2 of 3 planted faults caught; the filter fault has nothing to catch while
phase_margin misses without it). Every figure in the tt, ss_hot and ff_cold cells of
such a row is in that record at that corner, and a sentence marked (CI record) quotes only
figures that the record holds. The column "ss_cold and ff_hot" gives the worse of those two
corners, with the corner named, from one run of `make corners` on commit 1cabd8e (every CI
bench at ss_cold, ff_hot and the three crossings, doc/results/corner-BENCH-CORNER.txt), made
on the earlier loop and model benches.

The table gives every row that the record holds.

| row or figure | limit | tt | ss_hot | ff_cold | ss_cold and ff_hot | run |
|---|---|---|---|---|---|---|
| ring_fmin, slowest band at vctrl 0.15 V | at most 1.5 GHz | 0.973 GHz | 0.841 GHz | 1.108 GHz | 1.162 GHz (ff_hot) | CI record and make corners, ring bench (schematic, band ends) |
| ring_fmax, fastest band at vctrl 0.45 V | at least 3.0 GHz | 4.234 GHz | 3.624 GHz | 4.939 GHz | 3.619 GHz (ss_cold) | CI record and make corners, ring bench (schematic, band ends) |
| band_overlap | at least 5 % | 11.24 % | 9.33 % | 13.77 % | 10.21 % (ff_hot) | CI record and make corners, ring bench (schematic, band ends) |
| lock_time, worst ratio, from regulator ready | at most 3.0 µs | 1.700 µs | 1.828 µs | 1.576 µs | 1.460 µs (ss_cold, on 1cabd8e, before the wide flag) | CI record, model bench: the RTL in Icarus around the model |
| bandwidth_low, bandwidth_high, over every band in which the loop can lock, the BAND override's included, at local gains | 3 to 20 MHz | 2.40 to 13.27 MHz, low in N = 6 band 8 at 0.161 V (override) | 2.44 to 11.54 MHz, low in N = 6 band 9 at 0.413 V (override) | 2.49 to 15.26 MHz, low in N = 6 band 10 at 0.166 V (override) | not rerun since the override's bands are judged | CI record, model bench (model on gains measured within 20 mV of each lock point, `doc/model_bench.rst`); bandwidth_low misses at every CI corner (pending) |
| phase_margin | at least 50° | 46.8°, N = 6 band 8 (override) | 57.5°, N = 6 band 9 (override) | 34.7°, N = 6 band 10 (override) | not rerun since the override's bands are judged | CI record, model bench (model); misses at tt and ff_cold (pending) |
| random_jitter, 10 kHz to 125 MHz at 1.5 GHz | at most 4 ps rms | 1.85 ps | 2.12 ps | 1.59 ps | not rerun since the model's repair | CI record, jitter bench (model, estimate from device noise; flicker from the BSIM-CMG defaults NOIA, NOIB, NOIC, since the kit's cards hold no noise parameters; the detector, divider and output path carried at the plan's allocations, `doc/jitter.rst`) |
| random_jitter with flicker ×0.1 and ×10 | 4 ps rms | 1.84 and 1.99 ps | 2.10 and 2.33 ps | 1.58 and 1.66 ps | | CI record, jitter bench (model) |
| lock_typical, lock_every_corner | locked (1) | 1 | 1 | 1 | not rerun since the loop's repair | CI record, loop bench on the band of the RTL's search (settling run with a behavioural ring and dividers, then ten cycles of the whole transistor top with a 100 ps reference step at edge 5, `doc/loop_bench.rst`) |
| band of the RTL's search at N = 12, both runs | | 1 | 0 | 3 | | CI record, loop bench |
| settling run, settled error and lock time after the first reference edge | 10 ps (bench) | -4.63 ps, 452 ns | -6.79 ps, 708 ns | 4.0 ps, 208 ns | | CI record, loop bench |
| transistor run, largest error before its step and gap to the settled lock point | | 2.72 ps, -41 ppm | 3.21 ps, -177 ppm | 2.26 ps, 157 ppm | | CI record, loop bench |
| model_agreement, the worse of the two runs | at most 20 % | 5.98 % | 6.05 % | 7.09 % | not rerun since the loop's repair | CI record, loop bench: step_error_pct, the worse of top_step_error_pct and settle_step_error_pct |
| top_step_error_pct, the transistor run's five corrections after its step | 20 % | 5.08 % | 5.28 % | 0.98 % | | CI record, loop bench |
| settle_step_error_pct, the settling run's first cycle and slow tail | 20 % | 5.98 % | 6.05 % | 7.09 % | | CI record, loop bench |
| the worst wrong model on the settling run (gain ×0.7) | above 20 % | 30.28 % | 32.74 % | 27.85 % | | CI record, loop bench, settle_wrong_gain_low_pct; every wrong model's figure is in the record |
| power, ring at 3.0 GHz, output 1.5 GHz | at most 20 mW at tt | 1.84 mW | 1.62 mW | 2.24 mW | 2.45 mW (ff_hot, on 1cabd8e) | CI record, loop bench, reference cycles 1 to 4 of the transistor run, before its step |
| reference_spur, N = 12 | at most -35 dBc at ss_hot | -79.25 dBc | -83.78 dBc | -76.66 dBc | -72.5 dBc (ss_cold, on 1cabd8e) | CI record, loop bench, reference cycles 1 to 4 of the transistor run, before its step |
| detector reset pulse and wide-flag threshold | about 30 ps (plan) | 44.7 ps, 165 ps | 59.3 ps, 205 ps | 34.6 ps, 140 ps | | CI record, loop bench, wide-flag deck |
| capacitance, every capacitor at its nominal value | at most 500 pF (own row) | 497 pF | 497 pF | 497 pF | | CI record, capacitance bench |
| regulator_settle, vreg from power-up, passives +20 % | at most 20 µs (own row) | 17.81 µs | 17.63 µs | 17.83 µs | 17.87 µs (ss_cold) | CI record and make corners, startup bench |
| preset_charge, C1 preset to 1 % of vpre, passives +20 % | at most 0.25 µs (own row) | 0.1086 µs | 0.1906 µs | 0.0643 µs | 0.136 µs (ss_cold) | CI record and make corners, startup bench |
| power-good falling threshold in % of vpre, and its delay | | 91.57 %, 2.02 ns | 90.10 %, 2.17 ns | 91.96 %, 1.68 ns | | CI record, startup bench (DC sweeps and a short deck) |
| duty_low, duty_high, 1.5 GHz into 20 fF, 30 seeds | 48.5 to 51.5 % | 49.49 to 50.47 % | 49.01 to 50.29 % | 49.71 to 50.49 % | 49.25 to 50.61 % (ss_cold) | CI record and make corners, duty bench (schematic, flattened output divider with an offset on every device, `doc/duty_bench.rst`) |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 10 cases, 0 unknown bits | 0 failures in 46 cases, 0 unknown bits | | | | CI record, logic bench (cocotb and Icarus around the plant, model) |
| in-lock half-cycle path, slack on TT and SS cells | positive | 1840.0 and 1786.0 ps | | | | CI record, logic bench (OpenSTA on the synthesised netlist) |

The ring's share of the white noise is printed by node (ring_white_NODE_pct). The select
path's tap gate, group NAND4, group NAND2 and sum NAND4 carry 36.5, 13.1, 14.5 and 4.9 % at tt
(CI record). Their sensitivity comes from a waveform model that `make jitter-select`
checks against 25 kicks a node (pending rv21-select-path-sensitivity). The ring current at
3 GHz is printed by `make ring-bands`: 1.39 mA at tt on 78c344f (doc/results/ring-bands-tt.txt).

The block and model cases below run outside CI as make targets, and their figures come from
the second release's ring, regulator and pump, which this release does not change.

| figure | limit | result | run |
|---|---|---|---|
| regulator with the ring as its load | 60 mV headroom, 32 dB at 50 MHz | headroom 105 (ss_hot) to 184 mV (ff_cold), rejection 34.8 (ss_hot) to 44.1 dB (ff_cold) at the five corners; phase margin 62.9° (ss_cold) or more with the ring running and 84.5° or more with it stopped | regulator bench, schematic, make regulator-corners (doc/results/regulator-CORNER.txt) |
| lock held from -40 to 105 °C at fixed L, with the loop at the drifted point | vctrl within 0.15 to 0.45 V (plan), bandwidth and phase-margin rows | holds in all 39 moves (ss and ff, both directions, N = 6 to 12, the RTL's bands and those search may keep), vctrl 0.211 to 0.394 V after the move, bandwidth 4.65 to 15.27 MHz, phase margin 57.0° or more | make model-band-drift on 74e4597 (doc/results/model-band-drift.txt, model with ring tables and lock-point plateaus from the schematic) |
| band reach of each chosen band, on both sides of vpre | half the step plus 1/W plus the drift over temperature and supply (plan) | holds in 1 of 35 cases: 9.4 to 16.1 % above vpre and 12.7 to 15.4 % below it against needs of 13.6 to 20.4 %, most of it the drift of vreg (`doc/failures/band-reach-budget.rst`) | make model-band-reach (doc/results/model-band-reach.txt, model with ring tables from the schematic) |
| pump up and down currents, N = 12, vctrl 0.30 V | within 10 % over 0.15 to 0.45 V (plan) | up and down within 0.48 % of each other at the five corners; each within 7.1 % over the range (ss_hot) | make pump-corners (doc/results/pump-CORNER.txt, schematic) |

The same run of `make corners` ran every CI bench at the three crossings of
ringclock/crossings.toml. At ff_hot_low and ss_hot_rc_low every figure holds its row, the
loop bench locking at both. At ff_cold_rc_high the ring, model, duty and startup benches hold
their rows, but the loop bench fails: its settling deck, with the detector, pump, bias and
regulator in transistors, finds no operating point, as the pump bench's detector and pump
deck does at that crossing, so lock_every_corner and model_agreement have no figure there
(doc/results/corner-loop-ff_cold_rc_high.txt, pending crossings). The loop bench printed its
run folder as an absolute path on that commit; the clone's folder was taken out of the five
loop printouts, and the bench now prints its folders relative to the repository.

Each block's shortest bench was also run at three crossings of the ranges (fast and hot at
the low supply, and passives against devices both ways; `make crossings`). The ring,
startup and dividers hold their rows there. The regulator's 50 MHz rejection, the pump's
current span and the pump bench's operating point miss at one crossing each, as
`doc/crossings.rst` and `signoff/pending` list.

The rows still open, and the parts of the specification not built yet, stand in
`signoff/pending` with their reasons. In the clean-clone run of 6f79bdf the loop bench took
4495.0 to 5666.0 s of CPU a corner, the jitter bench 1000.4 to 1028.1 s, the model bench
1104.5 to 1632.8 s and its planted fault 1068.4 to 1509.5 s (CI record). The whole run took
480.9 CPU minutes and 5467 s of wall time (CI record). No other simulation shared the
machine during it. That is above the budget of 180 CPU minutes, and the loop bench alone
took about 253 over the three corners against its allowance of 95
(`doc/cpu_time.rst`, pending ci-cpu-budget and loop-bench-time).

The tuning curves of the sixteen bands at tt, seven points a band at 2 ps, are plotted in
`doc/ring_tuning.png` (`make ring-bands CORNER=tt` on 78c344f, doc/results/ring-bands-tt.txt;
schematic, with the bias and regulator in transistors), and the phase noise by source
at tt in `doc/phase_noise.png`, from the run of `make model-sweep CORNER=tt` on 74e4597
(doc/results/model-sweep-tt.txt; model, from the .noise and impulse-sensitivity runs of the
schematic, flicker from the BSIM-CMG defaults NOIA, NOIB and NOIC). That run gives the same
jitter as the CI record at tt.

The whole-transistor settling run (`make lock-full`) has not been rerun on this release's
ring and regulator. Its recorded figures and `doc/lock_transient.png` belong to the first
release's ring: from the preset it locked 544 ns after the first reference edge to -2.4 ps.
The run stopped with a collapsed time step just past its 700 ns stop, and its figures were
read back from the saved segments by a script that was not kept (doc/results/lock-full-tt.txt,
whose first lines say so).

## 3. Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with
the BSIM-CMG OSDI model, xschem, Icarus Verilog 13, Yosys with read_slang, GNU make and
Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb 2.1, and OpenSTA (`sta`) for
the test of the logic's constraints. The ASAP7 kit is read from `$PDK_ROOT/asap7`, and the
flow's ASAP7 platform from `$FLOW_HOME`. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

The commands below are run in this order on a fresh machine. The first installs the Python
packages with the same line as CI, and `make` then gives a first result at tt. Every stage of
`make` prints a line with the CPU and wall time spent so far, and the model and jitter
benches end with a table of each figure beside its row's limit.

| command | what it does |
|---|---|
| `python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest cocotb` | installs numpy, scipy and matplotlib, which `make` uses, and pytest and cocotb for `make test` |
| `make` | builds the netlists, then runs the model bench at tt (ring table, lock-point plateaus, the RTL's lock-time run) and the jitter bench at tt (the RTL's band at N = 12, lock point, kick and .noise decks), writing their decks to `runs/model/tt` and `runs/jitter/tt` and the phase-noise plot to `runs/jitter/tt/phase_noise.png`; about 20 CPU minutes and 14 minutes of wall time before the model bench judged the bands of the BAND override (1221 s of CPU and 847 s of wall time in `make first-run` on 6216d9a, doc/results/first-run-tt.txt, while a CI run shared the machine), and the model bench alone now takes about 1070 s of CPU at tt (`python3 benches/model.py --corner tt` on 10a0b21), at the lowest CPU priority; the jitter bench's kick decks print nothing for about 4 minutes |
| `make lock` | the closed-loop bench at tt (band choice, fit, settling run and transistor run), printing one progress line at each stage and every 20 ns of simulated time with the CPU spent so far, then a short summary; its lock plot and log go to `runs/loop/tt`; about 60 CPU minutes (3576.0 s at tt in the CI record) and 40 minutes of wall time |
| `make test` | builds the netlists, runs the pytest tests, runs `signoff run signoff/ringclock.toml` and prints `signoff/pending` (this is what CI runs) |

Longer runs are make targets whose results are recorded under `doc/results`.

| target | what it runs |
|---|---|
| `make lock-full` | the whole-transistor settling run at tt, hours of CPU; the recorded run belongs to the first release's ring |
| `make ring-restart` | the ring restart run at tt with and without a ring_en stop, on the shipped 19-element ring |
| `make blocks CORNER=c` | the block benches (ring, startup, regulator, pump, dividers) at one corner |
| `make steps` | the halving record of the ring, model, jitter, duty and startup decks at their corners (`make ring-step`, `make step-model`, `make step-jitter`, `make step-duty`, `make step-startup` one at a time) |
| `make loop-step` | the halving record of the loop bench's decks at the three CI corners, about 1.5 hours of wall time a corner |
| `make settle-events CORNER=c` | one try of a settling step that follows the reference and fb edges against the bench's own settling deck, in `doc/results/settle-events-CORNER.txt` |
| `make jitter-select` | 25 kicks each into the tap gate, group NAND4 and group NAND2 at tt, ss_hot and ff_cold against the jitter bench's waveform model, in `doc/results/jitter-select-CORNER.txt` |
| `make corners` | every CI bench at ss_cold, ff_hot and the crossings, one run folder a bench and corner, printouts in `doc/results/corner-BENCH-CORNER.txt` |
| `make first-run` | CI's pip line and `make` in a clone of HEAD with an empty HOME, each printed line stamped with its second, in `doc/results/first-run-tt.txt` |
| `make ci-record` | the record of the last `signoff run` (figures, verdict, CPU, the whole run's time where `.ci/run` measured it) in `doc/results/ci-run.txt` |
| `make ring-bands CORNER=c` | every band at seven vctrl points and 2 ps at one corner, with each band's reach, least and greatest Kvco/f between neighbouring points, the band steps, the ring current at 3 GHz and the ring's supply gain at the RTL's band for N = 12, and the tuning plot from tt (`doc/ring_bench.rst`) |
| `make regulator-corners` | the regulator bench with the ring as its load at every corner |
| `make pump-corners` | the detector, pump and filter bench at every corner |
| `make crossings` | each block's shortest bench at the crossing corners of `ringclock/crossings.toml` |
| `make model-sweep CORNER=c` | the model bench with Kvco at ±20 % and the passives crossed |
| `make phase-noise` | the jitter bench at tt, and its phase-noise plot by source in `doc/phase_noise.png` |
| `make model-band-drift` | the model case that locks at one temperature extreme and moves to the other at fixed L |
| `make model-band-reach` | the band-reach budget check |
| `make logic` | the logic bench (cocotb and Icarus around the plant) and the reset test |

## 4. Layout of the repository

| path | contents |
|---|---|
| `xschem/` | device symbols and the leaf cells as xschem schematics |
| `rtl/` | the control logic in SystemVerilog, one module a file |
| `spice/blocks/` | one hand-written SPICE subcircuit a block, and the top `ringclock` |
| `spice/wire*.sp` | wire load per local net (0.15 fF, doubled for the third release) |
| `ringclock/` | netlist builder, simulation runner, measurement code, the phase-domain model (`model.py`, `noise.py`) and the plant and runner of the logic bench |
| `benches/` | the benches, as Python scripts that write and run ngspice decks |
| `tests/` | pytest tests, the cocotb bench and reset test of the logic in `tests/logic`, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet notes, design review, design failures and plots |
