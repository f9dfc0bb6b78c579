v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ab}
C {opin.sym} -300 80 0 0 {name=p3 lab=x}
C {opin.sym} -300 120 0 0 {name=p4 lab=xb}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=xb}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vss}
T {nfin=4: vreg-level gate must overpower N3 at low vreg} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 280 -30 0 0 {name=l_N2_20_-30 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_-20_0 lab=ab}
C {lab_pin.sym} 280 30 0 0 {name=l_N2_20_30 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l_N2_20_0 lab=vss}
T {nfin=4: same as N1} 200 45 0 0 0.15 0.15 {}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 540 -30 0 0 {name=l_N3_20_-30 lab=xb}
C {lab_pin.sym} 500 0 0 0 {name=l_N3_-20_0 lab=x}
C {lab_pin.sym} 540 30 0 0 {name=l_N3_20_30 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l_N3_20_0 lab=vdd}
T {nfin=1: weak cross-coupled pull-up} 460 45 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 800 -30 0 0 {name=l_N4_20_-30 lab=x}
C {lab_pin.sym} 760 0 0 0 {name=l_N4_-20_0 lab=xb}
C {lab_pin.sym} 800 30 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l_N4_20_0 lab=vdd}
T {nfin=1: same as N3} 720 45 0 0 0.15 0.15 {}
