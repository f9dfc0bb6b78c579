Preset slowed by the reference filter
=====================================

With the reference filter at 260 kohm and 10 pF, charging the capacitor drew about 2 uA
from the 2 uA reference branch, so vraw and the taps on it sagged by 40 mV and vpre took
15.6 us to settle from power-up. The filter is now 2.6 Mohm and 1 pF (the same corner
frequency) and the preset tap capacitor 0.5 pF, which brings vpre to 5 us from power-up.
A 20-ns maximum step in the startup bench had also shown a false 0.4 us recovery after
preset; a run with a 2 ns maximum step gives 0.10 us, as the Gear run does.
