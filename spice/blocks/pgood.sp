* ==========================================================================================
* pgood.sp : power-good comparator on vreg
* ==========================================================================================

.subckt pgood vdd vss ldo_en ibias_ldo vpre vreg vreg_ok

* ------------------------------------------------------------------------------------------
* Divider on vreg
* ------------------------------------------------------------------------------------------
* The tap puts the falling threshold at 1.712 vpre and, with R4 switched in while vreg_ok
* is low, the rising one at 1.768 vpre, 91.6 % and 94.5 % of the final vreg at tt. The
* ratios hold over corners because every resistor scales alike.
R1    vreg      tap       {83.18k*r_scale}                  $ 200 kohm in all, 2.8 uA at tt
R3    tap       vss       {116.82k*r_scale}                 $ tap = 0.5841 vreg
R4    tap       sw        {1485k*r_scale}                   $ tap = 0.5656 vreg with the switch on
Xsw   sw        nok       vss                               pg_switch     $ on while vreg_ok is low

* ------------------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------------------
* A preset from a high vctrl pushes vpre up by 0.12 V for about 0.13 us at half height, and
* the filter keeps the threshold's rise under 4 %. Early in power-up the filtered vpre lags
* vref, and vreg_ok rises about 0.8 us after the enables with vreg at a quarter of its
* target. The sequencer's counted regulator wait covers that time.
Rf    vpre      ref       {8meg*r_scale}                    $ 2 us with Cf
Cf    ref       vss       {0.25p*c_scale}                   $ area, the input pair's gate current drops 0.2 mV in Rf at tt

* ------------------------------------------------------------------------------------------
* Comparator and output
* ------------------------------------------------------------------------------------------
Xamp  ibias_ldo tap       ref       raw       sense     vdd       vss  pg_amp   $ 5 uA tail, 2.5 uA output
Rs    vdd       sense     {1meg*r_scale}                    $ 0.7 uA, below the 2.5 uA sense sink

* Without bias current the comparator's output is set by leakage, so vreg_ok also waits for
* the sense sink to pull its node low.
Xsense sense    biased    vdd       vss                     pg_inv
Xgate raw       ldo_en    biased    nok       vdd  vss      pg_nand3
Xout  nok       vreg_ok   vdd       vss                     pg_inv

.ends
