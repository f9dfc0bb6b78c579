v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf_preset: preset switch of C1} -200 -120 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vcap}
C {ipin.sym} -200 40 0 0 {name=p2 lab=preset}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vpre}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=96 delvtrand=0}
C {lab_pin.sym} 20 -30 0 0 {name=l_N1_20_-30 lab=vcap}
C {lab_pin.sym} -20 0 0 0 {name=l_N1_-20_0 lab=preset}
C {lab_pin.sym} 20 30 0 0 {name=l_N1_20_30 lab=vpre}
C {lab_pin.sym} 20 0 0 0 {name=l_N1_20_0 lab=vss}
T {nfin=96: under 150 ohm at 0.665 V gate and 0.3 V} -60 45 0 0 0.15 0.15 {}
