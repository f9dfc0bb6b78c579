* ==========================================================================================
* lpf.sp : loop filter with preset switch
* ==========================================================================================

.subckt lpf vctrl vss preset vpre

* ------------------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------------------
R1    vctrl  vcap  {680*r_scale}                     $ with Icp, centres the local-gain bandwidths on 3 to 20 MHz
C1    vcap   vss   {166p*c_scale}                     $ zero at 1.41 MHz with R1, inside the capacitance budget
C2    vctrl  vss   {2.5p*c_scale}                     $ pole at 95 MHz, filters the pump's pulses

* ------------------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------------------
* The switch sits on C1 rather than on vctrl, because charging C1 through R1 alone would
* take over 1 us to settle at the slow corner. It is a lone nmos because the block has no
* vdd for a complement.
Xsw   vcap   preset vpre  vss  lpf_preset                                       $ under 150 ohm at 0.665 V gate, 0.3 V

.ends
