Warning taken for a failed run
==============================

The simulation runner failed any run whose log held "singular matrix". ngspice prints that
warning during gmin stepping even when the stepping then finds the operating point, so the
pump bench failed at ss_cold and ff_cold with the operating point found. The runner now fails
on errors, aborted runs, a step that collapsed, and unknown nodes or subcircuits, and a test
runs a deck with an unknown subcircuit to show that it still fails.
