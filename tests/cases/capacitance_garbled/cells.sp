* cells.sp : two leaf cells with their own capacitors
.subckt unit_inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a vss vss nmos_lvt l=20n nfin=2
Chold y vss 0.5f
Cwire_y y 0 {cw}
.ends
.subckt unit_decap vdd vss
Cdecap vdd vss {2p*c_scale}
.ends
