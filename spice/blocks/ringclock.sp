* ==========================================================================================
* ringclock.sp : PLL clock IP, every analog block
* ==========================================================================================

.subckt ringclock vdd vss ref bias_en ldo_en ring_en l0 l1 l2 l3 n0 n1 n2 n3 m0 m1 cp_en
+ preset out_en ck_out vreg_ok wide

* ------------------------------------------------------------------------------------------
* Bias and regulator
* ------------------------------------------------------------------------------------------
xbias   vdd vss bias_en iunit_cp ibias_ldo vref vpre                   bias    $ Iu and the references
xldo    vdd vss ldo_en vref ibias_ldo vreg                             ldo     $ supply of every ring-rate block
xpgood  vdd vss ldo_en ibias_ldo vpre vreg vreg_ok                     pgood   $ vreg within its window

* ------------------------------------------------------------------------------------------
* Oscillator and dividers
* ------------------------------------------------------------------------------------------
xring   vreg vss vctrl ring_en l0 l1 l2 l3 ck                          ring    $ band set by L
xfbdiv  vreg vdd vss ck n0 n1 n2 n3 fb                                 fbdiv   $ N = 6 to 12
xoutdiv vreg vdd vss ck m0 m1 out_en ck_out                            outdiv  $ M = 2 to 16, 20 fF load

* ------------------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------------------
xpfd    vdd vss ref fb up upb dn dnb wide                              pfd     $ wide to the lock test
xcp     vdd vss up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl         cp      $ N legs of Iu
xlpf    vctrl vss preset vpre                                          lpf     $ preset from vpre

.ends ringclock
