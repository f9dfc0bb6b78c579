v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {opin.sym} -300 40 0 0 {name=p2 lab=y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vreg}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vreg}
T {nfin=2: internal vreg gate, light fanout} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 280 -30 0 0 {name=l_N2_20_-30 lab=y}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_-20_0 lab=a}
C {lab_pin.sym} 280 30 0 0 {name=l_N2_20_30 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l_N2_20_0 lab=vss}
T {nfin=2: matches the pull-up at 0.55 V} 200 45 0 0 0.15 0.15 {}
