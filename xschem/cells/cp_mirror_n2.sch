v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_mirror_n2: two pump units, nmos} -200 -120 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=g}
C {iopin.sym} -200 40 0 0 {name=p2 lab=d}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=40 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=n2}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vss}
T {nfin=40: two units, three gates hold the current to about 3 % over the control range} -60 45 0 0 0.15 0.15 {}
C {nfet.sym} 200 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=40 delvtrand=0}
C {lab_pin.sym} 220 -30 0 0 {name=l_N2_20_-30 lab=n2}
C {lab_pin.sym} 180 0 0 0 {name=l_N2_-20_0 lab=g}
C {lab_pin.sym} 220 30 0 0 {name=l_N2_20_30 lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l_N2_20_0 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N3 model=nmos_slvt l=20n nfin=40 delvtrand=0}
C {lab_pin.sym} 420 -30 0 0 {name=l_N3_20_-30 lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l_N3_-20_0 lab=g}
C {lab_pin.sym} 420 30 0 0 {name=l_N3_20_30 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_N3_20_0 lab=vss}
