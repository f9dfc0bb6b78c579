v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {opin.sym} -200 40 0 0 {name=p2 lab=y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vdd}
T {nfin=1: the weakest pull-up, so the load sets the delay} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vss}
T {nfin=1: the weakest pull-down} 140 45 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_20_-30 lab=load}
C {lab_pin.sym} 380 0 0 0 {name=l_N3_-20_0 lab=y}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_20_30 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_20_0 lab=vdd}
T {nfin=32: gate load, four stages and the sampler's clock buffer give about 0.26 ns at tt} 340 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_N4_20_-30 lab=load}
C {lab_pin.sym} 580 0 0 0 {name=l_N4_-20_0 lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l_N4_20_30 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_N4_20_0 lab=vss}
T {nfin=32: gate load, matches the pmos half} 540 45 0 0 0.15 0.15 {}
T {slow inverter, a one-fin pair into the gates of a 32-fin load inverter. The load is a driven inverter, not a gate on vss, because a gate tied across vss left the operating point singular at ff_cold.} -200 -60 0 0 0.2 0.2 {}
