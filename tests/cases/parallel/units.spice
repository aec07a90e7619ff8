* four units of one cell, one turned round, a dummy and a steering device
.subckt cell p s vb vss
X0 s vb vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=7u w=3u l=1u pre_layout=0
X1 vss vb s vss sg13_hv_nmos ad=4p pd=9u as=3p ps=8u w=3u l=1u pre_layout=0
X2 s vb vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=7u w=3u l=1u pre_layout=0
X3 s vb vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=7u w=3u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=6u as=90p ps=0.5m w=3u l=1u pre_layout=0
X5 p vb s vss sg13_hv_nmos ad=5p pd=30u as=5p ps=30u w=16u l=0.45u pre_layout=0
X6 s vb vss vss sg13_hv_nmos ad=1p pd=6u as=2p ps=7u w=3u l=2u pre_layout=0
Cw0 p vss 1.5e-15
Cw1 s vb 2e-16
.ends cell
