v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_inv: inverter on vdd} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=a}
C {opin.sym} -70 -360 0 0 {name=p1 lab=y}
C {iopin.sym} 40 -360 0 0 {name=p2 lab=vdd}
C {iopin.sym} 150 -360 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=2: drives the logic's synchroniser} 50 -210 0 0 0.2 0.2 {}
C {nfet.sym} 560 -200 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin=2: as N1} 610 -210 0 0 0.2 0.2 {}
