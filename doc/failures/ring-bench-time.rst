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
