v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo_pass: regulator pass device} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -180 -360 0 0 {name=p0 lab=en}
C {ipin.sym} -70 -360 0 0 {name=p1 lab=gate}
C {opin.sym} 40 -360 0 0 {name=p2 lab=vreg}
C {iopin.sym} 150 -360 0 0 {name=p3 lab=vdd}
C {pfet.sym} 0 -200 0 0 {name=Npass model=pmos_slvt l=20n nfin=2000 delvtrand=0}
C {lab_pin.sym} 20 -230 2 0 {name=l1 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -170 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {nfin=2000, slvt: 3 mA at 110 mV drop with the gate above 0.38 V at ss} 50 -210 0 0 0.2 0.2 {}
C {pfet.sym} 560 -200 0 0 {name=Noff model=pmos_lvt l=20n nfin=2 delvtrand=0}
C {lab_pin.sym} 580 -230 2 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {nfin=2: shutdown switch} 610 -210 0 0 0.2 0.2 {}
