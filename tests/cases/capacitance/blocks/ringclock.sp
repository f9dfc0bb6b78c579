* ringclock.sp : top of the case, with repeated instances
.subckt ringclock a y vdd vss
xfilter a mid vss filter
xinv1 mid n1 vdd vss unit_inv
xinv2 n1 y vdd vss unit_inv
xdecap1 vdd vss unit_decap
xdecap2 vdd vss unit_decap
xdecap3 vdd vss unit_decap
Cout y vss {1e-12 * c_scale}
Cwire_n1 n1 0 {cw}
.ends
