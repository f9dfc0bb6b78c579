Settling run started at half its phase
======================================

The settling run's behavioural ring holds its phase node at the start value through 1 GOhm
until the ring starts, so that the first fb rise comes 200 ps after the second reference
edge. The 1 GOhm shunt that commit 8f985d5 put on every node of the settling deck forms a
divider with that hold, and the phase node sat at -0.225 cycles instead of -0.45. The loop
bench at tt on commit 1b3e935 (``python benches/loop.py --corner tt --plot``, schematic)
read a first phase error of -758.3 ps, and the first fb rise came about 0.75 ns before the
second reference edge instead of after it. The run still locked, 344 ns after the first
reference edge.

The hold's source is now set to the start phase times (1 + 1 GOhm / 1 GOhm), which leaves
the phase node at -0.45 cycles. A transient of 0.2 ns of that deck with the raised source
read -0.450 at its first point and at its tenth. Once the ring runs, the hold and the shunt
together leak about 2 nA for every cycle of phase, a few parts per million of the ring's
frequency, which the loop takes up as it would any small offset.
