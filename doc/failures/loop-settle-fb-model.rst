Settling run stalls where the behavioural fb meets the detector
===============================================================

At ff_cold the settling run stopped with "Timestep too small" at 0.545 ns, on the first
reference edge, which resets the detector out of its operating point. ngspice named node
vdd. The stall stayed with a 1 Ohm, 1 nF supply, with an ideal supply, with Gear
integration, with trtol=1 and with xmu=0.45, at 8 ps as at 10 ps. It went away when the
fb source of the behavioural ring was set to zero, and it moved to the first fb edge
(4.7 ns) when the phase node's hold resistor was cut from 1 GOhm to 1 MOhm. The fb source
is a tanh of the integrated phase, so a fast edge on fb and the stiff phase node meet in
one Newton step. A 5 ps maximum step passed the same deck.

The settling run now runs at a 5 ps maximum step at every corner. A stalled run is not
repeated. Its log keeps the error and the bench exits non-zero.

The ring decks of the band fit ran at 1/50 of a 3 GHz period (6.7 ps) while the whole top
ran at 1/100 (3.3 ps). At tt band 2 read 3.1245, 3.1444, 3.1494 and 3.1507 GHz at vctrl
0.30 V for steps of 6.7, 3.3, 1.7 and 0.83 ps, so the two runs differed by 0.64 % before
any circuit did. Halving the 1.7 ps step moves the frequency by 0.04 %. The fit and the
whole top now share one step, and the transistor run starts at the fitted lock point and
prints its offset from the reference at the settled point.
