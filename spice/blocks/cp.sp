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
Xpd        iunit_cp iunit_cp vdd                                cp_mirror_p1  $ unit reference, 1 uA per fin
Xpc        iunit_cp nbias    vdd                                cp_mirror_p2  $ two units into the nmos reference
Xnd        nbias    nbias    vss                                cp_mirror_n2  $ two units, as the pmos copy

* ------------------------------------------------------------------------------------------
* Replica leg
* ------------------------------------------------------------------------------------------
* The amplifier trims the current of the nmos reference until a one-unit copy of a leg,
* switches on, balances with its midpoint at vctrl. Every down leg then sinks what its up leg
* sources at the present vctrl, where the plain mirror left them 7 to 11 % apart at the ends
* of the control range. The reference's diode keeps nbias a low-impedance node, so the loop
* has a single slow pole at the replica node.
Xrp        iunit_cp rps      vdd                                cp_mirror_p1  $ copy of one up unit
Xrsw       rps      rns      replica  vdd      vss              cp_replica_sw $ copies of the up and down switches, held on
Xrn        nbias    rns      vss                                cp_mirror_n1  $ copy of one down unit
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
Xleg0      pg0      ng0      up       upb      dn  dnb  vctrl  dump  vdd  vss  cp_leg1

* ------------------------------------------------------------------------------------------
* Leg 1, 2 units
* ------------------------------------------------------------------------------------------
Xleg1      pg1      ng1      up       upb      dn  dnb  vctrl  dump  vdd  vss  cp_leg2

* ------------------------------------------------------------------------------------------
* Leg 2, 4 units
* ------------------------------------------------------------------------------------------
Xleg2      pg2      ng2      up       upb      dn  dnb  vctrl  dump  vdd  vss  cp_leg4

* ------------------------------------------------------------------------------------------
* Leg 3, 8 units
* ------------------------------------------------------------------------------------------
Xleg3      pg3      ng3      up       upb      dn  dnb  vctrl  dump  vdd  vss  cp_leg8

.ends
