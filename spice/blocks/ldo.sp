* ==========================================================================================
* ldo.sp : PMOS-pass regulator for the ring supply
* ==========================================================================================

.subckt ldo vdd vss ldo_en vref ibias_ldo vreg

* ------------------------------------------------------------------------------------------
* Error amplifier and pass device
* ------------------------------------------------------------------------------------------
Xamp  ldo_en    ibias_ldo vref      vreg      gp        vdd       vss  ldo_amp   $ 120 uA tail, single gates for range at 0.665 V
Xpass ldo_en    gp        vreg      vdd                           ldo_pass  $ 2000 fins, 3 mA at 110 mV drop at ss

* ------------------------------------------------------------------------------------------
* Output capacitance
* ------------------------------------------------------------------------------------------
* With about 100 mV across it at ss the pass device is close to triode, and with 1 to 2 mA of
* load it gives only 20 to 27 dB at 50 MHz by itself, so the loop must still have gain there.
* Rz puts a zero near 120 MHz that lets the loop cross at 200 to 700 MHz. Cd carries the
* ring's cycle current, which would otherwise develop its ripple across Rz.
Cd    vreg      vss       {40p*c_scale}                     $ 1 ohm at 4 GHz
Rz    vreg      vz        {5*r_scale}                       $ zero at 120 MHz, costs 0.5 dB at 50 MHz
Cz    vz        vss       {260p*c_scale}                    $ 300 pF in all with Cd

* ------------------------------------------------------------------------------------------
* Minimum load
* ------------------------------------------------------------------------------------------
* The pass device leaks more than 0.2 mA at ff_hot, so with the ring stopped vreg would rise
* to vdd and the ring would start from the full supply. The bleed keeps it near vref.
Rbl   vreg      vss       {1.1k*r_scale}                    $ 0.5 mA at tt

.ends
