Regulator unstable on a buildable output capacitor
==================================================

The regulator of the first release met its rejection only through an ideal 12 nF output
capacitor. AC runs of the schematic at tt with 300 pF in its place and a resistor load beside
the 0.5 mA bleed gave 24 deg of phase margin at 1.5 mA (unity gain at 166 MHz) and 51 deg
with no load, because the gate pole of the 1600-fin pass device fell below the crossover.
Rejection at 50 MHz was 30 to 32 dB.

A 5 ohm resistor in series with 260 pF, with 40 pF directly on vreg, adds a zero near
120 MHz and brought the margin at tt above 60 deg. At 0.665 V this was not enough. The
two-gate stacks of the amplifier held the pass gate between about 0.40 and 0.55 V at
ss_hot, so with up to 2.5 mA of load the loop gain fell to 23 to 28 dB at DC and to about 2
at 50 MHz, and the rejection to 22 to 30 dB. With about 100 mV across it the pass device is close
to triode there and alone gives only 16 to 22 dB.

The amplifier now has single gates, an rvt input pair that lowers the tail and so the lowest
gate voltage, and a 120 uA tail that raises its gain at 50 MHz. The pass device grows from
1600 to 2000 fins, which keeps the gate above 0.38 V with 3 mA at ss and adds about 1.5 dB
at ss_hot. AC runs with 0 to 3 mA of resistor load then give 55 to 104 deg of margin at the
five corners and at least 36.7 dB of rejection with 1 mA. At ss_hot the rejection falls to
32.9 dB with 2 mA and 29.5 dB with 3 mA, because the pass device's output conductance grows
with its current. The figures with the ring as the load are in the regulator results.
