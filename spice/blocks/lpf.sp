* ==========================================================================================
* lpf.sp : loop filter with preset switch
* ==========================================================================================

.subckt lpf vctrl vss preset vpre

* ------------------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------------------
R1    vctrl  vcap  {1k*r_scale}
C1    vcap   vss   {150p*c_scale}
C2    vctrl  vss   {2.5p*c_scale}

* ------------------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------------------
* The switch sits on C1 rather than on vctrl, because charging C1 through R1 alone would
* take over 1 us to settle at the slow corner. It is a lone nmos because the block has no
* vdd for a complement.
Nsw   vcap   preset vpre  vss  nmos_slvt l=20n nfin=96 asej=8.813e-14 adej=8.813e-14 psej=6.528e-06 pdej=6.528e-06 $ under 150 ohm at 0.665 V gate, 0.3 V

.ends
