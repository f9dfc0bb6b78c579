Pump DN current sags at the bottom of the control range
=======================================================

With 4-fin steering switches per unit, the DN current at ff_hot fell 9.8 % from its
value at 0.30 V when vctrl was 0.15 V. The 3-high current-source stack already has
little drain voltage there, and the switch took a further 13 mV at 26 uA per unit. The
DN switches were doubled to 8 fins per unit, which brought the sag at ff_hot down to
7.4 %.
