* ==========================================================================================
* ring_bands.sp : ring bands stepped over the control range
* ==========================================================================================

* Runs band 2 at 0.45 and 0.15 V as it stands, from runs/ring/tt after one tt run of the
* ring bench, which leaves the header, the cells and .spiceinit there. The bench fills in
* its own header, cells, band codes, control schedule and step.
.include "../runs/ring/tt/header.spice"
.include "../runs/ring/tt/cells.spice"
.include "../build/blocks/bias.sp"
.include "../build/blocks/ldo.sp"
.include "../build/blocks/ring.sp"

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

Vctl  vcs 0 pwl(0 0.45 1.05770492e-09 0.45 1.07770492e-09 0.45 1.77344262e-09 0.45 1.79344262e-09 0.15 2.62032787e-09 0.15 2.64032787e-09 0.45)
Rctl  vcs vctrl 10
Cctl  vctrl 0 {2.5e-12*c_scale}

* ------------------------------------------------------------------------------------------
* Band code and enable
* ------------------------------------------------------------------------------------------

Vl0   ls0 0 pwl(0 0)
Rl0   ls0 l0 100
Vl1   ls1 0 pwl(0 {vdd})
Rl1   ls1 l1 100
Vl2   ls2 0 pwl(0 0)
Rl2   ls2 l2 100
Vl3   ls3 0 pwl(0 0)
Rl3   ls3 l3 100
Ven   ens 0 pwl(0 0 3e-10 0 3.2e-10 {vdd})
Ren   ens ring_en 100

* ------------------------------------------------------------------------------------------
* Ring and the divider inputs it drives
* ------------------------------------------------------------------------------------------

Vring vreg vring 0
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
.tran 4e-12 2.641e-09 0 4e-12
.control
run
wrdata ring_bands.txt v(xring.n0) v(ck) v(vreg) v(vref) i(vring)
.endc
.end
