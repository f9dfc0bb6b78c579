v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pg_amp: power-good comparator and bias sense} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=ibias}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=inp}
C {ipin.sym} 40 -360 0 0 {name=p2 lab=inn}
C {opin.sym} 150 -360 0 0 {name=p3 lab=out}
C {opin.sym} -180 -330 0 0 {name=p4 lab=sense}
C {iopin.sym} -70 -330 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 -200 0 0 {name=Nt model=nmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {nfin=2: 5 uA, twice a fin of the regulator's bias diode} 50 -210 0 0 0.2 0.2 {}
C {nfet.sym} 560 -200 0 0 {name=Na1 model=nmos_slvt l=20n nfin=64 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {nfin=64, slvt: for the 0.3 V input level, 3.8 mV offset sigma} 610 -210 0 0 0.2 0.2 {}
C {nfet.sym} 1120 -200 0 0 {name=Na2 model=nmos_slvt l=20n nfin=64 delvtrand=0}
C {lab_pin.sym} 1140 -230 2 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 -200 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1140 -170 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 -200 2 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin=64, slvt: as Na1} 1170 -210 0 0 0.2 0.2 {}
C {pfet.sym} 0 -50 0 0 {name=Nl1 model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 -50 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -20 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin=32: mirror load, 5.3 mV offset sigma} 50 -60 0 0 0.2 0.2 {}
C {pfet.sym} 560 -50 0 0 {name=Nl2 model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 580 -80 2 0 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 540 -50 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 -20 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -50 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {nfin=32: as Nl1} 610 -60 0 0 0.2 0.2 {}
C {pfet.sym} 1120 -50 0 0 {name=Np model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 1140 -80 2 0 {name=l21 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 -50 0 0 {name=l22 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1140 -20 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -50 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {nfin=32: at 2.5 uA, the current density of Nl1, so no systematic offset} 1170 -60 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=Nn model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 20 70 2 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 130 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l28 sig_type=std_logic lab=vss}
T {nfin=1: 2.5 uA, half the tail} 50 90 0 0 0.2 0.2 {}
C {nfet.sym} 560 100 0 0 {name=Ns model=nmos_lvt l=20n nfin=1 delvtrand=0}
C {lab_pin.sym} 580 70 2 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 540 100 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 130 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 2 0 {name=l32 sig_type=std_logic lab=vss}
T {nfin=1: 2.5 uA against the sense pull-up} 610 90 0 0 0.2 0.2 {}
