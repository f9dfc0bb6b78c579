* ==========================================================================================
* pfd.sp : tri-state phase-frequency detector
* ==========================================================================================

.subckt pfd vdd vss ref fb up upb dn dnb

* ------------------------------------------------------------------------------------------
* Edge flops
* ------------------------------------------------------------------------------------------
Xflop_up ref clrb qup vdd vss pfd_flop
Xflop_dn fb  clrb qdn vdd vss pfd_flop

* ------------------------------------------------------------------------------------------
* Reset with delay
* ------------------------------------------------------------------------------------------
* Both flops stay set for the whole reset path, so a zero phase error still gives a short
* pulse on up and dn together, which keeps the pump out of its dead zone.
Xreset  qup qdn rst0 vdd vss pfd_nand2
Xdelay1 rst0   rst1 vdd vss pfd_inv
Xdelay2 rst1   clrb vdd vss pfd_drv

* ------------------------------------------------------------------------------------------
* Matched outputs
* ------------------------------------------------------------------------------------------
* The complement passes an always-on transmission gate where the true output passes an
* inverter, so up and upb (dn and dnb) switch together.
Xup1  qup  up1  vdd vss pfd_inv
Xup2  up1  up   vdd vss pfd_drv
Xupb1 qup  upb1 vdd vss pfd_pass
Xupb2 upb1 upb  vdd vss pfd_drv
Xdn1  qdn  dn1  vdd vss pfd_inv
Xdn2  dn1  dn   vdd vss pfd_drv
Xdnb1 qdn  dnb1 vdd vss pfd_pass
Xdnb2 dnb1 dnb  vdd vss pfd_drv
.ends
