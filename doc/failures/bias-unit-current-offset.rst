Unit current offset
===================

The first unit-current loop used an slvt PMOS pair with its input at vref/4 (0.14 V). The
pair's drains sat within 55 mV of its sources, so the pair was in triode, the loop gain was
near one and Ru carried 20 mV less than vref/4 (17.7 uA instead of 20.3 uA at tt). The
pair is now rvt, which lifts the tail node by about 0.1 V, and the output device is a
32-fin slvt whose gate voltage sits near the rvt load's own level.
