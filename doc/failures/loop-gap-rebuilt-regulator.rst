Whole top off the fitted lock point with the rebuilt reference and regulator
============================================================================

The rebuilt reference (vref near 0.40 V, cascoded core) and regulator (vreg = 1.375 vref,
1400-fin lvt pass device, discharge switch, no bleed) were joined on a trial branch and the
loop bench was run on them at tt and ff_cold outside CI, on the commits named in the record
(doc/results/loop-tt-rebuilt-regulator-trial.txt and
doc/results/loop-ff_cold-rebuilt-regulator-trial.txt, whose first lines say what each ran). Every stage ran and the settling run locked (step_error_pct 6.42 % at tt),
but the whole transistor top ran -1142 ppm (tt) and -1077 ppm (ff_cold) off the reference at
the settling run's lock point, against the bench's bound of 1000 ppm, so locked read 0 at
both corners. On the shipped regulator the same gap is -41 ppm at tt and +157 ppm at ff_cold
(CI record doc/results/ci-run.txt). The settling run's lock point also lay 6.2 mV beyond the
fit's plateaus at tt, against 0.4 mV on the shipped regulator.

The cause has not been found. The fit deck read vreg at 0.5413 to 0.5422 V under 1.24 to
1.36 mA, and the top's run is not printed with its own vreg, so a vreg difference of about
0.4 mV (1142 ppm through the ring's supply gain of about 1.65 %/%) between the fit and the
top cannot be ruled in or out from the log. Two causes are candidates, each untested: the
new amplifier's slower settling of vreg after the ring starts (the creep that
doc/failures/loop-regulator-creep.rst describes for the second release), and the top's extra
load of the dividers on vreg against the fit deck's current source. Next: print vreg in the
top's timed cycle beside the fit's, and rerun the fit with the new regulator's settling time.

The rebuilt reference and regulator therefore stay on their branches, and main keeps the
shipped blocks.
