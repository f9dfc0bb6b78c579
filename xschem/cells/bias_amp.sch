v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_amp: unit-current sink and preset buffer amplifiers} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=bias_en}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=enb}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=pg}
C {ipin.sym} 150 -360 0 0 {name=p3 lab=ng}
C {ipin.sym} -180 -330 0 0 {name=p4 lab=vi}
C {ipin.sym} -70 -330 0 0 {name=p5 lab=vp}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=iunit_cp}
C {iopin.sym} 150 -330 0 0 {name=p7 lab=ug}
C {iopin.sym} -180 -300 0 0 {name=p8 lab=us}
C {iopin.sym} -70 -300 0 0 {name=p9 lab=vpre}
C {iopin.sym} 40 -300 0 0 {name=p10 lab=vdd}
C {iopin.sym} 150 -300 0 0 {name=p11 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Nut model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=tu}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=8: 5 uA tail} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 560 -200 0 0 {name=Nua1 model=pmos_rvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=ua}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=vi}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=tu}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin=4, rvt: lifts tu so the pair stays saturated} 610 -210 0 0 0.2 0.2 {}
C {pfet.sym} 1120 -200 0 0 {name=Nua2 model=pmos_rvt l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 1140 -230 2 0 {name=l9 sig_type=std_logic lab=ug}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 sig_type=std_logic lab=us}
C {lab_pin.sym} 1140 -170 2 0 {name=l11 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1140 -200 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {nfin=4, rvt: as Nua1} 1170 -210 0 0 0.2 0.2 {}
C {nfet.sym} 0 -50 0 0 {name=Nul1 model=nmos_rvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=ua}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=ua}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vss}
T {nfin=2, rvt: load sits near the gate voltage Nuo needs} 50 -60 0 0 0.2 0.2 {}
C {nfet.sym} 560 -50 0 0 {name=Nul2 model=nmos_rvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 580 -80 2 0 {name=l17 sig_type=std_logic lab=ug}
C {lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=ua}
C {lab_pin.sym} 580 -20 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -50 2 0 {name=l20 sig_type=std_logic lab=vss}
T {nfin=2, rvt: as Nul1} 610 -60 0 0 0.2 0.2 {}
C {nfet.sym} 1120 -50 0 0 {name=Nuo model=nmos_slvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 1140 -80 2 0 {name=l21 sig_type=std_logic lab=iunit_cp}
C {lab_pin.sym} 1100 -50 0 0 {name=l22 sig_type=std_logic lab=ug}
C {lab_pin.sym} 1140 -20 2 0 {name=l23 sig_type=std_logic lab=us}
C {lab_pin.sym} 1140 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
T {nfin=32, slvt: 0.6 uA a fin, low gate voltage} 1170 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=Nuof model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 70 2 0 {name=l25 sig_type=std_logic lab=ug}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 130 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin=1: shutdown switch} 50 90 0 0 0.2 0.2 {}
C {nfet.sym} 560 100 0 0 {name=Nbt model=nmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 580 70 2 0 {name=l29 sig_type=std_logic lab=bt}
C {lab_pin.sym} 540 100 0 0 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 580 130 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin=8: 5 uA tail} 610 90 0 0 0.2 0.2 {}
C {nfet.sym} 1120 100 0 0 {name=Nb1 model=nmos_slvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1140 70 2 0 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1100 100 0 0 {name=l34 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1140 130 2 0 {name=l35 sig_type=std_logic lab=bt}
C {lab_pin.sym} 1140 100 2 0 {name=l36 sig_type=std_logic lab=vss}
T {nfin=2, slvt: for the 0.3 V input level} 1170 90 0 0 0.2 0.2 {}
C {nfet.sym} 0 250 0 0 {name=Nb2 model=nmos_slvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 220 2 0 {name=l37 sig_type=std_logic lab=bo}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 280 2 0 {name=l39 sig_type=std_logic lab=bt}
C {lab_pin.sym} 20 250 2 0 {name=l40 sig_type=std_logic lab=vss}
T {nfin=2, slvt: as Nb1} 50 240 0 0 0.2 0.2 {}
C {pfet.sym} 560 250 0 0 {name=Nbl1 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 580 220 2 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 250 0 0 {name=l42 sig_type=std_logic lab=b1}
C {lab_pin.sym} 580 280 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 250 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {nfin=2: mirror load} 610 240 0 0 0.2 0.2 {}
C {pfet.sym} 1120 250 0 0 {name=Nbl2 model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 1140 220 2 0 {name=l45 sig_type=std_logic lab=bo}
C {lab_pin.sym} 1100 250 0 0 {name=l46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1140 280 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 250 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {nfin=2: mirror load} 1170 240 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nbo model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 20 370 2 0 {name=l49 sig_type=std_logic lab=vpre}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=bo}
C {lab_pin.sym} 20 430 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {nfin=32: sources about 0.5 mA into C1} 50 390 0 0 0.2 0.2 {}
C {nfet.sym} 560 400 0 0 {name=Nbs model=nmos_lvt l=20n nfin=128 delvtrand=0}
C {lab_pin.sym} 580 370 2 0 {name=l53 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=ng}
C {lab_pin.sym} 580 430 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 2 0 {name=l56 sig_type=std_logic lab=vss}
T {nfin=128: 76 uA sink, so a preset from a high vctrl pulls C1 down in time} 610 390 0 0 0.2 0.2 {}
C {pfet.sym} 1120 400 0 0 {name=Nbof model=pmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 1140 370 2 0 {name=l57 sig_type=std_logic lab=bo}
C {lab_pin.sym} 1100 400 0 0 {name=l58 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1140 430 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 400 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {nfin=1: shutdown switch} 1170 390 0 0 0.2 0.2 {}
