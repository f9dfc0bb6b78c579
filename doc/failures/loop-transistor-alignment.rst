Transistor run starts 40 ps away from lock
==========================================

The first ten-cycle run at tt placed the reference edges on the fb edges of a ring-only deck
(bias, ldo, ring and dividers with vctrl on a source) at the corrected lock point, 0.2681 V,
where that deck ran 110 ppm from 3.0 GHz. In the whole top, fb came 38 ps earlier at the
first edge and 60 to 85 ps early afterwards, so the pump sank current every cycle and vctrl
fell from 0.268 V to 0.259 V. The count and the correction sign were right, but the phase
error exceeded the 30 ps that the bench allows for a run started in lock.

The fb edges must be taken from the whole top with the pump disabled and the filter held at
the lock point, which costs 15 ns of the whole deck. This is not done yet.
