* ==========================================================================================
* cp.sp : current-steering charge pump
* ==========================================================================================

.subckt cp vdd vss up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl

* ------------------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------------------
* Every current source is a stack of three minimum gates. A single 20 nm gate moves about
* 10 % each way over the control range, and the stack holds it to about 3 % while still
* saturating with 0.2 V across it.
Npd1       pd1      iunit_cp vdd      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ unit reference, 1 uA per fin
Npd2       pd2      iunit_cp pd1      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Npd3       iunit_cp iunit_cp pd2      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Npc1       pc1      iunit_cp vdd      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06 $ two units into the nmos reference
Npc2       pc2      iunit_cp pc1      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Npc3       nbias    iunit_cp pc2      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Nnd1       nd1      nbias    vss      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06 $ two units, as the pmos copy
Nnd2       nd2      nbias    nd1      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Nnd3       nbias    nbias    nd2      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06

* ------------------------------------------------------------------------------------------
* Replica leg
* ------------------------------------------------------------------------------------------
* The amplifier trims the current of the nmos reference until a one-unit copy of a leg,
* switches on, balances with its midpoint at vctrl. Every down leg then sinks what its up leg
* sources at the present vctrl, where the plain mirror left them 7 to 11 % apart at the ends
* of the control range. The reference's diode keeps nbias a low-impedance node, so the loop
* has a single slow pole at the replica node.
Nrp1       rp1      iunit_cp vdd      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ copy of one up unit
Nrp2       rp2      iunit_cp rp1      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Nrp3       rps      iunit_cp rp2      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Nrpo       replica  vss      rps      vdd  pmos_slvt l=20n nfin=4    asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ copy of the up switch, held on
Nrno       replica  vdd      rns      vss  nmos_slvt l=20n nfin=8    asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ copy of the down switch, held on
Nrn3       rns      nbias    rn2      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ copy of one down unit
Nrn2       rn2      nbias    rn1      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Nrn1       rn1      nbias    vss      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Xamp replica vctrl iunit_cp nbias nbias vdd vss cp_amp
Creplica replica vss {0.5p*c_scale} $ dominant pole of the replica loop
Cpbias vdd iunit_cp {1p*c_scale} $ holds the bias gates against switch kickback
Cnbias nbias vss {1p*c_scale}

* ------------------------------------------------------------------------------------------
* Leg enables
* ------------------------------------------------------------------------------------------
Xsel0 n0 cp_en iunit_cp nbias pg0 ng0 vdd vss cp_select
Xsel1 n1 cp_en iunit_cp nbias pg1 ng1 vdd vss cp_select
Xsel2 n2 cp_en iunit_cp nbias pg2 ng2 vdd vss cp_select
Xsel3 n3 cp_en iunit_cp nbias pg3 ng3 vdd vss cp_select

* ------------------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------------------
Xbuffer vctrl iunit_cp nbias dump vdd vss cp_buffer
Cdump dump vss {2p*c_scale} $ absorbs the leg current while the buffer slews

* ------------------------------------------------------------------------------------------
* Leg 0, 1 unit
* ------------------------------------------------------------------------------------------
Nup0a      ua0      pg0      vdd      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ 1 x 20 fins
Nup0b      ub0      pg0      ua0      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Nup0c      us0      pg0      ub0      vdd  pmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Nupo0      vctrl    upb      us0      vdd  pmos_slvt l=20n nfin=4    asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07 $ 1 x 4 fins, about 10 mV drop
Nupd0      dump     up       us0      vdd  pmos_slvt l=20n nfin=4    asej=3.672e-15 adej=3.672e-15 psej=2.72e-07 pdej=2.72e-07
Ndno0      vctrl    dn       ns0      vss  nmos_slvt l=20n nfin=8    asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ 1 x 8 fins, keeps the drop near 5 mV at the bottom of the range
Ndnd0      dump     dnb      ns0      vss  nmos_slvt l=20n nfin=8    asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Ndn0c      ns0      ng0      nb0      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06 $ 1 x 20 fins
Ndn0b      nb0      ng0      na0      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06
Ndn0a      na0      ng0      vss      vss  nmos_slvt l=20n nfin=20   asej=1.836e-14 adej=1.836e-14 psej=1.36e-06 pdej=1.36e-06

* ------------------------------------------------------------------------------------------
* Leg 1, 2 units
* ------------------------------------------------------------------------------------------
Nup1a      ua1      pg1      vdd      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06 $ 2 x 20 fins
Nup1b      ub1      pg1      ua1      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Nup1c      us1      pg1      ub1      vdd  pmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Nupo1      vctrl    upb      us1      vdd  pmos_slvt l=20n nfin=8    asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07 $ 2 x 4 fins, about 10 mV drop
Nupd1      dump     up       us1      vdd  pmos_slvt l=20n nfin=8    asej=7.344e-15 adej=7.344e-15 psej=5.44e-07 pdej=5.44e-07
Ndno1      vctrl    dn       ns1      vss  nmos_slvt l=20n nfin=16   asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06 $ 2 x 8 fins, keeps the drop near 5 mV at the bottom of the range
Ndnd1      dump     dnb      ns1      vss  nmos_slvt l=20n nfin=16   asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
Ndn1c      ns1      ng1      nb1      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06 $ 2 x 20 fins
Ndn1b      nb1      ng1      na1      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06
Ndn1a      na1      ng1      vss      vss  nmos_slvt l=20n nfin=40   asej=3.672e-14 adej=3.672e-14 psej=2.72e-06 pdej=2.72e-06

* ------------------------------------------------------------------------------------------
* Leg 2, 4 units
* ------------------------------------------------------------------------------------------
Nup2a      ua2      pg2      vdd      vdd  pmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06 $ 4 x 20 fins
Nup2b      ub2      pg2      ua2      vdd  pmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06
Nup2c      us2      pg2      ub2      vdd  pmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06
Nupo2      vctrl    upb      us2      vdd  pmos_slvt l=20n nfin=16   asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06 $ 4 x 4 fins, about 10 mV drop
Nupd2      dump     up       us2      vdd  pmos_slvt l=20n nfin=16   asej=1.469e-14 adej=1.469e-14 psej=1.088e-06 pdej=1.088e-06
Ndno2      vctrl    dn       ns2      vss  nmos_slvt l=20n nfin=32   asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06 $ 4 x 8 fins, keeps the drop near 5 mV at the bottom of the range
Ndnd2      dump     dnb      ns2      vss  nmos_slvt l=20n nfin=32   asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06
Ndn2c      ns2      ng2      nb2      vss  nmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06 $ 4 x 20 fins
Ndn2b      nb2      ng2      na2      vss  nmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06
Ndn2a      na2      ng2      vss      vss  nmos_slvt l=20n nfin=80   asej=7.344e-14 adej=7.344e-14 psej=5.44e-06 pdej=5.44e-06

* ------------------------------------------------------------------------------------------
* Leg 3, 8 units
* ------------------------------------------------------------------------------------------
Nup3a      ua3      pg3      vdd      vdd  pmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05 $ 8 x 20 fins
Nup3b      ub3      pg3      ua3      vdd  pmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05
Nup3c      us3      pg3      ub3      vdd  pmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05
Nupo3      vctrl    upb      us3      vdd  pmos_slvt l=20n nfin=32   asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06 $ 8 x 4 fins, about 10 mV drop
Nupd3      dump     up       us3      vdd  pmos_slvt l=20n nfin=32   asej=2.938e-14 adej=2.938e-14 psej=2.176e-06 pdej=2.176e-06
Ndno3      vctrl    dn       ns3      vss  nmos_slvt l=20n nfin=64   asej=5.875e-14 adej=5.875e-14 psej=4.352e-06 pdej=4.352e-06 $ 8 x 8 fins, keeps the drop near 5 mV at the bottom of the range
Ndnd3      dump     dnb      ns3      vss  nmos_slvt l=20n nfin=64   asej=5.875e-14 adej=5.875e-14 psej=4.352e-06 pdej=4.352e-06
Ndn3c      ns3      ng3      nb3      vss  nmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05 $ 8 x 20 fins
Ndn3b      nb3      ng3      na3      vss  nmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05
Ndn3a      na3      ng3      vss      vss  nmos_slvt l=20n nfin=160  asej=1.469e-13 adej=1.469e-13 psej=1.088e-05 pdej=1.088e-05

.ends
