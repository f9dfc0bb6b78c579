Ring supply gain stopped on an end band at ss_hot
=================================================

At ss_hot the RTL's search for N = 12 keeps band 0, an end band, which the band decks also
run at 0.30 V. The lock point's first estimate took that plateau (3.2499 GHz at a 4 ps step)
beside the search probe at vpre (3.2585 GHz at 0.2997 V and 2 ps), and the two points 0.3 mV
apart ran the wrong way, so the tuning module refused them and the whole ring bench exited 1
before it printed a figure. The log of that run on commit 78c344f is
doc/results/ring-ss_hot-78c344f-failed.txt. tt and ff_cold keep bands 1 and 3, which have no
plateau at 0.30 V, and ran through.

The estimate now drops a band plateau that lies within 10 mV of the probe, so the probe
stands for the band there. A test holds an end band whose 0.30 V plateau reads 0.3 % slow
against a probe at 0.2997 V.
