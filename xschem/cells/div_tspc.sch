v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d}
C {opin.sym} -300 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vreg}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vreg}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vreg}
T {nfin=2: input stack, transparent while ck is low} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 280 -30 0 0 {name=l_N2_20_-30 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l_N2_-20_0 lab=ck}
C {lab_pin.sym} 280 30 0 0 {name=l_N2_20_30 lab=s1}
C {lab_pin.sym} 280 0 0 0 {name=l_N2_20_0 lab=vreg}
T {nfin=2: same stack as N1} 200 45 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 540 -30 0 0 {name=l_N9_20_-30 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l_N9_-20_0 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l_N9_20_0 lab=vss}
T {nfin=2: input pull-down} 460 45 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 800 -30 0 0 {name=l_N3_20_-30 lab=y}
C {lab_pin.sym} 760 0 0 0 {name=l_N3_-20_0 lab=ck}
C {lab_pin.sym} 800 30 0 0 {name=l_N3_20_30 lab=vreg}
C {lab_pin.sym} 800 0 0 0 {name=l_N3_20_0 lab=vreg}
T {nfin=2: precharge of y in the low phase} 720 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=N4 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 130 0 0 {name=l_N4_20_-30 lab=y}
C {lab_pin.sym} -20 160 0 0 {name=l_N4_-20_0 lab=x}
C {lab_pin.sym} 20 190 0 0 {name=l_N4_20_30 lab=s2}
C {lab_pin.sym} 20 160 0 0 {name=l_N4_20_0 lab=vss}
T {nfin=3: fast discharge of y keeps the output dip short} -60 205 0 0 0.15 0.15 {}
C {nfet.sym} 260 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 280 130 0 0 {name=l_N5_20_-30 lab=s2}
C {lab_pin.sym} 240 160 0 0 {name=l_N5_-20_0 lab=ck}
C {lab_pin.sym} 280 190 0 0 {name=l_N5_20_30 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l_N5_20_0 lab=vss}
T {nfin=3: same stack as N4} 200 205 0 0 0.15 0.15 {}
C {pfet.sym} 520 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 540 130 0 0 {name=l_N6_20_-30 lab=qb}
C {lab_pin.sym} 500 160 0 0 {name=l_N6_-20_0 lab=y}
C {lab_pin.sym} 540 190 0 0 {name=l_N6_20_30 lab=vreg}
C {lab_pin.sym} 540 160 0 0 {name=l_N6_20_0 lab=vreg}
T {nfin=2: output pull-up} 460 205 0 0 0.15 0.15 {}
C {nfet.sym} 780 160 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 800 130 0 0 {name=l_N7_20_-30 lab=qb}
C {lab_pin.sym} 760 160 0 0 {name=l_N7_-20_0 lab=ck}
C {lab_pin.sym} 800 190 0 0 {name=l_N7_20_30 lab=s3}
C {lab_pin.sym} 800 160 0 0 {name=l_N7_20_0 lab=vss}
T {nfin=2: clocked output stack} 720 205 0 0 0.15 0.15 {}
C {nfet.sym} 0 320 0 0 {name=N8 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 290 0 0 {name=l_N8_20_-30 lab=s3}
C {lab_pin.sym} -20 320 0 0 {name=l_N8_-20_0 lab=y}
C {lab_pin.sym} 20 350 0 0 {name=l_N8_20_30 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l_N8_20_0 lab=vss}
T {nfin=2: same stack as N7} -60 365 0 0 0.15 0.15 {}
