Loop transient stops on vdd with a bare source resistance
=========================================================

The settling run stopped with "timestep too small, trouble with node vdd" at a detector
reset, at 53 ns in one run and at 67 ns in another, when vdd was fed through 0.1 Ohm alone.
The node then has no capacitance of its own and its voltage follows every current step of
the pump and the regulator's pass device. The bench supply now has 100 pF at the pin, which
stands for package and board decoupling, and the runs complete.

A maximum step of 20 ps in the settling run stopped with the same message at 0.54 ns, on the
first reference edge. The settling run keeps a maximum step of 10 ps.

At ss_cold the settling run still stops on vdd. With trapezoidal integration it stopped at
428.7 ns, on an fb edge of the behavioural model, and with Gear at 4.7 ns, on the first fb
edge. A model whose fb level was a constant instead of v(vdd) stopped before 400 ns,
so that coupling is not the cause, and the model keeps v(vdd). This case is open.

At ss_cold the settling run stalled at 428.7 ns, and at ff_cold at 0.545 ns, both on vdd at
a 10 ps maximum step. A side run of each saved deck at a 5 ps step passed the point where it
had stalled. The bench then repeated a stalled run at half the step, which hid the first
try's error. It now runs at 5 ps from the start, as the note on the behavioural fb
describes.
