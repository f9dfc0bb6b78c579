Preset buffer could not pull down
=================================

The vpre buffer's output stage sourced through a 32-fin PMOS but sank only the 19 uA of a
32-fin mirror. A preset from a high vctrl (0.45 V) therefore drifted down at about 0.1 V per
microsecond and had not settled after 0.4 us at ss_hot. The sink is now 128 fins (76 uA), and
the pump bench's preset from 0.45 V settled to 3 mV in 0.20 to 0.51 us over the five corners.
The pump bench of the second release, with its own bias block, gives 0.14 to 0.57 us
(doc/results/pump-CORNER.txt, make pump-corners). The extra quiescent current costs about 40 uW.
