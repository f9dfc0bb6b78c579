Wide-flag delay chain singular at ff_cold and short of its threshold
====================================================================

The wide flag of the detector samples each edge flop a fixed delay after its own clock edge,
through a chain of four slow inverters behind ref and another behind fb. The first cut
loaded each one-fin inverter with the gate of a 64-fin nmos whose drain, source and body sat
on vss. A schematic transient of the chain alone stopped at ff_cold before its first step
(timestep too small at the operating point, singular matrix on the internal drain node of
the load device). The same deck ran at tt, ss_hot and ff_hot. A device whose three other
terminals share one node carries no current, and at ff_cold its internal drain node is held
by almost nothing. The chain also came out fast. At tt it
reached the sampler's clock 0.205 ns after ref, and a sweep of the detector and pump
(schematic, tt, 1 ps step) set wide between 130 and 150 ps of phase offset. The same sweep
at a 10 ps step set it at 100 ps already, so the threshold search runs at 2 ps.

Chains of three-, four- and five-high stacks of one-fin devices, with no load, failed at
ff_cold as well, because the off half of each stack leaves nodes held by junction leakage
alone. The load is now the gates of a 32-fin inverter
whose output is driven, which converged at tt, ss_hot, ss_cold, ff_hot and ff_cold. The
chain then reaches the sampler's clock 0.26 ns after ref at tt, 0.21 ns at ff_cold and
0.33 ns at ss_hot. The table gives the loop bench's threshold search, run alone at each
corner on the final cells (schematic, 2 ps step).

.. list-table::
   :header-rows: 1

   * - corner
     - least offset that sets wide, fb late / fb early
     - reset pulse
   * - ff_cold
     - 140 / 140 ps
     - 34.6 ps
   * - tt
     - 165 / 165 ps
     - 44.7 ps
   * - ss_hot
     - 205 / 205 ps
     - 59.3 ps

The samplers read qup and qdn through a one-fin inverter. qup drives both up and upb, so the
added load moves them together. The pump bench at tt (schematic) read a reset pulse of
42.92 ps and an up/upb skew of -7.85 ps, against 42.52 ps and -7.79 ps with the detector
before the flag was added.

The load inverter conducts while its slow input crosses the middle, which costs some supply
current at every edge of ref and fb. The loop bench's transistor run at tt read 1.8725 mW,
against 1.8541 mW in the CI record of 74e4597.

The flag adds 72 devices to the detector, and its slow edges keep the solver busy for about
0.3 ns after every edge of ref and fb. The first 60 ns of the settling deck at tt took 100.2
s of CPU with the flag and 68.6 s with the detector before it, and the whole loop bench at
tt took 3487 s against 2702 s in the clean-clone run of 74e4597 (settling run 1226 s,
transistor run 1352 s). The settling deck's operating point with the flag also needed
source stepping after both gmin methods failed. A sampler of fewer devices and a chain of
fewer, slower stages are the levers left.
