Band-choice probe too short for the slow bands
==============================================

In a clean-clone CI run of the second release the loop bench stopped at tt on its first
probe: "fewer than two rising edges after the start time". The probes had been cut to a
0.3 ns settle and a 1 ns window, and band 7 runs at about 2 GHz at tt, so the window could
hold a single rising edge. Runs at ss_hot and ff_hot had passed by the phase of their edges.

Fix: the window is 2.5 ns, two whole periods of the slowest band at the preset at ss_cold
(about 0.95 GHz), so that it holds two rising edges wherever the bisection lands.
