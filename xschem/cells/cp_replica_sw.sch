v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_replica_sw: replica switches, held on} -200 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=ps}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ns}
C {iopin.sym} -200 80 0 0 {name=p3 lab=out}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=ps}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vdd}
T {nfin=4: copy of one up switch} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=out}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=ns}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vss}
T {nfin=8: copy of one down switch} 140 45 0 0 0.15 0.15 {}
