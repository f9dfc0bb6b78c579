v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_leg4: pump leg of 4 units} -200 -120 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=pg}
C {ipin.sym} -200 40 0 0 {name=p2 lab=ng}
C {ipin.sym} -200 80 0 0 {name=p3 lab=up}
C {ipin.sym} -200 120 0 0 {name=p4 lab=upb}
C {ipin.sym} -200 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -200 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -200 280 0 0 {name=p8 lab=dump}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=ua}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vdd}
T {nfin=80: 4 x 20, three gates against the 10 % a single gate moves} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=ub}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=pg}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=ua}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_20_-30 lab=us}
C {lab_pin.sym} 380 0 0 0 {name=l_N3_-20_0 lab=pg}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_20_30 lab=ub}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_20_0 lab=vdd}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=16 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_N4_20_-30 lab=vctrl}
C {lab_pin.sym} 580 0 0 0 {name=l_N4_-20_0 lab=upb}
C {lab_pin.sym} 620 30 0 0 {name=l_N4_20_30 lab=us}
C {lab_pin.sym} 620 0 0 0 {name=l_N4_20_0 lab=vdd}
T {nfin=16: about 10 mV drop} 540 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=16 delvtrand=0}
C {lab_pin.sym} 820 -30 0 0 {name=l_N5_20_-30 lab=dump}
C {lab_pin.sym} 780 0 0 0 {name=l_N5_-20_0 lab=up}
C {lab_pin.sym} 820 30 0 0 {name=l_N5_20_30 lab=us}
C {lab_pin.sym} 820 0 0 0 {name=l_N5_20_0 lab=vdd}
T {steers to the dump} 740 45 0 0 0.15 0.15 {}
C {nfet.sym} 1000 0 0 0 {name=N6 model=nmos_slvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_N6_20_-30 lab=vctrl}
C {lab_pin.sym} 980 0 0 0 {name=l_N6_-20_0 lab=dn}
C {lab_pin.sym} 1020 30 0 0 {name=l_N6_20_30 lab=ns}
C {lab_pin.sym} 1020 0 0 0 {name=l_N6_20_0 lab=vss}
T {nfin=32: keeps the drop near the up side's} 940 45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 0 0 0 {name=N7 model=nmos_slvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l_N7_20_-30 lab=dump}
C {lab_pin.sym} 1180 0 0 0 {name=l_N7_-20_0 lab=dnb}
C {lab_pin.sym} 1220 30 0 0 {name=l_N7_20_30 lab=ns}
C {lab_pin.sym} 1220 0 0 0 {name=l_N7_20_0 lab=vss}
T {steers to the dump} 1140 45 0 0 0.15 0.15 {}
C {nfet.sym} 1400 0 0 0 {name=N8 model=nmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 1420 -30 0 0 {name=l_N8_20_-30 lab=ns}
C {lab_pin.sym} 1380 0 0 0 {name=l_N8_-20_0 lab=ng}
C {lab_pin.sym} 1420 30 0 0 {name=l_N8_20_30 lab=nb}
C {lab_pin.sym} 1420 0 0 0 {name=l_N8_20_0 lab=vss}
T {nfin=80: 4 x 20} 1340 45 0 0 0.15 0.15 {}
C {nfet.sym} 1600 0 0 0 {name=N9 model=nmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 1620 -30 0 0 {name=l_N9_20_-30 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l_N9_-20_0 lab=ng}
C {lab_pin.sym} 1620 30 0 0 {name=l_N9_20_30 lab=na}
C {lab_pin.sym} 1620 0 0 0 {name=l_N9_20_0 lab=vss}
C {nfet.sym} 1800 0 0 0 {name=N10 model=nmos_slvt l=20n nfin=80 delvtrand=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l_N10_20_-30 lab=na}
C {lab_pin.sym} 1780 0 0 0 {name=l_N10_-20_0 lab=ng}
C {lab_pin.sym} 1820 30 0 0 {name=l_N10_20_30 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l_N10_20_0 lab=vss}
