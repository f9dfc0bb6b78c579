v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 40 0 0 {name=p2 lab=b}
C {opin.sym} -200 80 0 0 {name=p3 lab=y}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np0 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_Np0_20_-30 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l_Np0_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_Np0_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Np0_20_0 lab=vdd}
T {nfin=2: parallel pull-up} -60 45 0 0 0.15 0.15 {}
C {pfet.sym} 200 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_Np1_20_-30 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l_Np1_-20_0 lab=b}
C {lab_pin.sym} 220 30 0 0 {name=l_Np1_20_30 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_Np1_20_0 lab=vdd}
T {nfin=2: parallel pull-up} 140 45 0 0 0.15 0.15 {}
C {nfet.sym} 400 0 0 0 {name=Nn0 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_Nn0_20_-30 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l_Nn0_-20_0 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l_Nn0_20_30 lab=s0}
C {lab_pin.sym} 420 0 0 0 {name=l_Nn0_20_0 lab=vss}
T {nfin=3: series pair, 3 fins to match the pull-up} 340 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=3 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_Nn1_20_-30 lab=s0}
C {lab_pin.sym} 580 0 0 0 {name=l_Nn1_-20_0 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l_Nn1_20_30 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_Nn1_20_0 lab=vss}
T {nfin=3: series pair, 3 fins to match the pull-up} 540 45 0 0 0.15 0.15 {}
