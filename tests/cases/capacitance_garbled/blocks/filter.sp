* filter.sp : block with scaled and plain capacitors
.subckt filter in out vss
R1 in mid {1k*r_scale}
C1 mid vss {150q*c_scale}
C2 out vss 2.5p
Cwire_mid mid 0 {cw}
.ends
