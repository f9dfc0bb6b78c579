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

 ctrl (SystemVerilog, on ref): sequencer, band search, lock detector, registers
   bias_en ldo_en ring_en l[3:0] n[3:0] m[1:0] cp_en preset out_en
```

The logic's ports, registers and sequence are described in `doc/logic.rst`, and the loop
bench's two runs and its figures in `doc/loop_bench.rst`. The duty bench is described in
`doc/duty_bench.rst`.

## 2. Results

The figures below come from ngspice simulations of the schematic (pre-layout) or from the
phase-domain model, as each row says. None comes from an extracted layout. Each names the
run that made it, and "CI run" is one clean-clone run of `signoff run` at the five corners.
Every ring-rate deck uses trap with a 1 ps maximum step, at which halving the step moves the
ring's frequency by 0.05 % (`make ring-step`, doc/results/ring-step-CORNER.txt).

| row or figure | limit | result | run |
|---|---|---|---|
| ring_fmin, slowest band at vctrl 0.15 V | at most 1.5 GHz | 0.835 (ss_cold) to 1.173 GHz (ff_hot); 0.974 GHz at tt | CI run, ring bench, five corners (schematic) |
| ring_fmax, fastest band at vctrl 0.45 V | at least 3.0 GHz | 3.625 (ss_cold) to 5.124 GHz (ff_hot); 4.270 GHz at tt | CI run, ring bench, five corners (schematic) |
| band_overlap | at least 5 % | 9.14 % (ss_hot) to 13.60 % (ff_cold); 11.49 % at tt | CI run, ring bench, five corners (schematic) |
| ring current at 3 GHz | about 0.5 to 1 mA (plan) | 1.17 mA at ss_cold to 1.61 mA at ff_hot; 1.39 mA and 0.78 mW at tt | CI run, ring bench, five corners (schematic) |
| lock_time, worst ratio, from regulator ready | at most 3.0 µs | 1.448 to 1.460 µs at the five corners | CI run, model bench: the RTL in Icarus around the model of each corner |
| bandwidth_low, bandwidth_high | 3 to 20 MHz | 4.60 (ss_hot) to 14.09 MHz (ss_hot) over every band search can choose and N = 6 to 12 | CI run, model bench, five corners (model) |
| phase_margin | at least 50° | 63.9° (ff_hot) to 69.8° (ss_cold) | CI run, model bench, five corners (model) |
| random_jitter, 10 kHz to 125 MHz at 1.5 GHz | at most 4 ps rms | 1.34 (ff_hot) to 1.92 ps (ss_cold); 1.86 ps at tt | CI run, model bench, five corners (model, estimate from device noise with the BSIM-CMG default flicker) |
| lock_typical | locked | locked: the settling run settled to 7.47 ps after a 189 ps step from the preset, 620 ns after the first reference edge, with vctrl at 0.3467 V; the ten-cycle transistor run counted 12 ring cycles per reference cycle, stayed within 11.43 ps, corrected in the right direction and ran 507 ppm from the reference at the settled point | CI run, loop bench, tt (settling run with a behavioural ring and dividers, then ten cycles of the whole transistor top) |
| lock_every_corner | locked | locked at all five corners: settled errors -7.43 (ss_cold) to 7.94 ps (ss_hot), ten-cycle errors 11.43 to 21.03 ps, gaps -482 to 894 ppm | CI run, loop bench, five corners |
| model_agreement | at most 20 % | 2.13 % (ss_hot) to 5.77 % (ss_cold); 3.61 % at tt | CI run, loop bench: settling run against the model's sampled phase-step response |
| power, ring at 3.0 GHz, output 1.5 GHz | at most 20 mW | 1.85 mW at tt | CI run, loop bench, reference cycles 1 to 9 of the ten-cycle transistor run, tt |
| reference spur, N = 12 | at most -35 dBc at the slow corners | -72.5 dBc at ss_cold, -82.5 dBc at ss_hot; -68.0 dBc at tt, -62.6 dBc at ff_cold, -74.0 dBc at ff_hot | CI run, loop bench, reference cycles 1 to 9 of the ten-cycle transistor run |
| capacitance, every capacitor at its nominal value | at most 500 pF (own row) | 497.0 pF, about 0.050 mm² at 10 fF/µm² | CI run, capacitance bench |
| vreg settling from power-up, passives +20 % | at most 20 µs (own row) | 17.63 to 17.87 µs | CI run, startup bench, five corners |
| C1 preset to 1 % of vpre, passives +20 % | at most 0.25 µs (own row) | 0.077 to 0.195 µs | CI run, startup bench, five corners |
| regulator with the ring as its load | 60 mV headroom, 32 dB at 50 MHz | headroom 105 (ss_hot) to 184 mV (ff_cold), rejection 34.8 (ss_hot) to 44.1 dB (ff_cold) at the five corners; phase margin 62.9° (ss_cold) or more with the ring running and 84.5° or more with it stopped | regulator bench, schematic, make regulator-corners (doc/results/regulator-CORNER.txt) |
| lock held from -40 to 105 °C at fixed L | vctrl within 0.15 to 0.45 V (plan) | holds in all 28 cases (ss and ff, both directions, N = 6 to 12), vctrl 0.184 to 0.356 V after the move | make model-band-drift (doc/results/model-band-drift.txt, model with ring tables from the schematic) |
| band reach of each chosen band, on both sides of vpre | half the step plus 1/W plus the drift over temperature and supply (plan) | holds in 1 of 35 cases: 9.4 to 16.1 % above vpre and 12.7 to 15.4 % below it against needs of 13.6 to 20.4 %, most of it the drift of vreg (`doc/failures/band-reach-budget.rst`) | make model-band-reach (doc/results/model-band-reach.txt, model with ring tables from the schematic) |
| pump up and down currents, N = 12, vctrl 0.30 V | within 10 % over 0.15 to 0.45 V (plan) | up and down within 0.48 % of each other at the five corners; each within 7.1 % over the range (ss_hot) | make pump-corners (doc/results/pump-CORNER.txt, schematic) |
| duty_low, duty_high, 1.5 GHz into 20 fF, 30 seeds | 48.5 to 51.5 % | 49.00 (ss_hot) to 50.56 % (ss_cold); 49.46 to 50.45 % at tt | CI run, duty bench, five corners (schematic, flattened output divider with an offset on every device, `doc/duty_bench.rst`) |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 10 cases, 0 unknown bits | 0 failures in 21 cases, 0 unknown bits | CI run, logic bench (cocotb and Icarus around the plant, model) |

Each block's shortest bench was also run at three crossings of the ranges (fast and hot at
the low supply, and passives against devices both ways; `make crossings`). The ring,
startup and dividers hold their rows there. The regulator's 50 MHz rejection, the pump's
current span and the pump bench's operating point miss at one crossing each, as
`doc/crossings.rst` and `signoff/pending` list.

The rows still open, and the parts of the specification not built yet, stand in
`signoff/pending` with their reasons. The loop bench, the ring bench and the model bench
each cost far more CPU at the convergent 1 ps step than the plan allows them, so the whole
CI run exceeds its 200 CPU-minute budget (`doc/cpu_time.rst`).

The tuning curves of the sixteen bands at tt are plotted in `doc/ring_tuning.png` (ring
bench, schematic, with the bias and regulator in transistors), and the phase noise by source
at tt in `doc/phase_noise.png` (model, from .noise and impulse-sensitivity runs of the
schematic, flicker from the BSIM-CMG defaults NOIA, NOIB and NOIC).

The whole-transistor settling run (`make lock-full`) has not been rerun on this release's
ring and regulator. Its recorded figures and `doc/lock_transient.png` belong to the first
release's ring: from the preset it locked 544 ns after the first reference edge to -2.4 ps.
The run stopped with a collapsed time step just past its 700 ns stop, and its figures were
read back from the saved segments by a script that was not kept.

## 3. Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with
the BSIM-CMG OSDI model, xschem, Icarus Verilog 13, Yosys with read_slang, GNU make and
Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb 2.1. The ASAP7 kit is read from `$PDK_ROOT/asap7`. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the typical-corner loop bench, printing a short summary and writing its lock plot and log to `runs/loop/tt` |
| `make test` | builds the netlists, runs the pytest tests, runs `signoff run signoff/ringclock.toml` and prints `signoff/pending` (this is what CI runs) |

Longer runs are make targets whose results are recorded under `doc/results`.

| target | what it runs |
|---|---|
| `make lock-full` | the whole-transistor settling run at tt, hours of CPU |
| `make ring-restart` | the ring restart run with and without a ring_en pulse |
| `make blocks CORNER=c` | the block benches (ring, startup, regulator, pump, dividers) at one corner |
| `make duty-step` | the step convergence of the duty bench at tt, nominal copy and five seeds |
| `make ring-step` | the step convergence of the fastest and slowest band at tt and ff_cold |
| `make ring-bands CORNER=c` | the ring bench at one corner, and the tuning plot from tt |
| `make regulator-corners` | the regulator bench with the ring as its load at every corner |
| `make pump-corners` | the detector, pump and filter bench at every corner |
| `make crossings` | each block's shortest bench at the crossing corners of `ringclock/crossings.toml` |
| `make model-sweep CORNER=c` | the model bench with Kvco at ±20 % and the passives crossed, and the phase-noise plot from tt |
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
