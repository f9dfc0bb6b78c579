Start-up run stalls as the bias core switches on
================================================

The power-up transient stopped with a time step too small on xbias.pg at one corner or
another whatever the method or maximum step (Gear or trapezoidal, 2 to 5 ns). Each stall
came 30 to 80 ns into the 100 ns supply ramp, at 0.2 to 0.5 V, just as vraw rose and the
start-up NOR switched off. Tighter or looser tolerances, a shunt-free run and extra
capacitance on pg, sx, p1 or vraw only moved the stall to another corner. The bench had hidden
this by falling through four integration settings and keeping the one that passed.

Rerunning a stalled deck with the gate-current term of the BSIM-CMG cards switched off
(igcmod = 0 in a scratch copy of the model file) passed every time. Switching it off for any
one of several flavours was also enough, so no single device is at fault. At that supply the
core carries so little current that the gate currents of the devices on pg and of the
regulator's pass device are of the same order, and the solution there is ill-conditioned.

The deck had tied bias_en and ldo_en to the ramping supply, which the IP never does, since
the sequencer holds both low until the supply is up. The startup bench now ramps the supply
with the enables low and asserts them at 200 ns, and still times settling from the start of
the ramp. Gear order 2 and trapezoidal integration at 2 and 5 ns then pass at all five
corners, as does the planted preset-switch fault. The bench runs Gear order 2 at 5 ns, and a
stall fails the bench with its log kept.
