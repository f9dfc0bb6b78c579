v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p2 lab=d}
C {opin.sym} -200 80 0 0 {name=p3 lab=qn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nc1p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_Nc1p_20_-30 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l_Nc1p_-20_0 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l_Nc1p_20_30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Nc1p_20_0 lab=vdd}
T {nfin=1: one fin, sharpens the slow edge of the delay chain} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=Nc1n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_Nc1n_20_-30 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l_Nc1n_-20_0 lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l_Nc1n_20_30 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l_Nc1n_20_0 lab=vss}
T {nfin=1: one fin, sharpens the slow edge of the delay chain} 140 45 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=Nc2p model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_Nc2p_20_-30 lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=l_Nc2p_-20_0 lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=l_Nc2p_20_30 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_Nc2p_20_0 lab=vdd}
T {nfin=2: drives the gates of four one-fin switches} 340 45 0 0 0.15 0.15 {}
C {nfet.sym} 600 0 0 0 {name=Nc2n model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 620 -30 0 0 {name=l_Nc2n_20_-30 lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=l_Nc2n_-20_0 lab=ckb}
C {lab_pin.sym} 620 30 0 0 {name=l_Nc2n_20_30 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_Nc2n_20_0 lab=vss}
T {nfin=2: drives the gates of four one-fin switches} 540 45 0 0 0.15 0.15 {}
C {nfet.sym} 800 0 0 0 {name=Nm1n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 820 -30 0 0 {name=l_Nm1n_20_-30 lab=m1}
C {lab_pin.sym} 780 0 0 0 {name=l_Nm1n_-20_0 lab=ckb}
C {lab_pin.sym} 820 30 0 0 {name=l_Nm1n_20_30 lab=db}
C {lab_pin.sym} 820 0 0 0 {name=l_Nm1n_20_0 lab=vss}
T {nfin=1: one fin, master input, open while ck is low} 740 45 0 0 0.15 0.15 {}
C {pfet.sym} 1000 0 0 0 {name=Nm1p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l_Nm1p_20_-30 lab=m1}
C {lab_pin.sym} 980 0 0 0 {name=l_Nm1p_-20_0 lab=ck}
C {lab_pin.sym} 1020 30 0 0 {name=l_Nm1p_20_30 lab=db}
C {lab_pin.sym} 1020 0 0 0 {name=l_Nm1p_20_0 lab=vdd}
T {nfin=1: one fin, master input, open while ck is low} 940 45 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Nm2p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 170 0 0 {name=l_Nm2p_20_-30 lab=m2}
C {lab_pin.sym} -20 200 0 0 {name=l_Nm2p_-20_0 lab=m1}
C {lab_pin.sym} 20 230 0 0 {name=l_Nm2p_20_30 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_Nm2p_20_0 lab=vdd}
T {nfin=1: one fin, light load on the master node} -60 245 0 0 0.15 0.15 {}
C {nfet.sym} 200 200 0 0 {name=Nm2n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 220 170 0 0 {name=l_Nm2n_20_-30 lab=m2}
C {lab_pin.sym} 180 200 0 0 {name=l_Nm2n_-20_0 lab=m1}
C {lab_pin.sym} 220 230 0 0 {name=l_Nm2n_20_30 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l_Nm2n_20_0 lab=vss}
T {nfin=1: one fin, light load on the master node} 140 245 0 0 0.15 0.15 {}
C {pfet.sym} 400 200 0 0 {name=Nm3p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 420 170 0 0 {name=l_Nm3p_20_-30 lab=m3}
C {lab_pin.sym} 380 200 0 0 {name=l_Nm3p_-20_0 lab=m2}
C {lab_pin.sym} 420 230 0 0 {name=l_Nm3p_20_30 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l_Nm3p_20_0 lab=vdd}
T {nfin=1: one fin, keeper of the master} 340 245 0 0 0.15 0.15 {}
C {nfet.sym} 600 200 0 0 {name=Nm3n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 620 170 0 0 {name=l_Nm3n_20_-30 lab=m3}
C {lab_pin.sym} 580 200 0 0 {name=l_Nm3n_-20_0 lab=m2}
C {lab_pin.sym} 620 230 0 0 {name=l_Nm3n_20_30 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l_Nm3n_20_0 lab=vss}
T {nfin=1: one fin, keeper of the master} 540 245 0 0 0.15 0.15 {}
C {nfet.sym} 800 200 0 0 {name=Nm4n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 820 170 0 0 {name=l_Nm4n_20_-30 lab=m1}
C {lab_pin.sym} 780 200 0 0 {name=l_Nm4n_-20_0 lab=ck}
C {lab_pin.sym} 820 230 0 0 {name=l_Nm4n_20_30 lab=m3}
C {lab_pin.sym} 820 200 0 0 {name=l_Nm4n_20_0 lab=vss}
T {nfin=1: one fin, closes the keeper while ck is high} 740 245 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=Nm4p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1020 170 0 0 {name=l_Nm4p_20_-30 lab=m1}
C {lab_pin.sym} 980 200 0 0 {name=l_Nm4p_-20_0 lab=ckb}
C {lab_pin.sym} 1020 230 0 0 {name=l_Nm4p_20_30 lab=m3}
C {lab_pin.sym} 1020 200 0 0 {name=l_Nm4p_20_0 lab=vdd}
T {nfin=1: one fin, closes the keeper while ck is high} 940 245 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=Ns1n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 370 0 0 {name=l_Ns1n_20_-30 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l_Ns1n_-20_0 lab=ck}
C {lab_pin.sym} 20 430 0 0 {name=l_Ns1n_20_30 lab=m2}
C {lab_pin.sym} 20 400 0 0 {name=l_Ns1n_20_0 lab=vss}
T {nfin=1: one fin, slave input, open while ck is high} -60 445 0 0 0.15 0.15 {}
C {pfet.sym} 200 400 0 0 {name=Ns1p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 220 370 0 0 {name=l_Ns1p_20_-30 lab=s1}
C {lab_pin.sym} 180 400 0 0 {name=l_Ns1p_-20_0 lab=ckb}
C {lab_pin.sym} 220 430 0 0 {name=l_Ns1p_20_30 lab=m2}
C {lab_pin.sym} 220 400 0 0 {name=l_Ns1p_20_0 lab=vdd}
T {nfin=1: one fin, slave input, open while ck is high} 140 445 0 0 0.15 0.15 {}
C {pfet.sym} 400 400 0 0 {name=Ns2p model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 420 370 0 0 {name=l_Ns2p_20_-30 lab=qn}
C {lab_pin.sym} 380 400 0 0 {name=l_Ns2p_-20_0 lab=s1}
C {lab_pin.sym} 420 430 0 0 {name=l_Ns2p_20_30 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l_Ns2p_20_0 lab=vdd}
T {nfin=2: drives the output gate and the keeper} 340 445 0 0 0.15 0.15 {}
C {nfet.sym} 600 400 0 0 {name=Ns2n model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 620 370 0 0 {name=l_Ns2n_20_-30 lab=qn}
C {lab_pin.sym} 580 400 0 0 {name=l_Ns2n_-20_0 lab=s1}
C {lab_pin.sym} 620 430 0 0 {name=l_Ns2n_20_30 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l_Ns2n_20_0 lab=vss}
T {nfin=2: drives the output gate and the keeper} 540 445 0 0 0.15 0.15 {}
C {pfet.sym} 800 400 0 0 {name=Ns3p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 820 370 0 0 {name=l_Ns3p_20_-30 lab=s3}
C {lab_pin.sym} 780 400 0 0 {name=l_Ns3p_-20_0 lab=qn}
C {lab_pin.sym} 820 430 0 0 {name=l_Ns3p_20_30 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l_Ns3p_20_0 lab=vdd}
T {nfin=1: one fin, keeper of the slave} 740 445 0 0 0.15 0.15 {}
C {nfet.sym} 1000 400 0 0 {name=Ns3n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1020 370 0 0 {name=l_Ns3n_20_-30 lab=s3}
C {lab_pin.sym} 980 400 0 0 {name=l_Ns3n_-20_0 lab=qn}
C {lab_pin.sym} 1020 430 0 0 {name=l_Ns3n_20_30 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l_Ns3n_20_0 lab=vss}
T {nfin=1: one fin, keeper of the slave} 940 445 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=Ns4n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 570 0 0 {name=l_Ns4n_20_-30 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l_Ns4n_-20_0 lab=ckb}
C {lab_pin.sym} 20 630 0 0 {name=l_Ns4n_20_30 lab=s3}
C {lab_pin.sym} 20 600 0 0 {name=l_Ns4n_20_0 lab=vss}
T {nfin=1: one fin, closes the keeper while ck is low} -60 645 0 0 0.15 0.15 {}
C {pfet.sym} 200 600 0 0 {name=Ns4p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 220 570 0 0 {name=l_Ns4p_20_-30 lab=s1}
C {lab_pin.sym} 180 600 0 0 {name=l_Ns4p_-20_0 lab=ck}
C {lab_pin.sym} 220 630 0 0 {name=l_Ns4p_20_30 lab=s3}
C {lab_pin.sym} 220 600 0 0 {name=l_Ns4p_20_0 lab=vdd}
T {nfin=1: one fin, closes the keeper while ck is low} 140 645 0 0 0.15 0.15 {}
C {pfet.sym} 400 600 0 0 {name=Nd1p model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 420 570 0 0 {name=l_Nd1p_20_-30 lab=db}
C {lab_pin.sym} 380 600 0 0 {name=l_Nd1p_-20_0 lab=d}
C {lab_pin.sym} 420 630 0 0 {name=l_Nd1p_20_30 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l_Nd1p_20_0 lab=vdd}
T {nfin=1: one fin, so the detector node sees two fins of gate and no switch} 340 645 0 0 0.15 0.15 {}
C {nfet.sym} 600 600 0 0 {name=Nd1n model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 620 570 0 0 {name=l_Nd1n_20_-30 lab=db}
C {lab_pin.sym} 580 600 0 0 {name=l_Nd1n_-20_0 lab=d}
C {lab_pin.sym} 620 630 0 0 {name=l_Nd1n_20_30 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_Nd1n_20_0 lab=vss}
T {nfin=1: one fin, so the detector node sees two fins of gate and no switch} 540 645 0 0 0.15 0.15 {}
T {static master-slave flop behind an input inverter, qn takes the complement of d on the rising edge of clk} -200 -60 0 0 0.2 0.2 {}
