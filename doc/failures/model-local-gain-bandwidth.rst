Bandwidth from the local gain reaches the row's limit
=====================================================

With Kvco taken as the local slope within 20 mV of each lock point, the model's highest
closed-loop bandwidth is 19.10 MHz at tt (N = 12, band 1, 1.356 per volt), 16.86 MHz at
ss_hot and 19.83 MHz at ff_cold (N = 12, band 3, 1.456 per volt), against the row's 20 MHz.
The three-point parabola had given 13.2 MHz at tt. The drift record
(doc/results/model-band-drift.txt) reads ss_cold N = 12 band 0 at 22.68 MHz and ff_cold
N = 12 band 3 at 20.55 MHz. All figures are from the model on schematic ring decks.

Cause: the ring's curve is S-shaped (see "Ring gain peaks in the middle of the control
range"), and the lock points of the fast bands at N = 11 and 12 lie in its steep part,
where Kvco/f is 1.35 to 1.66 per volt against the plan's 0.8. Over the sweep of ±20 % Kvco and crossed passives at the three CI
corners the bandwidth spans 4.67 to 26.16 MHz, 5.6 to 1, while the plan's window of 4.1 to
14.0 MHz is 3.4 to 1.

Fix, not yet made: Iu·R scaled by about 0.74 (Ru of the bias raised by about 1.36 times,
which leaves the filter's zero where it is) centres the cases without the sweep at 4.38 to
13.69 MHz. The sweep stays wider than the window until the ring's gain is flattened over
its lock points (the linear control of the ring rebuild).
