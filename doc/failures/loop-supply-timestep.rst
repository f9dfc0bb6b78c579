Loop transient stops on vdd with a bare source resistance
=========================================================

The settling run stopped with "timestep too small, trouble with node vdd" at a detector
reset, at 53 ns in one run and at 67 ns in another, when vdd was fed through 0.1 Ohm alone.
The node then has no capacitance of its own and its voltage follows every current step of
the pump and the regulator's pass device. The bench supply now has 100 pF at the pin, which
stands for package and board decoupling, and the runs complete.
