* wiring_known.spice    capacitors with a known sum on each collector
.subckt known c_ip c_in c_qp c_qn vss
C0 c_ip vss 4f
C1 c_ip c_in 2.5e-15
C2 c_in vss 0.001p
C3 c_qp vss 9f
C4 c_qn c_qp 1f
X0 c_ip c_in vss npn13g2 nx=1
.ends known
