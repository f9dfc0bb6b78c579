* ==========================================================================================
* ring_supply.sp : one ring band on a stepped supply
* ==========================================================================================

* Runs band 2 at 0.30 V with its supply 1 % above vreg, from runs/ring/tt after one tt run
* of the ring bench. The bench fills in its own header, cells, band code, follow, control
* and supply schedules and step. With follow=1 vctrl is held at the bias's vpre plus the
* control schedule, as the preset holds it during the band search.
.include "../runs/ring/tt/header.spice"
.include "../runs/ring/tt/cells.spice"
.include "../build/blocks/bias.sp"
.include "../build/blocks/ldo.sp"
.include "../build/blocks/ring.sp"

.param l0=0 l1=1 l2=0 l3=0 follow=0

* ------------------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------------------

Vsup  vdd 0 {vdd}
Xbias vdd 0 vdd iu ibias vref vpre bias
Xldo  vdd 0 vdd vref ibias vreg ldo
Npd   iu iu vdd vdd pmos_lvt l=20n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07

* ------------------------------------------------------------------------------------------
* Control voltage on the filter's shunt capacitor
* ------------------------------------------------------------------------------------------

Epre  vfollow 0 vpre 0 {follow}
Vctl  vcs vfollow pwl(0 0.30)
Rctl  vcs vctrl 10
Cctl  vctrl 0 {2.5e-12*c_scale}

* ------------------------------------------------------------------------------------------
* Band code and enable
* ------------------------------------------------------------------------------------------

Vl0   ls0 0 {vdd*l0}
Rl0   ls0 l0 100
Vl1   ls1 0 {vdd*l1}
Rl1   ls1 l1 100
Vl2   ls2 0 {vdd*l2}
Rl2   ls2 l2 100
Vl3   ls3 0 {vdd*l3}
Rl3   ls3 l3 100
Ven   ens 0 pwl(0 0 3e-10 0 3.2e-10 {vdd})
Ren   ens ring_en 100

* ------------------------------------------------------------------------------------------
* Ring on a stepped supply, and the divider inputs it drives
* ------------------------------------------------------------------------------------------

* The step sits between the regulator and the ring alone, so the divider loads stay on vreg.
Vstep vring vreg pwl(0 0.00558)
Xring vring 0 vctrl ring_en l0 l1 l2 l3 ck ring
Cck   ck 0 {2e-15*c_scale}
Nlp1  y1 ck vreg vreg pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nln1  y1 ck 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nlp2  y2 ck vreg vreg pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07
Nln2  y2 ck 0 0 nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07

* ------------------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------------------

* A 10 GOhm shunt on every node keeps the operating point out of NaN at ss_cold, where
* some stack nodes are held by junction leakage alone.
.options method=trap rshunt=1e10
.tran 2e-12 1.6e-09 0 2e-12
.control
run
wrdata ring_supply.txt v(xring.n0) v(vring) v(vctrl)
.endc
.end
