Power-good decks stall as vreg_ok switches
==========================================

The first power-good deck ramped vreg through both thresholds over 10 us each way, at the
startup bench's Gear order 2 and a 5 ns maximum step. At tt it stopped with "Timestep too
small" each time vreg_ok began to switch, and `set ngdebug` showed the node voltages as
NaN. Trapezoidal integration, maximum steps of 1 ns and 0.25 ns, reltol 1e-4, looser vntol
and abstol, itl4 = 100, the Sparse solver, Gear order 1 and a 1 GOhm shunt all stalled at
the same point or at the next switching. An ideal bias current and an ideal vpre in place
of the bias block stalled too. A 0.1 ns step ran through the rising switching and was not
tried further, since the ramps would cost several minutes of CPU a corner.

With the gate-current term of the BSIM-CMG cards switched off (igcmod = 0 in a scratch copy
of the model file) the deck ran to its end. Switching it off for one flavour alone, for
the comparator's devices alone or for the regulator's bias diode alone was not enough, as
in the start-up stall of the bias core. A deck of the comparator's output stage alone (the
32-fin pull-up driven by a 10 ns step, the one-fin current sink and one inverter on the
output) stalled the same way. It ran when the junction terms of either output device were
removed, with 2 fF on the output, with a 100 ns edge, or with a resistor in place of the
sink. In the whole deck, 10 fF or 30 fF on the output, a 10 kohm resistor in front of the
inverter, a smaller pull-up, an lvt input pair, stacked two-fin sinks and a resistive load
each moved the stall without removing it. No sizing of the comparator was found that
switches within a coarse step at every point, so the bench was changed instead.

The thresholds are static, so the startup bench now takes them from two DC sweeps of vreg,
up and down, which follow the hysteresis branch by branch and take 4.5 s of CPU at tt. The
delay comes from a 120 ns deck in which vreg steps across both thresholds. A 600 ns version
with the regulator in it stalled at a 0.1 ns cap on the falling switching, so the deck runs
at 0.05 ns, where halving the step moved both delays by 0.002 ns at tt. The preset deck holds
vreg_ok high and runs at 5 ns. The comparator is left out of the power-up deck, whose 20 ns
step would meet the same stall when vreg_ok rises. The loop bench's whole-transistor run
steps in picoseconds. It has not been run with the comparator in the top; a 2 ns run of the
top from zero at a 2 ps step, with the ring stopped, ran through.

Early vreg_ok at power-up
-------------------------

A power-up deck of bias, regulator and comparator at tt (schematic, nominal passives, a
0.05 ns step over the first 4 us, enables at 200 ns) showed vreg_ok high from 0.98 us on,
with vreg at 0.147 V. The comparator's reference is vpre through a 2 us filter, and early
in power-up it lags vref: at 1 us it read 0.064 V, 21 % of its final value, while vref was
at 26 % and vreg had followed vref. The sequencer waits its counted regulator start-up,
twice the 20 us settling limit, before it looks at vreg_ok, so the logic does not see this
high.

A switch across the filter resistor, closed while vreg_ok is low, keeps the reference at
vpre until vreg_ok has risen, and in the same deck it held vreg_ok below 7 mV up to 4 us.
With that switch the operating point at the top of the downward threshold sweep was not
found (gmin, source stepping and the transient start all failed, with a singular matrix
reported at the output stage's pull-up), and nodesets on the output nodes did not help,
so the switch is not in the block yet. It needs a falling-threshold measurement that starts
from the low state, and a preset deck that does the same.

The same power-up deck at the startup bench's 20 ns step, and at 5 ns, stalled at the
enable edge on the bias core's gate node, so this case is not part of the startup bench.
