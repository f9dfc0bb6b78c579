v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_ref: reference branch and regulator bias mirror} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=pg}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=dg}
C {opin.sym} 40 -360 0 0 {name=p2 lab=vraw}
C {opin.sym} 150 -360 0 0 {name=p3 lab=ibias_ldo}
C {iopin.sym} -180 -330 0 0 {name=p4 lab=rd}
C {iopin.sym} -70 -330 0 0 {name=p5 lab=vdd}
C {iopin.sym} 40 -330 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Np3a model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=vraw}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=p3}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=8, two-gate stack: as Np1a, 0.1 V of headroom at 0.665 V} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 560 -200 0 0 {name=Np3b model=pmos_lvt l=20n nfin=8 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=p3}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {second gate of the Np3a stack} 610 -210 0 0 0.2 0.2 {}
C {nfet.sym} 0 -50 0 0 {name=Nd model=nmos_sram l=20n nfin=4 delvtrand=0}
C {lab_pin.sym} 20 -80 2 0 {name=l9 sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 -50 0 0 {name=l10 sig_type=std_logic lab=dg}
C {lab_pin.sym} 20 -20 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -50 2 0 {name=l12 sig_type=std_logic lab=vss}
T {nfin=4, sram: highest threshold flavour, steepest falling VGS} 50 -60 0 0 0.2 0.2 {}
C {pfet.sym} 560 -50 0 0 {name=Np4 model=pmos_lvt l=20n nfin=20 delvtrand=0}
C {lab_pin.sym} 580 -80 2 0 {name=l13 sig_type=std_logic lab=ibias_ldo}
C {lab_pin.sym} 540 -50 0 0 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -20 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -50 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {nfin=20: 10 uA, single gate for headroom} 610 -60 0 0 0.2 0.2 {}
T {A single diode extrapolates to about 0.47 V on this kit. Its VGS is multiplied by 1.25} -200 100 0 0 0.25 0.25 {}
T {with the divider from rd to dg to bring the zero-slope point to 0.55 V.} -200 140 0 0 0.25 0.25 {}
