v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_switch: hysteresis switch} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=drain}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=gate}
C {iopin.sym} 40 -360 0 0 {name=p2 lab=vss}
C {nfet.sym} 0 -200 0 0 {name=N1 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin=2: a few kohm, under 0.3 % of R4} 50 -210 0 0 0.2 0.2 {}
