* wiring_garbled.spice    a capacitor whose value cannot be read
.subckt garbled c_ip c_in c_qp c_qn vss
C0 c_ip vss 4f
C1 c_in vss fourf
C2 c_qp vss 1f
C3 c_qn vss 1f
.ends garbled
