v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_nand2f: two-input nand with a starved foot} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=a}
C {ipin.sym} -90 -360 0 0 {name=p1 lab=b}
C {ipin.sym} 0 -360 0 0 {name=p2 lab=vctrl}
C {opin.sym} -180 -330 0 0 {name=p3 lab=y}
C {iopin.sym} -180 -300 0 0 {name=p4 lab=vreg}
C {iopin.sym} -90 -300 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=96 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -170 2 0 {name=l8 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 -200 2 0 {name=l9 sig_type=std_logic lab=vreg}
T {nfin=96: rise as fast as the delay element} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=N2 model=pmos_lvt l=20n nfin=96 delvtrand=0}
C {lab_pin.sym} 20 -130 2 0 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -70 2 0 {name=l12 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 -100 2 0 {name=l13 sig_type=std_logic lab=vreg}
T {nfin=96: rise as fast as the delay element} 50 -110 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=192 delvtrand=0}
C {lab_pin.sym} 20 -30 2 0 {name=l14 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 2 0 {name=l16 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 0 2 0 {name=l17 sig_type=std_logic lab=vss}
T {nfin=192: a is the static enable} 50 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=192 delvtrand=0}
C {lab_pin.sym} 20 70 2 0 {name=l18 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 130 2 0 {name=l20 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 100 2 0 {name=l21 sig_type=std_logic lab=vss}
T {nfin=192: b is the ring input, next to the foot} 50 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_slvt l=20n nfin=48 delvtrand=0}
C {lab_pin.sym} 20 170 2 0 {name=l22 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 230 2 0 {name=l24 sig_type=std_logic lab=fixed}
C {lab_pin.sym} 20 200 2 0 {name=l25 sig_type=std_logic lab=vss}
T {nfin=48, two-gate stack: fixed floor of the fall current} 50 190 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=N6 model=nmos_slvt l=20n nfin=48 delvtrand=0}
C {lab_pin.sym} 20 270 2 0 {name=l26 sig_type=std_logic lab=fixed}
C {lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 330 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l29 sig_type=std_logic lab=vss}
T {second gate of the fixed stack, against flicker} 50 290 0 0 0.2 0.2 {}
C {nfet.sym} 400 -200 0 0 {name=N7 model=nmos_slvt l=20n nfin=96 delvtrand=0}
C {lab_pin.sym} 420 -230 2 0 {name=l30 sig_type=std_logic lab=foot}
C {lab_pin.sym} 380 -200 0 0 {name=l31 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 -170 2 0 {name=l32 sig_type=std_logic lab=tuned}
C {lab_pin.sym} 420 -200 2 0 {name=l33 sig_type=std_logic lab=vss}
T {nfin=96, two-gate stack: tuned share of the fall current} 450 -210 0 0 0.2 0.2 {}
C {nfet.sym} 400 -100 0 0 {name=N8 model=nmos_slvt l=20n nfin=96 delvtrand=0}
C {lab_pin.sym} 420 -130 2 0 {name=l34 sig_type=std_logic lab=tuned}
C {lab_pin.sym} 380 -100 0 0 {name=l35 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 -70 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -100 2 0 {name=l37 sig_type=std_logic lab=vss}
T {second gate of the tuned stack, against flicker} 450 -110 0 0 0.2 0.2 {}
T {Every instance has its own foot, and the ring input sits next to it, so no other node feeds the fall.} -200 460 0 0 0.25 0.25 {}
