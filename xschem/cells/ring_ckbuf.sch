v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_ckbuf: clock output buffer on vreg} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=a}
C {opin.sym} -180 -330 0 0 {name=p1 lab=y}
C {iopin.sym} -180 -300 0 0 {name=p2 lab=vreg}
C {iopin.sym} -90 -300 0 0 {name=p3 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=48 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l4 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -170 2 0 {name=l6 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 -200 2 0 {name=l7 sig_type=std_logic lab=vreg}
T {nfin=48: under half an element's input on n0} 50 -210 0 0 0.2 0.2 {}
C {nfet.sym} 0 -100 0 0 {name=N2 model=nmos_lvt l=20n nfin=48 delvtrand=0}
C {lab_pin.sym} 20 -130 2 0 {name=l8 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -70 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l11 sig_type=std_logic lab=vss}
T {nfin=48: under half an element's input on n0} 50 -110 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=32 delvtrand=0}
C {lab_pin.sym} 20 -30 2 0 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 30 2 0 {name=l14 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 0 2 0 {name=l15 sig_type=std_logic lab=vreg}
T {nfin=32: drives both divider inputs, about 3 fF} 50 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=24 delvtrand=0}
C {lab_pin.sym} 20 70 2 0 {name=l16 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 130 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 2 0 {name=l19 sig_type=std_logic lab=vss}
T {nfin=24: drives both divider inputs, about 3 fF} 50 90 0 0 0.2 0.2 {}
