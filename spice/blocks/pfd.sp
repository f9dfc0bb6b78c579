* ==========================================================================================
* pfd.sp : tri-state phase-frequency detector
* ==========================================================================================

.subckt pfd vdd vss ref fb up upb dn dnb wide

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

* ------------------------------------------------------------------------------------------
* Wide flag
* ------------------------------------------------------------------------------------------
* Each sampler reads its edge flop a fixed delay after that flop's clock edge, so a pulse
* still high then is a wide one, and wide holds until the sampler's next edge. The delay
* runs from ref and fb, not from the pulse, because a slow chain would swallow the short
* pulses of lock. The samplers tap qup and qdn, which drive up and upb alike, so the added
* load moves both together.
Xwr1  ref   wr1   vdd vss pfd_delay
Xwr2  wr1   wr2   vdd vss pfd_delay
Xwr3  wr2   wr3   vdd vss pfd_delay
Xwr4  wr3   wr4   vdd vss pfd_delay
Xwf1  fb    wf1   vdd vss pfd_delay
Xwf2  wf1   wf2   vdd vss pfd_delay
Xwf3  wf2   wf3   vdd vss pfd_delay
Xwf4  wf3   wf4   vdd vss pfd_delay

* samplers, low when their pulse outlasts the delay
Xwup  wr4   qup   upend vdd vss pfd_dff
Xwdn  wf4   qdn   dnend vdd vss pfd_dff
Xwide upend dnend wide  vdd vss pfd_nand2
.ends
