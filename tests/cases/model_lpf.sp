* ==========================================================================================
* model_lpf.sp : loop filter as the model bench reads it
* ==========================================================================================
.subckt lpf vctrl vss preset vpre
R1    vctrl  vcap  {1k*r_scale}
C1    vcap   vss   {150p*c_scale}
C2    vctrl  vss   {2.5p*c_scale}
Nsw   vcap   preset vpre  vss  nmos_slvt l=20n nfin=96
.ends
