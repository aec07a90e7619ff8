* ------------------------------------------------------------------------------
* power_ports.inc    ports of the macro for the power-down benches
* ------------------------------------------------------------------------------
* The deck drives vdd, iref_pin and pd_pin and sets alo, the peak of each side
* of the LO sources.

* ------------------------------------------------------------------------------
* RF idle, LO on, codes at reset
* ------------------------------------------------------------------------------
rrfp  rfp   0  50
rrfn  rfn   0  50

vloip loip_s 0 sin(0 {alo} {flo} 0 0 90)
vloin loin_s 0 sin(0 {alo} {flo} 0 0 270)
vloqp loqp_s 0 sin(0 {alo} {flo} 0 0 0)
vloqn loqn_s 0 sin(0 {alo} {flo} 0 0 180)
rloip loip_s lo_ip 50
rloin loin_s lo_in 50
rloqp loqp_s lo_qp 50
rloqn loqn_s lo_qn 50

voi4  oi4   0  0
voi3  oi3   0  0
voi2  oi2   0  0
voi1  oi1   0  0
voi0  oi0   0  0
voq4  oq4   0  0
voq3  oq3   0  0
voq2  oq2   0  0
voq1  oq1   0  0
voq0  oq0   0  0
vgi3  gi3   0  0
vgi2  gi2   0  0
vgi1  gi1   0  0
vgi0  gi0   0  0
vgq3  gq3   0  0
vgq2  gq2   0  0
vgq1  gq1   0  0
vgq0  gq0   0  0

xdut vdd 0 rfp rfn lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn iref_pin
+ oi4 oi3 oi2 oi1 oi0 oq4 oq3 oq2 oq1 oq0 gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 pd_pin atavist_quad

rload_i if_ip if_in 100
rload_q if_qp if_qn 100
