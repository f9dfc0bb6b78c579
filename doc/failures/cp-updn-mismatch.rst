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
their switches held on, meets at a node that an amplifier (cp_amp) holds at vctrl. The
amplifier adds current to, or takes it from, the 40-fin NMOS reference diode, whose nbias
every DN leg uses, so the fixed 41/40 trim is gone. The amplifier's NMOS input pair has 6
fins, so that its tail node stays low enough at 0.45 V input for the output device to stay
saturated. With 40 fins the replica node fell 74 mV below vctrl at 0.45 V at ss_hot and the
DN legs drew 6 % more than the UP legs there.

The first cut of the loop let the amplifier drive nbias alone, with Cnbias as the loop's
pole. Its operating point did not converge in a loop bench deck at ss_cold (ring at code 0,
vctrl 0.30 V), and the clean-clone CI run voided the loop bench there. With the reference
diode holding nbias, the same deck converges in 3.4 s, and the loop bench's operating points
of codes 0, 1, 3 and 7 converge at all five corners (scratch script, not kept). The loop's
slow pole now sits at the replica node (0.5 pF). After a 0.2 V step of vctrl in 50 ps, which
the amplifier meets at its slew limit, nbias settles to 0.5 mV in 8 to 26 ns without
ringing.

At N = 12 the UP and DN currents now stay within 0.7 % of each other from 0.20 to 0.35 V at
every corner, within 1.3 % at 0.40 V, 2.2 % at 0.15 V and 3.8 % at 0.45 V (ss_hot), against
7.6 and 10.7 % before (scratch sweeps, scripts not kept; pump bench in
doc/results/pump-CORNER.txt at 0.30 V).
