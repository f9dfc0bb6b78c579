Model's step response lags the pump by a cycle
==============================================

In the second release's first CI run, step_error_pct read 15.4 % at tt, 22.7 % at ff_cold,
20.8 % at ss_cold and 14.2 % at ff_hot, against the 20 % of the model_agreement row. At ff_cold the settling run
corrected 29 ps in the first cycle after the 100 ps step, and the model 7 ps.

Cause: the model took the loop's continuous-time transfer function with a delay of half a
reference period for the sampling. The pump does not spread its charge over the period: it
delivers the whole pulse at the reference edge, so vctrl steps at once by Icp·e·R and then
ramps, and the next fb edge already carries the first correction.

Fix: ringclock/model.py gives the step response in sampled form. The error at edge k+1 is
the step less the phase that the pulses of edges 0 to k have built up by then, each pulse
the error at its edge times Icp, through the filter's impedance in time form. Its test
checks the first correction of one pulse against T·Kvco/N·Icp·e·(R + T/C1) with a small
C2. Read back from the same CI run's logs (the settling runs' errors and the parameters
they printed), the new model gives 2.52 % at tt, 3.61 % at ff_cold, 4.80 % at ss_cold and
2.01 % at ff_hot; the next CI run measures it.
