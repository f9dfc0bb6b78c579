Pump DN current above UP
========================

The DN legs ran 2 to 4.5 % above the UP legs at 0.30 V. The PMOS copy that feeds the NMOS
reference sees 0.4 V or more across it, against about 0.3 V on the PMOS diode, so it
delivers more than Iu, and the NMOS mirror adds its own drain-bias gain. The copy was then
given two units (40 fins) into a 41-fin NMOS diode, which trimmed the DN mirror about 2.5 %
low. The mismatch at 0.30 V fell to -0.9 % at tt and -2.0 % at ff_hot.

The fixed trim only held near 0.30 V. At N = 12 the UP and DN currents still parted by +7.6
% at 0.15 V and -10.7 % at 0.45 V at ss_hot, and by +5.5 % and -6.5 % at tt, because the UP
sources lose headroom towards vdd while the DN sources gain drain bias. Over the detector's
42 to 56 ps reset overlap that moved the zero-charge phase error from -15.6 ps to +10.3 ps
across the control range (scratch sweep of detector and pump at each corner, 0.15, 0.30 and
0.40 V, its script not kept). The static error of the settling run at ss_hot, 12.19 ps at
0.392 V, came mostly from it (doc/failures/loop-static-error-ss-hot.rst).

The DN bias now comes from a replica loop. A one-unit copy of an UP and a DN source, with
their switches held on, meets at a node that an amplifier (cp_amp) holds at vctrl by setting
nbias, which every DN leg uses. The fixed 40-fin NMOS reference only biases the tails of the
amplifier and the dump buffer. The amplifier's NMOS input pair has 6 fins, so that its tail
node stays low enough at 0.45 V input for the output device to stay saturated. With 40 fins
the replica node fell 74 mV below vctrl at 0.45 V at ss_hot and the DN legs drew 6 % more
than the UP legs there. With 6 fins the replica sits within 13 mV of vctrl from 0.15 to 0.40
V at every corner, and 30 to 43 mV below it at 0.45 V at ss_hot and ff_hot. The loop settles
within 4.4 ns of a 0.2 V step of vctrl at the four outer corners, with no ringing, and
Cnbias (1 pF) sets its dominant pole.
