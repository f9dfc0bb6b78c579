* ==========================================================================================
* bias.sp : constant-gm bias, reference, unit current and preset
* ==========================================================================================

.subckt bias vdd vss bias_en iunit_cp ibias_ldo vref vpre

* ------------------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------------------
Xcore bias_en   vraw      enb       pg        ng        rs        vdd  vss  bias_core $ K = 8, 2.4 uA at tt
Rs    rs        vss       {28k*r_scale}

* ------------------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------------------
Xref  pg        dg        vraw      ibias_ldo rd        vdd       vss  bias_ref  $ core current into the diode, 10 uA to the regulator
Rref  vraw      rd        {45k*r_scale}                     $ sets the PTAT share, trimmed for a flat vref
Rm1   rd        dg        {397k*r_scale}                    $ diode VGS times 1.25
Rm2   dg        vss       {1603k*r_scale}                   $ 0.3 uA, small against the branch
Rf    vraw      vref      {2.6meg*r_scale}                  $ 61 kHz with Cf, 95 kHz at fast passives
Cf    vref      vss       {1p*c_scale}                      $ small, so charging it barely loads vraw

* taps
Rd1   vraw      vp        {727.3k*r_scale}                  $ vp = 0.545 vraw
Rd2   vp        vi        {472.7k*r_scale}
Rd3   vi        vss       {400k*r_scale}                    $ vi = vraw / 4
Cp    vp        vss       {0.5p*c_scale}                    $ 0.3 us, keeps the preset quick
Ci    vi        vss       {2p*c_scale}                      $ filters the unit current reference

* ------------------------------------------------------------------------------------------
* Unit current sink and preset buffer
* ------------------------------------------------------------------------------------------
* The loop forces vref/4 across Ru/4, so the output drain works down to about 0.25 V.
Xamp  bias_en   enb       pg        ng        vi        vp        iunit_cp  ug   us   vpre vdd vss bias_amp $ 5 uA tails
Ru    us        vss       {6.875k*r_scale}                  $ Ru/4, Ru = 27.5 kohm for 20 uA
Cu    ug        vss       {0.5p*c_scale}                    $ dominant pole
Cb    vpre      vss       {20p*c_scale}                     $ output pole, dominant

.ends
