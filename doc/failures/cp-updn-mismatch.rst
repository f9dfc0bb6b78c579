Pump DN current above UP
========================

The DN legs ran 2 to 4.5 % above the UP legs at 0.30 V. The PMOS copy that feeds the
NMOS reference sees 0.4 V or more across it, against about 0.3 V on the PMOS diode, so
it delivers more than Iu, and the NMOS mirror adds its own drain-bias gain. The copy now
carries two units (40 fins) into a 41-fin NMOS diode, which trims the DN mirror about
2.5 % low. The mismatch at 0.30 V fell to -0.9 % at tt and -2.0 % at ff_hot.
