Transistor run starts 40 ps away from lock
==========================================

The first ten-cycle run at tt placed the reference edges on the fb edges of a ring-only deck
(bias, ldo, ring and dividers with vctrl on a source) at the corrected lock point, 0.2681 V,
where that deck ran 110 ppm from 3.0 GHz. In the whole top, fb came 38 ps earlier at the
first edge and 60 to 85 ps early afterwards, so the pump sank current every cycle and vctrl
fell from 0.268 V to 0.259 V. The count and the correction sign were right, but the phase
error exceeded the 30 ps that the bench allows for a run started in lock.

The ten-cycle run now begins as a warm-up of the whole top itself, with the pump disabled,
the filter held at the lock point from the settling run and ref held low. The same ngspice
process pauses after three fb edges, the reference and pump-enable sources are then altered
so that reference edge 0 meets the predicted next fb edge, and the run resumes. In that
warm-up at tt the fb period was 3998 to 4000 ps from the first period on, 172 ppm from the
target at 0.2636 V, so the ring-only deck, not the warm-up of the ring, caused the offset.

A first run of this scheme read a steady -11 ps at every edge before the step. The source
edge takes 20 ps, so ref crossed vdd/2 10 ps after the predicted time. The source now starts
each edge half its rise early.

The fitted lock point can still miss the whole top by more than 1000 ppm. At tt the settling
run locked at 0.2652 V, where the warm-up read a fb period of 3990.6 ps (+2360 ppm), because
the band fit uses ring-only runs of 3.6 ns. The bench then moves vctrl by the fitted gain
once and warms up again, which read -134 ppm at 0.2633 V and costs about 110 s at tt.
