* extracted netlist of the small hierarchy's inner cell, net e1 unlabelled
.subckt inner a b vss
X0 a b net_3 vss npn13G2 Nx=1
X1 a b vss vss sg13_hv_nmos w=1u l=0.45u
.ends inner
