Start-up run stalls at ff_cold
==============================

The power-up transient stopped at 49 ns at ff_cold with a time step too small on the
enable inverter's output while the supply ramped. The startup bench now integrates with
Gear, which passes every corner. A trap run with a 2 ns maximum step gives the same preset
settling time at tt.

The stall came back at other corners after the preset buffer's sink was enlarged, and it
moved between corners with the integration method and the maximum step while the waveforms up
to the stall stayed smooth. The bench now tries Gear (order 2) and trapezoidal integration at
a 5 ns and then a 3 ns maximum step, in that fixed order, and reports each stalled try on
stderr. Every corner passes within these four tries (doc/results/startup-CORNER.txt).
