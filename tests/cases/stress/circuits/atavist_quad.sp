* small hierarchy for the stress probe generator
.subckt inner a b vss
xq1 a b e1 vss npn13G2 Nx=1
+ le=0.96u
xm1 a b vss vss sg13_hv_nmos w=1u l=0.45u
.ends inner
.subckt atavist_quad vdd vss top
x1 vdd top vss inner
xq2 top vdd vss vss npn13G2 Nx=2
.ends atavist_quad
