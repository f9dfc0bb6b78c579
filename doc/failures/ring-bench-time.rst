Ring bench is far over its CPU allowance
========================================

At the converged step of 1 ps the ring bench takes about 1760 s of ngspice CPU at tt, against
an allowance of about 240 s a corner. Each band needs a restart and five control points, and
the deck holds about 420 BSIM-CMG devices, which cost about 3 ms a Newton iteration at three
iterations a step, whether a device switches or not.

The bench was cut as far as its figures allow: bands run one after another in three decks
(one operating point each, no retry), a period is timed from the first rising edge after
vctrl settles, since that period depends only on delays after its own start, one period is
timed a point, and the plateaus are sized from a table of tt frequencies stretched for the
process. Fewer vctrl points would drop the least and greatest Kvco/f of each band, and a
larger step moves f by 0.25 %. The allowance has to be traded from other benches, or the ring
table shared with the model bench.

Second attempt: the bench now runs three vctrl points a band (0.15, 0.30 and 0.45 V, the
range ends and the preset), each plateau 1.6 periods long with the edge timed by
measure.first_period, and the plateaus of the slow points shortened by the ring's own
speed-up. Kvco/f of a band is now the secant over the whole range at the preset
(kvco_preset), and the inner secants are dropped. A standalone run at tt (python3
benches/ring.py --corner tt) took 942 s of CPU, with fmin 0.9745 GHz, fmax 4.2697 GHz,
overlap 11.49 %, 1.393 mA and 0.776 mW at 3 GHz. That is still four times the allowance.

Why the allowance cannot hold at this step: ngspice spends about 9 us per device per Newton
iteration, about three iterations a 1 ps step, and scratch runs with looser and tighter
reltol and vntol gave the same count (their scripts were not kept). With the step left to the
truncation error the frequency moved 0.5 to 1 %, and trtol = 1 with reltol = 1e-4 needs as
many points as the 1 ps cap. Sixteen bands at three points and a restart need about 50 ns
of ring time, 50 000 steps of 420 devices: about 570 s before the operating points.
