Fit deck ends on a collapsed time step
======================================

In a clean-clone CI run of the second release the loop bench stopped at ff_cold in the
second deck of its band fit (band 3, plateaus at 0.3113 and 0.42 V): "Timestep too small;
time = 1.52105e-08, timestep = 1.25e-24". The deck's stop was 15.21046 ns, a sum of
plateau windows that lay off the picosecond grid, and ngspice failed on its very last
point, after the whole plateau had run.

The same deck rerun alone failed the same way (219.6 s of CPU); with only its stop moved
to 15.211 ns it ran through (224.3 s).

Fix: the shared runner rounds a transient's stop up to a whole picosecond, and every
bench that runs the transistor ring (loop, ring, model, regulator and ring restart)
writes its .tran line through it. The reports still judge the run to the stop that the
bench asked for. The ring and model benches, whose stops are sums of plateau lengths,
had passed three clean-clone CI runs at five corners before they took up the rounding.
