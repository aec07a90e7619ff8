* the TIA leaf cell, as the simulated netlist holds it
.subckt aq_tia in_p in_n out_p out_n tail fb_p fb_n vb_tail vdd vss
xrcp vdd out_p vss rppd w=4u l=4u b=0
xqt tail vb_tail te vss npn13G2 Nx=4
xrt te vss vss rppd w=10u l=1.18u b=0
.ends aq_tia
