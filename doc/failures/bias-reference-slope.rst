Reference slope with a single diode
===================================

The first reference put the core current through Rref and one diode-connected device.
On this kit a diode's VGS extrapolates to about 0.47 V at 0 K, so a flat reference lands
near 0.47 V, and a 0.55 V reference needs so much I·Rref that it rose by about 45 mV from
-40 to 105 °C at ss and by 67 mV at ff (0.530 to 0.610 V over the corners). The diode's
VGS is now multiplied by 1.25 with a resistive divider from drain to gate, and Rref was cut
to 45 kohm. The regulator bench then reads 0.548 to 0.560 V at the five corners.
