v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core: constant-gm core with start-up and shutdown} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=bias_en}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=vraw}
C {opin.sym} 40 -360 0 0 {name=p2 lab=enb}
C {opin.sym} 150 -360 0 0 {name=p3 lab=pg}
C {opin.sym} -180 -330 0 0 {name=p4 lab=ng}
C {iopin.sym} -70 -330 0 0 {name=p5 lab=rs}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=vdd}
C {iopin.sym} 150 -330 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Np1a model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=8, two-gate stack: mirrors track over the unequal drain voltages} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 560 -200 0 0 {name=Np1b model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {second gate of the Np1a stack} 610 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1120 -200 0 0 {name=Np2a model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 1140 -230 2 0 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 -170 2 0 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1140 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin=8, two-gate stack: as Np1a} 1170 -210 0 0 0.2 0.2 {}
C {pfet.sym} 0 -50 0 0 {name=Np2b model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=p2}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {second gate of the Np2a stack} 50 -60 0 0 0.2 0.2 {}
C {nfet.sym} 560 -50 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 580 -80 2 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=ng}
C {lab_pin.sym} 580 -20 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -50 2 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin=4: 0.6 uA a fin, weak inversion} 610 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1120 -50 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 1140 -80 2 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 -50 0 0 {name=l22 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1140 -20 2 0 {name=l23 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1140 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin=32: K = 8 against Nn1} 1170 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=Nsu model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 70 2 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=sx}
C {lab_pin.sym} 20 130 2 0 {name=l27 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin=1: off leakage well under 1 % of the core current} 50 90 0 0 0.2 0.2 {}
C {pfet.sym} 560 100 0 0 {name=Nsp1 model=pmos_rvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 580 70 2 0 {name=l29 sig_type=std_logic lab=sy}
C {lab_pin.sym} 540 100 0 0 {name=l30 sig_type=std_logic lab=vraw}
C {lab_pin.sym} 580 130 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 100 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {nfin=1, rvt: weak pull-up} 610 90 0 0 0.2 0.2 {}
C {pfet.sym} 1120 100 0 0 {name=Nsp2 model=pmos_rvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1140 70 2 0 {name=l33 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1100 100 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 130 2 0 {name=l35 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1140 100 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {nfin=1, rvt: weak pull-up} 1170 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 250 0 0 {name=Nsn1 model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 220 2 0 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=vraw}
C {lab_pin.sym} 20 280 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 2 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin=1: logic only} 50 240 0 0 0.2 0.2 {}
C {nfet.sym} 560 250 0 0 {name=Nsn2 model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 580 220 2 0 {name=l41 sig_type=std_logic lab=sx}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 280 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 250 2 0 {name=l44 sig_type=std_logic lab=vss}
T {nfin=1: logic only} 610 240 0 0 0.2 0.2 {}
C {pfet.sym} 1120 250 0 0 {name=Nenp model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1140 220 2 0 {name=l45 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 250 0 0 {name=l46 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1140 280 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 250 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {nfin=1: enable inverter, logic only} 1170 240 0 0 0.2 0.2 {}
C {nfet.sym} 0 400 0 0 {name=Nenn model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 370 2 0 {name=l49 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 430 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l52 sig_type=std_logic lab=vss}
T {nfin=1: enable inverter, logic only} 50 390 0 0 0.2 0.2 {}
C {pfet.sym} 560 400 0 0 {name=Nofp model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 580 370 2 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 580 430 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {nfin=1: shutdown switch} 610 390 0 0 0.2 0.2 {}
C {nfet.sym} 1120 400 0 0 {name=Nofn model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1140 370 2 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1100 400 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 430 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 400 2 0 {name=l60 sig_type=std_logic lab=vss}
T {nfin=1: shutdown switch} 1170 390 0 0 0.2 0.2 {}
T {Nsu pulls the core out of its zero-current state until vraw passes the NOR threshold.} -200 550 0 0 0.25 0.25 {}
