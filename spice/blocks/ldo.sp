* ==========================================================================================
* ldo.sp : PMOS-pass regulator for the ring supply
* ==========================================================================================

.subckt ldo vdd vss ldo_en vref ibias_ldo vreg

* ------------------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------------------
Xamp  ldo_en    ibias_ldo vref      vreg      gp        vdd       vss  ldo_amp   $ 60 uA tail, two-gate stacks for gain

* ------------------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------------------
* The output capacitor holds the 50 MHz output impedance far below the pass device's
* output resistance, which sets the supply rejection. It is chosen over an RC on the ring
* supply because that would cost headroom at full load.
Xpass ldo_en    gp        vreg      vdd                           ldo_pass  $ 1600 fins, 110 mV drop at 5 mA at ss
Cout  vreg      vss       {12n*c_scale}                     $ 40 dB or more at 50 MHz, 58 deg margin at ff_cold

* minimum load
* The pass device leaks more than 0.2 mA at ff_hot, so with the ring stopped vreg would rise
* to vdd and the ring would start from the full supply. The bleed keeps it near vref.
Rbl   vreg      vss       {1.1k*r_scale}                    $ 0.5 mA at tt

.ends
