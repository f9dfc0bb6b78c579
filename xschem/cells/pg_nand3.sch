v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_nand3: three-input nand on vdd} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=a}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=b}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=c}
C {opin.sym} 150 -360 0 0 {name=p3 lab=y}
C {iopin.sym} -180 -330 0 0 {name=p4 lab=vdd}
C {iopin.sym} -70 -330 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=2: pull-ups in parallel} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 560 -200 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin=2: as N1} 610 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1120 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1140 -230 2 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 sig_type=std_logic lab=c}
C {lab_pin.sym} 1140 -170 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin=2: as N1} 1170 -210 0 0 0.2 0.2 {}
C {nfet.sym} 0 -50 0 0 {name=N4 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin=3: three-high stack} 50 -60 0 0 0.2 0.2 {}
C {nfet.sym} 560 -50 0 0 {name=N5 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 580 -80 2 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 -20 2 0 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 -50 2 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin=3: as N4} 610 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1120 -50 0 0 {name=N6 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 1140 -80 2 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 -50 0 0 {name=l22 sig_type=std_logic lab=c}
C {lab_pin.sym} 1140 -20 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin=3: as N4} 1170 -60 0 0 0.2 0.2 {}
