Start-up run stalls at ff_cold
==============================

The power-up transient stopped at 49 ns at ff_cold with a time step too small on the
enable inverter's output while the supply ramped. The startup bench now integrates with
Gear, which passes every corner. A trap run with a 2 ns maximum step gives the same preset
settling time at tt.
