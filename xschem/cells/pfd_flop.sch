v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=clrb}
C {opin.sym} -200 80 0 0 {name=p3 lab=q}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Ng1p0 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_Ng1p0_20_-30 lab=g1}
C {lab_pin.sym} -20 0 0 0 {name=l_Ng1p0_-20_0 lab=g4}
C {lab_pin.sym} 20 30 0 0 {name=l_Ng1p0_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Ng1p0_20_0 lab=vdd}
T {nfin=2: minimum useful gate} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=Ng1p1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_Ng1p1_20_-30 lab=g1}
C {lab_pin.sym} 180 0 0 0 {name=l_Ng1p1_-20_0 lab=g2}
C {lab_pin.sym} 220 30 0 0 {name=l_Ng1p1_20_30 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_Ng1p1_20_0 lab=vdd}
T {nfin=2: minimum useful gate} 140 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=Ng1n0 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_Ng1n0_20_-30 lab=g1}
C {lab_pin.sym} 380 0 0 0 {name=l_Ng1n0_-20_0 lab=g4}
C {lab_pin.sym} 420 30 0 0 {name=l_Ng1n0_20_30 lab=g1s0}
C {lab_pin.sym} 420 0 0 0 {name=l_Ng1n0_20_0 lab=vss}
T {nfin=3: minimum useful gate} 340 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=Ng1n1 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_Ng1n1_20_-30 lab=g1s0}
C {lab_pin.sym} 580 0 0 0 {name=l_Ng1n1_-20_0 lab=g2}
C {lab_pin.sym} 620 30 0 0 {name=l_Ng1n1_20_30 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_Ng1n1_20_0 lab=vss}
T {nfin=3: minimum useful gate} 540 45 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=Ng2p0 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 820 -30 0 0 {name=l_Ng2p0_20_-30 lab=g2}
C {lab_pin.sym} 780 0 0 0 {name=l_Ng2p0_-20_0 lab=g1}
C {lab_pin.sym} 820 30 0 0 {name=l_Ng2p0_20_30 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_Ng2p0_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 740 45 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=Ng2p1 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_Ng2p1_20_-30 lab=g2}
C {lab_pin.sym} 980 0 0 0 {name=l_Ng2p1_-20_0 lab=clrb}
C {lab_pin.sym} 1020 30 0 0 {name=l_Ng2p1_20_30 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l_Ng2p1_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 940 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Ng2p2 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 170 0 0 {name=l_Ng2p2_20_-30 lab=g2}
C {lab_pin.sym} -20 200 0 0 {name=l_Ng2p2_-20_0 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l_Ng2p2_20_30 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_Ng2p2_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} -60 245 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=Ng2n0 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 220 170 0 0 {name=l_Ng2n0_20_-30 lab=g2}
C {lab_pin.sym} 180 200 0 0 {name=l_Ng2n0_-20_0 lab=g1}
C {lab_pin.sym} 220 230 0 0 {name=l_Ng2n0_20_30 lab=g2s0}
C {lab_pin.sym} 220 200 0 0 {name=l_Ng2n0_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 140 245 0 0 0.15 0.15 {}
C {nfet.sym} 400 200 0 0 {name=Ng2n1 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 420 170 0 0 {name=l_Ng2n1_20_-30 lab=g2s0}
C {lab_pin.sym} 380 200 0 0 {name=l_Ng2n1_-20_0 lab=clrb}
C {lab_pin.sym} 420 230 0 0 {name=l_Ng2n1_20_30 lab=g2s1}
C {lab_pin.sym} 420 200 0 0 {name=l_Ng2n1_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 340 245 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Ng2n2 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 620 170 0 0 {name=l_Ng2n2_20_-30 lab=g2s1}
C {lab_pin.sym} 580 200 0 0 {name=l_Ng2n2_-20_0 lab=clk}
C {lab_pin.sym} 620 230 0 0 {name=l_Ng2n2_20_30 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l_Ng2n2_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 540 245 0 0 0.15 0.15 {}
C {pfet.sym} 800 200 0 0 {name=Ng3p0 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 820 170 0 0 {name=l_Ng3p0_20_-30 lab=g3}
C {lab_pin.sym} 780 200 0 0 {name=l_Ng3p0_-20_0 lab=g2}
C {lab_pin.sym} 820 230 0 0 {name=l_Ng3p0_20_30 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l_Ng3p0_20_0 lab=vdd}
T {nfin=2: minimum useful gate} 740 245 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=Ng3p1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1020 170 0 0 {name=l_Ng3p1_20_-30 lab=g3}
C {lab_pin.sym} 980 200 0 0 {name=l_Ng3p1_-20_0 lab=clk}
C {lab_pin.sym} 1020 230 0 0 {name=l_Ng3p1_20_30 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l_Ng3p1_20_0 lab=vdd}
T {nfin=2: minimum useful gate} 940 245 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Ng3p2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 370 0 0 {name=l_Ng3p2_20_-30 lab=g3}
C {lab_pin.sym} -20 400 0 0 {name=l_Ng3p2_-20_0 lab=g4}
C {lab_pin.sym} 20 430 0 0 {name=l_Ng3p2_20_30 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l_Ng3p2_20_0 lab=vdd}
T {nfin=2: minimum useful gate} -60 445 0 0 0.15 0.15 {}
C {nfet.sym} 200 400 0 0 {name=Ng3n0 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 220 370 0 0 {name=l_Ng3n0_20_-30 lab=g3}
C {lab_pin.sym} 180 400 0 0 {name=l_Ng3n0_-20_0 lab=g2}
C {lab_pin.sym} 220 430 0 0 {name=l_Ng3n0_20_30 lab=g3s0}
C {lab_pin.sym} 220 400 0 0 {name=l_Ng3n0_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 140 445 0 0 0.15 0.15 {}
C {nfet.sym} 400 400 0 0 {name=Ng3n1 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 420 370 0 0 {name=l_Ng3n1_20_-30 lab=g3s0}
C {lab_pin.sym} 380 400 0 0 {name=l_Ng3n1_-20_0 lab=clk}
C {lab_pin.sym} 420 430 0 0 {name=l_Ng3n1_20_30 lab=g3s1}
C {lab_pin.sym} 420 400 0 0 {name=l_Ng3n1_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 340 445 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=Ng3n2 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 620 370 0 0 {name=l_Ng3n2_20_-30 lab=g3s1}
C {lab_pin.sym} 580 400 0 0 {name=l_Ng3n2_-20_0 lab=g4}
C {lab_pin.sym} 620 430 0 0 {name=l_Ng3n2_20_30 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l_Ng3n2_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 540 445 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=Ng4p0 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 820 370 0 0 {name=l_Ng4p0_20_-30 lab=g4}
C {lab_pin.sym} 780 400 0 0 {name=l_Ng4p0_-20_0 lab=g3}
C {lab_pin.sym} 820 430 0 0 {name=l_Ng4p0_20_30 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l_Ng4p0_20_0 lab=vdd}
T {nfin=2: minimum useful gate} 740 445 0 0 0.15 0.15 {}
C {pfet.sym} 1000 400 0 0 {name=Ng4p1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1020 370 0 0 {name=l_Ng4p1_20_-30 lab=g4}
C {lab_pin.sym} 980 400 0 0 {name=l_Ng4p1_-20_0 lab=clrb}
C {lab_pin.sym} 1020 430 0 0 {name=l_Ng4p1_20_30 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l_Ng4p1_20_0 lab=vdd}
T {nfin=2: minimum useful gate} 940 445 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Ng4n0 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 570 0 0 {name=l_Ng4n0_20_-30 lab=g4}
C {lab_pin.sym} -20 600 0 0 {name=l_Ng4n0_-20_0 lab=g3}
C {lab_pin.sym} 20 630 0 0 {name=l_Ng4n0_20_30 lab=g4s0}
C {lab_pin.sym} 20 600 0 0 {name=l_Ng4n0_20_0 lab=vss}
T {nfin=3: minimum useful gate} -60 645 0 0 0.15 0.15 {}
C {nfet.sym} 200 600 0 0 {name=Ng4n1 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 220 570 0 0 {name=l_Ng4n1_20_-30 lab=g4s0}
C {lab_pin.sym} 180 600 0 0 {name=l_Ng4n1_-20_0 lab=clrb}
C {lab_pin.sym} 220 630 0 0 {name=l_Ng4n1_20_30 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_Ng4n1_20_0 lab=vss}
T {nfin=3: minimum useful gate} 140 645 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=Ng5p0 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 420 570 0 0 {name=l_Ng5p0_20_-30 lab=q}
C {lab_pin.sym} 380 600 0 0 {name=l_Ng5p0_-20_0 lab=g2}
C {lab_pin.sym} 420 630 0 0 {name=l_Ng5p0_20_30 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l_Ng5p0_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 340 645 0 0 0.15 0.15 {}
C {pfet.sym} 600 600 0 0 {name=Ng5p1 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 620 570 0 0 {name=l_Ng5p1_20_-30 lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l_Ng5p1_-20_0 lab=qb}
C {lab_pin.sym} 620 630 0 0 {name=l_Ng5p1_20_30 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l_Ng5p1_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 540 645 0 0 0.15 0.15 {}
C {nfet.sym} 800 600 0 0 {name=Ng5n0 model=nmos_lvt l=20n nfin=6 delvtrand=0}
C {lab_pin.sym} 820 570 0 0 {name=l_Ng5n0_20_-30 lab=q}
C {lab_pin.sym} 780 600 0 0 {name=l_Ng5n0_-20_0 lab=g2}
C {lab_pin.sym} 820 630 0 0 {name=l_Ng5n0_20_30 lab=g5s0}
C {lab_pin.sym} 820 600 0 0 {name=l_Ng5n0_20_0 lab=vss}
T {nfin=6: on the clear path, sized for a short reset pulse} 740 645 0 0 0.15 0.15 {}
C {nfet.sym} 1000 600 0 0 {name=Ng5n1 model=nmos_lvt l=20n nfin=6 delvtrand=0}
C {lab_pin.sym} 1020 570 0 0 {name=l_Ng5n1_20_-30 lab=g5s0}
C {lab_pin.sym} 980 600 0 0 {name=l_Ng5n1_-20_0 lab=qb}
C {lab_pin.sym} 1020 630 0 0 {name=l_Ng5n1_20_30 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l_Ng5n1_20_0 lab=vss}
T {nfin=6: on the clear path, sized for a short reset pulse} 940 645 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=Ng6p0 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 20 770 0 0 {name=l_Ng6p0_20_-30 lab=qb}
C {lab_pin.sym} -20 800 0 0 {name=l_Ng6p0_-20_0 lab=q}
C {lab_pin.sym} 20 830 0 0 {name=l_Ng6p0_20_30 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l_Ng6p0_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} -60 845 0 0 0.15 0.15 {}
C {pfet.sym} 200 800 0 0 {name=Ng6p1 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 220 770 0 0 {name=l_Ng6p1_20_-30 lab=qb}
C {lab_pin.sym} 180 800 0 0 {name=l_Ng6p1_-20_0 lab=g3}
C {lab_pin.sym} 220 830 0 0 {name=l_Ng6p1_20_30 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l_Ng6p1_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 140 845 0 0 0.15 0.15 {}
C {pfet.sym} 400 800 0 0 {name=Ng6p2 model=pmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 420 770 0 0 {name=l_Ng6p2_20_-30 lab=qb}
C {lab_pin.sym} 380 800 0 0 {name=l_Ng6p2_-20_0 lab=clrb}
C {lab_pin.sym} 420 830 0 0 {name=l_Ng6p2_20_30 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l_Ng6p2_20_0 lab=vdd}
T {nfin=3: on the clear path, sized for a short reset pulse} 340 845 0 0 0.15 0.15 {}
C {nfet.sym} 600 800 0 0 {name=Ng6n0 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 620 770 0 0 {name=l_Ng6n0_20_-30 lab=qb}
C {lab_pin.sym} 580 800 0 0 {name=l_Ng6n0_-20_0 lab=q}
C {lab_pin.sym} 620 830 0 0 {name=l_Ng6n0_20_30 lab=g6s0}
C {lab_pin.sym} 620 800 0 0 {name=l_Ng6n0_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 540 845 0 0 0.15 0.15 {}
C {nfet.sym} 800 800 0 0 {name=Ng6n1 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 820 770 0 0 {name=l_Ng6n1_20_-30 lab=g6s0}
C {lab_pin.sym} 780 800 0 0 {name=l_Ng6n1_-20_0 lab=g3}
C {lab_pin.sym} 820 830 0 0 {name=l_Ng6n1_20_30 lab=g6s1}
C {lab_pin.sym} 820 800 0 0 {name=l_Ng6n1_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 740 845 0 0 0.15 0.15 {}
C {nfet.sym} 1000 800 0 0 {name=Ng6n2 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 1020 770 0 0 {name=l_Ng6n2_20_-30 lab=g6s1}
C {lab_pin.sym} 980 800 0 0 {name=l_Ng6n2_-20_0 lab=clrb}
C {lab_pin.sym} 1020 830 0 0 {name=l_Ng6n2_20_30 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l_Ng6n2_20_0 lab=vss}
T {nfin=4: 3-high stack, 4 fins} 940 845 0 0 0.15 0.15 {}
T {data tied high, so q rises on the clk edge and clrb low clears it} -200 -60 0 0 0.2 0.2 {}
