Regulator offset and phase margin
=================================

The first regulator had single-gate amplifier devices, a 1000-fin pass device and a 3 nF
output capacitor. vreg stood 48 mV above vref at ff_hot because the loop gain could not
move the pass gate far enough, 19 mV below at ss_hot at full load, and the rejection at
50 MHz was 28.8 dB at tt. Raising the capacitor to 8 nF gave the rejection but only 34 deg
of phase margin at ff_cold, where the gate pole came close to a 25 MHz crossover. The
amplifier now uses two-gate stacks and a 60 uA tail, the pass device has 1600 fins and the
output capacitor is 12 nF. The regulator bench then reads vreg within 4.2 mV of vref, at
least 41.8 dB of rejection and at least 59 deg of margin at the five corners.
