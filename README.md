# ringclock

ringclock is clock IP for the sampling clock of a data converter. It is an integer-N
charge-pump PLL on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and -40 to 105 °C. A
250 MHz reference and a feedback ratio N of 6 to 12 put a ring oscillator at 1.5 to 3.0 GHz,
and an output divider of 2, 4, 8 or 16 drives the converter's 20 fF clock input at 93.75 MHz
to 1.5 GHz. The ring is banded by its length: a 4-bit code L chooses how many current-starved
elements close the loop through one NAND gate, which also stops the ring. The IP carries its
own bias, regulator, detector, pump, filter and dividers.

This is the first release: every analog block in transistors, closed into one loop that
locks at the typical corner. The logic (sequencer, band search, lock detection, registers),
the phase-domain model and lock at every corner come in the second release.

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
```

## 2. Results

The figures below are schematic (pre-layout) simulations in ngspice. No figure comes from the
model, which comes in the second release, or from an extracted layout. Each names the bench
run that made it. The ring rows are held at every corner, the power row at tt. Block figures
come from the block benches run outside CI (`make blocks`), whose printouts are kept in
`doc/results`.

| row or figure | limit | result | run |
|---|---|---|---|
| ring_fmin, lowest band at vctrl 0.15 V | at most 1.5 GHz | 0.76 (ss_cold) to 1.06 GHz (ff_hot) | signoff run, ring bench, five corners |
| ring_fmax, highest band at vctrl 0.45 V | at least 3.0 GHz | 3.78 (ss_hot) to 5.33 GHz (ff_hot) | signoff run, ring bench, five corners |
| band_overlap | at least 5 % | 7.5 % (ss_hot) to 12.4 % (ff_cold) | signoff run, ring bench, five corners |
| lock_every_corner | locked | locked at tt, ss_hot and ff_cold; at ss_cold locked after a repeated settling run, but signoff voids the run because its log quotes the first try's ngspice error; not at ff_hot (the ten-cycle run starts 31.9 ps off lock against 30 ps) | signoff run, loop bench, five corners |
| lock_typical | locked | locked: settled to -7.8 ps of phase error 556 ns after a 200 ps step from the preset, then the ten-cycle transistor run counted 12 ring cycles per reference cycle and corrected in the right direction | signoff run, loop bench, tt (settling run with a behavioural ring and dividers, then ten cycles of the whole transistor top) |
| power, ring at 3.0 GHz, output 1.5 GHz | at most 20 mW | 0.88 mW at tt | loop bench, last eight cycles of the ten-cycle transistor run, tt |
| reference spur, N = 12 | at most -35 dBc at the slow corners | -68.3 dBc at ss_hot; -72.4 dBc at ss_cold in a run that signoff voids (see lock_every_corner); -68.6 dBc at tt, -66.8 dBc at ff_cold, -55.6 dBc at ff_hot | signoff run, loop bench, last eight cycles of the ten-cycle transistor run |
| vref | 0.505 to 0.595 V | 0.548 to 0.560 V | regulator bench, five corners |
| regulator headroom at full load | at least 60 mV | 110 mV (ss) to 184 mV (ff_cold) | regulator bench, 5 mA resistor load |
| regulator rejection at 50 MHz | at least 32 dB | 40.3 (ss_hot) to 46.2 dB (ff_hot) | regulator bench, 5 mA resistor load |
| vreg settling from power-up, passives +20 % | at most 20 µs (own row) | 16.9 to 17.7 µs | signoff run, startup bench, five corners |
| C1 preset to 1 % of vpre, passives +20 % | at most 0.25 µs (own row) | 0.071 to 0.176 µs | signoff run, startup bench, five corners |
| pump current at N = 12, vctrl 0.30 V | N × Iu | 201 µA (ss_cold) to 326 µA (ff_hot), Iu = vref/Ru | pump bench, five corners |
| pump current over vctrl 0.15 to 0.45 V | within 10 % | within 3.9 to 7.4 % | pump bench, five corners |
| feedback divider, every N from 6 to 12 | exact count | exact at 3.0 and 3.6 GHz | dividers bench, five corners |
| duty cycle at 1.5 GHz into 20 fF, no mismatch | 48.5 to 51.5 % | 49.7 to 50.2 % | dividers bench, five corners |

The rows still open, and the parts of the specification not built yet, stand in
`signoff/pending` with their reasons. The main ones are the logic, the phase-domain model and
every row it carries (lock time, bandwidth, phase margin, random jitter, model agreement),
the supply, duty and static-phase-error benches, and the loop at the corners other than tt.

The tuning curves of the sixteen bands at tt are plotted in `doc/ring_tuning.png` (ring
bench, schematic, with the regulator in transistors).

The whole loop in transistors also settles at tt without any behavioural block
(`make lock-full`, schematic, 700 ns at a 3 ps maximum step, about 6600 s of CPU). From the
preset at 0.30 V it locks 544 ns after the first reference edge to a phase error of -2.4 ps,
with vctrl at 0.262 V. Its lock transient is `doc/lock_transient.png`, and its log and the
read-back of its saved segments are in `doc/results/lock-full-tt.txt`. The run stopped with a
collapsed time step in the short segment after the 700 ns stop, so its figures were read
back from the saved segments with the bench's own functions.

## 3. Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with
the BSIM-CMG OSDI model, xschem, GNU make and Python 3.11 with numpy, scipy, matplotlib and
pytest. The ASAP7 kit is read from `$PDK_ROOT/asap7`. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds the netlists and runs the typical-corner loop bench, printing its figures |
| `make test` | builds the netlists, runs the pytest tests, runs `signoff run signoff/ringclock.toml` and prints `signoff/pending` (this is what CI runs) |

Longer runs are make targets whose results are recorded under `doc/results`.

| target | what it runs |
|---|---|
| `make lock-full` | the whole-transistor settling run at tt, hours of CPU |
| `make ring-restart` | the ring restart run with and without a ring_en pulse |
| `make blocks CORNER=c` | the block benches (ring, startup, regulator, pump, dividers) at one corner |

## 4. Layout of the repository

| path | contents |
|---|---|
| `xschem/` | device symbols and the leaf cells as xschem schematics |
| `spice/blocks/` | one hand-written SPICE subcircuit a block, and the top `ringclock` |
| `spice/wire*.sp` | wire load per local net (0.15 fF, doubled for the third release) |
| `ringclock/` | netlist builder, simulation runner and measurement code |
| `benches/` | the benches, as Python scripts that write and run ngspice decks |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet notes, design review, design failures and plots |
