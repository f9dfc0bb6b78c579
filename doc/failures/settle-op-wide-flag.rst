Settling deck without an operating point at ff_cold
===================================================

The clean-clone CI run of commit 3e54ecf, the first with the detector's wide flag in the
settling deck, met every row at tt and ss_hot, but the loop bench exited with 1 at ff_cold
and signoff ended SIGNOFF FAIL with lock_every_corner and model_agreement without a value
there. The settling deck's log read:

.. code-block:: text

   Warning: Dynamic gmin stepping failed
   Warning: True gmin stepping failed
   Warning: source stepping failed
   Error: Transient op failed, timestep too small
   Error: The operating point could not be simulated successfully.

Every node voltage read NaN after the last try. The same deck's operating point, run alone,
was found in 1.3 s with the detector of the second release, and failed again with only one
of the flag's delay cells added to it, with the flag's load inverters taken out, with
nodesets on the samplers' latches, and with nodesets on every node from the earlier
detector's solution. More gmin or source steps and a larger gmin did not help either. The
deck sat on the edge of convergence, and any added device at the detector tipped it over.

A shunt of 1 GOhm from every node to ground (``.options rshunt=1e9``) lets dynamic gmin
stepping converge at ff_cold, and the operating point is found at tt and ss_hot as well (by
source stepping). A 10 GOhm shunt converged at ff_cold only by source stepping. In a 30 ns
run at tt the shunt cost 2 % more CPU. Its 0.3 nA at vctrl moves the loop's static phase by
about 6 fs against the pump's 200 uA, but it moves the early acquisition: at tt vctrl read
0.421 V 10 ns into the run against 0.318 V without it, so the settling figures of later runs
differ from those of the earlier record.
