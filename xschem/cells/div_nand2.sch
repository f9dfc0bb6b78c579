v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {opin.sym} -300 80 0 0 {name=p3 lab=y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vreg}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vreg}
T {nfin=2: static control-rate gate} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 280 -30 0 0 {name=l_N2_20_-30 lab=y}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_-20_0 lab=b}
C {lab_pin.sym} 280 30 0 0 {name=l_N2_20_30 lab=vreg}
C {lab_pin.sym} 280 0 0 0 {name=l_N2_20_0 lab=vreg}
T {nfin=2: same as N1} 200 45 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 540 -30 0 0 {name=l_N3_20_-30 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l_N3_-20_0 lab=a}
C {lab_pin.sym} 540 30 0 0 {name=l_N3_20_30 lab=s1}
C {lab_pin.sym} 540 0 0 0 {name=l_N3_20_0 lab=vss}
T {nfin=3: two-high stack} 460 45 0 0 0.15 0.15 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 800 -30 0 0 {name=l_N4_20_-30 lab=s1}
C {lab_pin.sym} 760 0 0 0 {name=l_N4_-20_0 lab=b}
C {lab_pin.sym} 800 30 0 0 {name=l_N4_20_30 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l_N4_20_0 lab=vss}
T {nfin=3: same stack as N3} 720 45 0 0 0.15 0.15 {}
