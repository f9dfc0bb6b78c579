v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {ipin.sym} -300 80 0 0 {name=p3 lab=c}
C {ipin.sym} -300 120 0 0 {name=p4 lab=d}
C {ipin.sym} -300 160 0 0 {name=p5 lab=e}
C {ipin.sym} -300 200 0 0 {name=p6 lab=f}
C {opin.sym} -300 240 0 0 {name=p7 lab=y}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vreg}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vreg}
T {nfin=3: three-high pull-up stack} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 280 -30 0 0 {name=l_N2_20_-30 lab=p1}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_-20_0 lab=b}
C {lab_pin.sym} 280 30 0 0 {name=l_N2_20_30 lab=vreg}
C {lab_pin.sym} 280 0 0 0 {name=l_N2_20_0 lab=vreg}
T {nfin=3: same as N1} 200 45 0 0 0.15 0.15 {}
C {pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 540 -30 0 0 {name=l_N3_20_-30 lab=p2}
C {lab_pin.sym} 500 0 0 0 {name=l_N3_-20_0 lab=c}
C {lab_pin.sym} 540 30 0 0 {name=l_N3_20_30 lab=p1}
C {lab_pin.sym} 540 0 0 0 {name=l_N3_20_0 lab=vreg}
T {nfin=3: same as N1} 460 45 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 800 -30 0 0 {name=l_N4_20_-30 lab=p2}
C {lab_pin.sym} 760 0 0 0 {name=l_N4_-20_0 lab=d}
C {lab_pin.sym} 800 30 0 0 {name=l_N4_20_30 lab=p1}
C {lab_pin.sym} 800 0 0 0 {name=l_N4_20_0 lab=vreg}
T {nfin=3: same as N1} 720 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 130 0 0 {name=l_N5_20_-30 lab=y}
C {lab_pin.sym} -20 160 0 0 {name=l_N5_-20_0 lab=e}
C {lab_pin.sym} 20 190 0 0 {name=l_N5_20_30 lab=p2}
C {lab_pin.sym} 20 160 0 0 {name=l_N5_20_0 lab=vreg}
T {nfin=3: same as N1} -60 205 0 0 0.15 0.15 {}
C {pfet.sym} 260 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 280 130 0 0 {name=l_N6_20_-30 lab=y}
C {lab_pin.sym} 240 160 0 0 {name=l_N6_-20_0 lab=f}
C {lab_pin.sym} 280 190 0 0 {name=l_N6_20_30 lab=p2}
C {lab_pin.sym} 280 160 0 0 {name=l_N6_20_0 lab=vreg}
T {nfin=3: same as N1} 200 205 0 0 0.15 0.15 {}
C {nfet.sym} 520 160 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 540 130 0 0 {name=l_N7_20_-30 lab=y}
C {lab_pin.sym} 500 160 0 0 {name=l_N7_-20_0 lab=a}
C {lab_pin.sym} 540 190 0 0 {name=l_N7_20_30 lab=n0}
C {lab_pin.sym} 540 160 0 0 {name=l_N7_20_0 lab=vss}
T {nfin=2: y = not (a.b + c.d + e.f)} 460 205 0 0 0.15 0.15 {}
C {nfet.sym} 780 160 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 800 130 0 0 {name=l_N8_20_-30 lab=n0}
C {lab_pin.sym} 760 160 0 0 {name=l_N8_-20_0 lab=b}
C {lab_pin.sym} 800 190 0 0 {name=l_N8_20_30 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l_N8_20_0 lab=vss}
T {nfin=2: two-high stack} 720 205 0 0 0.15 0.15 {}
C {nfet.sym} 0 320 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 290 0 0 {name=l_N9_20_-30 lab=y}
C {lab_pin.sym} -20 320 0 0 {name=l_N9_-20_0 lab=c}
C {lab_pin.sym} 20 350 0 0 {name=l_N9_20_30 lab=n1}
C {lab_pin.sym} 20 320 0 0 {name=l_N9_20_0 lab=vss}
T {nfin=2: two-high stack} -60 365 0 0 0.15 0.15 {}
C {nfet.sym} 260 320 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 280 290 0 0 {name=l_N10_20_-30 lab=n1}
C {lab_pin.sym} 240 320 0 0 {name=l_N10_-20_0 lab=d}
C {lab_pin.sym} 280 350 0 0 {name=l_N10_20_30 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l_N10_20_0 lab=vss}
T {nfin=2: two-high stack} 200 365 0 0 0.15 0.15 {}
C {nfet.sym} 520 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 540 290 0 0 {name=l_N11_20_-30 lab=y}
C {lab_pin.sym} 500 320 0 0 {name=l_N11_-20_0 lab=e}
C {lab_pin.sym} 540 350 0 0 {name=l_N11_20_30 lab=n2}
C {lab_pin.sym} 540 320 0 0 {name=l_N11_20_0 lab=vss}
T {nfin=2: two-high stack} 460 365 0 0 0.15 0.15 {}
C {nfet.sym} 780 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 800 290 0 0 {name=l_N12_20_-30 lab=n2}
C {lab_pin.sym} 760 320 0 0 {name=l_N12_-20_0 lab=f}
C {lab_pin.sym} 800 350 0 0 {name=l_N12_20_30 lab=vss}
C {lab_pin.sym} 800 320 0 0 {name=l_N12_20_0 lab=vss}
T {nfin=2: two-high stack} 720 365 0 0 0.15 0.15 {}
