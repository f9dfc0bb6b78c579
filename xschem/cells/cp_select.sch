v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=n}
C {ipin.sym} -200 40 0 0 {name=p2 lab=cp_en}
C {ipin.sym} -200 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -200 120 0 0 {name=p4 lab=nbias}
C {opin.sym} -200 160 0 0 {name=p5 lab=pgate}
C {opin.sym} -200 200 0 0 {name=p6 lab=ngate}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=n}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vdd}
T {nfin=2: static enable gate} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=cp_en}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vdd}
T {nfin=2: static enable gate} 140 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_20_-30 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l_N3_-20_0 lab=n}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_20_30 lab=mid}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_20_0 lab=vss}
T {nfin=2: static enable gate} 340 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_N4_20_-30 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l_N4_-20_0 lab=cp_en}
C {lab_pin.sym} 620 30 0 0 {name=l_N4_20_30 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_N4_20_0 lab=vss}
T {nfin=2: static enable gate} 540 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 820 -30 0 0 {name=l_N5_20_-30 lab=en}
C {lab_pin.sym} 780 0 0 0 {name=l_N5_-20_0 lab=enb}
C {lab_pin.sym} 820 30 0 0 {name=l_N5_20_30 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_N5_20_0 lab=vdd}
T {nfin=2: static} 740 45 0 0 0.15 0.15 {}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_N6_20_-30 lab=en}
C {lab_pin.sym} 980 0 0 0 {name=l_N6_-20_0 lab=enb}
C {lab_pin.sym} 1020 30 0 0 {name=l_N6_20_30 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l_N6_20_0 lab=vss}
T {nfin=2: static} 940 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 170 0 0 {name=l_N7_20_-30 lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=l_N7_-20_0 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l_N7_20_30 lab=pbias}
C {lab_pin.sym} 20 200 0 0 {name=l_N7_20_0 lab=vss}
T {nfin=2: carries no dc current} -60 245 0 0 0.15 0.15 {}
C {pfet.sym} 200 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 220 170 0 0 {name=l_N8_20_-30 lab=pgate}
C {lab_pin.sym} 180 200 0 0 {name=l_N8_-20_0 lab=enb}
C {lab_pin.sym} 220 230 0 0 {name=l_N8_20_30 lab=pbias}
C {lab_pin.sym} 220 200 0 0 {name=l_N8_20_0 lab=vdd}
T {nfin=2: carries no dc current} 140 245 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=N9 model=pmos_rvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 420 170 0 0 {name=l_N9_20_-30 lab=pgate}
C {lab_pin.sym} 380 200 0 0 {name=l_N9_-20_0 lab=en}
C {lab_pin.sym} 420 230 0 0 {name=l_N9_20_30 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l_N9_20_0 lab=vdd}
T {nfin=2: rvt to keep its leakage off the bias line} 340 245 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 620 170 0 0 {name=l_N10_20_-30 lab=ngate}
C {lab_pin.sym} 580 200 0 0 {name=l_N10_-20_0 lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l_N10_20_30 lab=nbias}
C {lab_pin.sym} 620 200 0 0 {name=l_N10_20_0 lab=vss}
T {nfin=2: carries no dc current} 540 245 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 820 170 0 0 {name=l_N11_20_-30 lab=ngate}
C {lab_pin.sym} 780 200 0 0 {name=l_N11_-20_0 lab=enb}
C {lab_pin.sym} 820 230 0 0 {name=l_N11_20_30 lab=nbias}
C {lab_pin.sym} 820 200 0 0 {name=l_N11_20_0 lab=vdd}
T {nfin=2: carries no dc current} 740 245 0 0 0.15 0.15 {}
C {nfet.sym} 1000 200 0 0 {name=N12 model=nmos_rvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1020 170 0 0 {name=l_N12_20_-30 lab=ngate}
C {lab_pin.sym} 980 200 0 0 {name=l_N12_-20_0 lab=enb}
C {lab_pin.sym} 1020 230 0 0 {name=l_N12_20_30 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l_N12_20_0 lab=vss}
T {nfin=2: rvt to keep its leakage off the bias line} 940 245 0 0 0.15 0.15 {}
T {a disabled leg has its source gates pulled to the rails} -200 -60 0 0 0.2 0.2 {}
