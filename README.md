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
the phase-domain model and the other corners' loop runs come in the second release.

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

RESULTS_TABLE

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
