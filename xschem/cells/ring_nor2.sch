v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_nor2: two-input nor on vreg} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=a}
C {ipin.sym} -90 -360 0 0 {name=p1 lab=b}
C {opin.sym} -180 -330 0 0 {name=p2 lab=y}
C {iopin.sym} -180 -300 0 0 {name=p3 lab=vreg}
C {iopin.sym} -90 -300 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -250 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -280 2 0 {name=l5 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -220 2 0 {name=l7 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 -250 2 0 {name=l8 sig_type=std_logic lab=vreg}
T {nfin=2: static decode only} 50 -260 0 0 0.2 0.2 {}
C {pfet.sym} 0 -150 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -180 2 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 -120 2 0 {name=l11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -150 2 0 {name=l12 sig_type=std_logic lab=vreg}
T {nfin=2: static decode only} 50 -160 0 0 0.2 0.2 {}
C {nfet.sym} 0 -50 0 0 {name=N3 model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin=1: static decode only} 50 -60 0 0 0.2 0.2 {}
C {nfet.sym} 300 -50 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 320 -80 2 0 {name=l17 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -50 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -20 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -50 2 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin=1: static decode only} 350 -60 0 0 0.2 0.2 {}
