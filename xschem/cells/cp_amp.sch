v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=sense}
C {ipin.sym} -200 20 0 0 {name=p7 lab=ref}
C {ipin.sym} -200 40 0 0 {name=p2 lab=pbias}
C {ipin.sym} -200 80 0 0 {name=p3 lab=nbias}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=7 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=tn}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vss}
T {nfin=7: single gate at the 3-stack bias gives about 20 uA} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=6 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=xn}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=sense}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=tn}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vss}
T {nfin=6: a high vgs keeps tn low, so N3 stays saturated at 0.45 V input} 140 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=6 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_20_-30 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l_N3_-20_0 lab=ref}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_20_30 lab=tn}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_20_0 lab=vss}
T {nfin=6: matches N2} 340 45 0 0 0.15 0.15 {}
C {pfet.sym} 600 0 0 0 {name=N4 model=pmos_slvt l=20n nfin=10 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_N4_20_-30 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l_N4_-20_0 lab=xn}
C {lab_pin.sym} 620 30 0 0 {name=l_N4_20_30 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l_N4_20_0 lab=vdd}
T {nfin=10: mirror load} 540 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=N5 model=pmos_slvt l=20n nfin=10 delvtrand=0}
C {lab_pin.sym} 820 -30 0 0 {name=l_N5_20_-30 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l_N5_-20_0 lab=xn}
C {lab_pin.sym} 820 30 0 0 {name=l_N5_20_30 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_N5_20_0 lab=vdd}
T {nfin=10: mirror load} 740 45 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=N6 model=pmos_slvt l=20n nfin=7 delvtrand=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_N6_20_-30 lab=tp}
C {lab_pin.sym} 980 0 0 0 {name=l_N6_-20_0 lab=pbias}
C {lab_pin.sym} 1020 30 0 0 {name=l_N6_20_30 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_N6_20_0 lab=vdd}
T {nfin=7: single gate at the 3-stack bias gives about 20 uA} 940 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_slvt l=20n nfin=40 delvtrand=0}
C {lab_pin.sym} 20 170 0 0 {name=l_N7_20_-30 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l_N7_-20_0 lab=sense}
C {lab_pin.sym} 20 230 0 0 {name=l_N7_20_30 lab=tp}
C {lab_pin.sym} 20 200 0 0 {name=l_N7_20_0 lab=vdd}
T {nfin=40: weak inversion keeps vsg low at 0.15 V input} -60 245 0 0 0.15 0.15 {}
C {pfet.sym} 200 200 0 0 {name=N8 model=pmos_slvt l=20n nfin=40 delvtrand=0}
C {lab_pin.sym} 220 170 0 0 {name=l_N8_20_-30 lab=out}
C {lab_pin.sym} 180 200 0 0 {name=l_N8_-20_0 lab=ref}
C {lab_pin.sym} 220 230 0 0 {name=l_N8_20_30 lab=tp}
C {lab_pin.sym} 220 200 0 0 {name=l_N8_20_0 lab=vdd}
T {nfin=40: matches N7} 140 245 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=N9 model=nmos_slvt l=20n nfin=10 delvtrand=0}
C {lab_pin.sym} 420 170 0 0 {name=l_N9_20_-30 lab=xp}
C {lab_pin.sym} 380 200 0 0 {name=l_N9_-20_0 lab=xp}
C {lab_pin.sym} 420 230 0 0 {name=l_N9_20_30 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l_N9_20_0 lab=vss}
T {nfin=10: mirror load} 340 245 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=N10 model=nmos_slvt l=20n nfin=10 delvtrand=0}
C {lab_pin.sym} 620 170 0 0 {name=l_N10_20_-30 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l_N10_-20_0 lab=xp}
C {lab_pin.sym} 620 230 0 0 {name=l_N10_20_30 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l_N10_20_0 lab=vss}
T {nfin=10: mirror load} 540 245 0 0 0.15 0.15 {}
T {out sources current into the bias diode while sense is above ref} -200 -60 0 0 0.2 0.2 {}
