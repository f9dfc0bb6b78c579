Regulator output floats up with the ring stopped
================================================

With no load on vreg the regulator could not hold its output. The 1600-fin slvt pass device
leaks more than 0.2 mA at ff_hot even with its gate near vdd, and the error amplifier cannot
pull the gate all the way to vdd, so vreg rose to vdd at every corner (0.700 V at tt, 0.735 V
at ff_hot) whenever the ring was stopped. The ring then started from the full supply, and its
own bench needed an ideal preload to find an operating point near 0.55 V.

A 1.1 kohm bleed resistor from vreg to vss is now placed in the regulator (0.5 mA at tt). A
DC sweep of load current from 0 to 0.2 mA then gives vreg 7 mV above vref at tt and 20 mV
above vref at ff_hot with no other load. The bleed adds 0.35 mW at tt and is carried by the
pass device on top of the full load.

The extra pass current lowers the pass device's output resistance. With the resistor load the
regulator bench reads 40.3 dB of rejection at 50 MHz at ss_hot (41.8 dB before) and 58.1 deg
of phase margin at ff_cold (59.3 deg before).
