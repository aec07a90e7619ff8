dac: I-channel offset DAC transfer to the IF output at DC
* ------------------------------------------------------------------------------
* dac.sp    offset DAC transfer on the macro's own blocks
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

* ------------------------------------------------------------------------------
* Supply, reference and idle ports
* ------------------------------------------------------------------------------
vsup  vdd   0    {vdd}
iref  vdd   ref  100u

rrfp  rfp   0    50
rrfn  rfn   0    50
rloip lo_ip 0    50
rloin lo_in 0    50
rloqp lo_qp 0    50
rloqn lo_qn 0    50

* gain code 8 on both channels
vg3   g3    0    {vdd}
vg2   g2    0    0
vg1   g1    0    0
vg0   g0    0    0

* I offset code: one swept source, decoded into the five bit levels
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 32.25 : v(code) + 0.25
bd4   d4   0 v = {vdd} * floor(v(word) / 16)
bd3   d3   0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bd2   d2   0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bd1   d1   0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bd0   d0   0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))

* ------------------------------------------------------------------------------
* Macro blocks
* ------------------------------------------------------------------------------
xbias  ref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn 0 aq_match
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q c_ip c_in c_qp c_qn
+      g3 g2 g1 g0 g3 g2 g1 g0 vdd 0 aq_core

xtia_i c_ip c_in t_ip t_in tail_i c_ip c_in vb_tail vdd 0 aq_tia
xdac_i dac_p dac_n d4 d3 d2 d1 d0 vb_dac vdd 0 aq_offset_dac
xbuf_i t_ip t_in if_ip if_in vb_tail vdd 0 aq_buffer

xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vdd 0 aq_tia
xdac_q c_qp c_qn 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xbuf_q t_qp t_qn if_qp if_qn vb_tail vdd 0 aq_buffer

xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in 0 aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn 0 aq_routes

rload_i if_ip if_in 100
rload_q if_qp if_qn 100

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* DAC output currents
vmp   c_ip  dac_p  0
vmn   c_in  dac_n  0

.include benches/block_nodesets.inc

.control
save if_ip if_in vmp#branch vmn#branch

* two sweeps out from code 0, whose operating point converges at every corner;
* a single sweep from -16 failed at its first point at fast_cold
dc vcode 0 15 1
dc vcode 0 -16 -1

let vdiff = vector(32)
let idiff = vector(32)
let index = 0
while index lt 16
  let vdiff[16 + index] = dc1.if_ip[index] - dc1.if_in[index]
  let idiff[16 + index] = dc1.vmp#branch[index] - dc1.vmn#branch[index]
  let vdiff[15 - index] = dc2.if_ip[index + 1] - dc2.if_in[index + 1]
  let idiff[15 - index] = dc2.vmp#branch[index + 1] - dc2.vmn#branch[index + 1]
  let index = index + 1
end

shell rm -f dac.txt
let index = 0
while index lt 32
  let code = index - 16
  let out = vdiff[index]
  echo "$&code $&out" >> dac.txt
  let index = index + 1
end

* summary under the bench's own names; the step figure is computed from dac.txt
let i_unit_ua = (idiff[31] - idiff[0]) / 62 * 1e6
let offset_code0_mv = vdiff[16] * 1e3
print i_unit_ua offset_code0_mv
rusage totalcputime
.endc
.end
