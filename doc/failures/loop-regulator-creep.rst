Whole top runs off the fitted lock point at the hot corners
===========================================================

In the second release's first CI run the whole top ran -2444 ppm from the fitted lock point
at ss_hot and -719 ppm at ff_hot, against a bound of 1000 ppm, and the settling run at
ss_hot did not settle.

Cause: every ring deck found its operating point with the ring stopped, so the regulator
started unloaded, and its amplifier took about 10 ns to follow the ring's current: at ss_hot
vreg crept 1.3 mV over that time, while the fit timed each point 1 to 3 ns after the ring
started. Even with the load preset exactly, vreg moved 0.3 to 0.4 mV in the first 5 ns. The
ring's period also follows the divider's twelve states, so a window of six periods read up
to 400 ppm off the mean of a whole cycle.

Fix: each ring deck carries a current source on vreg that stands for the ring's load at the
operating point and ramps off as the ring starts; the fit runs its points as plateaus of
two decks that let vreg settle 5 ns first; each plateau is timed over one whole divider
cycle (loopmeasure.divider_cycle_frequency), and the whole top's fb period between two fb
edges. In the loop bench of the clean-clone CI run the gap fell to -510 ppm at ss_hot
(fit residual 1.17 MHz) and +34 ppm at ff_hot (0.62 MHz), and lies between -288 and 924 ppm
over the five corners. (A scratch script that ran only the band choice, fit and warm-up had
given -529 and -11 ppm first; it was not kept.)
