Ring transient stops with a time step too small
===============================================

With the maximum step set to 1/50 of a 1.7 ns period (23 ps), the 17-element band stopped
at 0.55 ns with a time step too small, whichever node ngspice named. An element edge takes
about 15 ps, and the model fails to converge on a step that spans one. The ring benches
cap the maximum step at 10 ps. At ff_cold even 9.6 ps stopped bands 5, 7 and 8 part way,
so the ring bench runs a band that stops once more with half the step.

Note that ngspice then steps at the cap almost everywhere, so the cap sets the accuracy as
well as the cost. Against a 2 ps cap at tt, the 10 ps cap reads band 0 and band 15 low by
1.7 % and 1.4 % at 0.15 V and by 1.8 % and 1.9 % at 0.25 V. The slope between the two
points then reads up to 6 % low (band 15), so reach and Kvco carry that error.
A 2 ps cap costs five times the CPU time.
