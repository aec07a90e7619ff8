* ------------------------------------------------------------------------------
* model_blocks.inc    macro from its blocks for the model bench
* ------------------------------------------------------------------------------
* The including deck places aq_match, whose base ports it joins to b_ip, b_in,
* b_qp and b_qn of the core. Instance names follow circuits/atavist_quad.sp,
* so that benches/block_nodesets.inc applies.

.include circuits/atavist_quad.sp

* ------------------------------------------------------------------------------
* Supply, reference and idle ports
* ------------------------------------------------------------------------------

vsup   vdd    0    {vdd}
iref   vdd    ref  100u

rrfp   rfp    0    50
rrfn   rfn    0    50
rloip  lo_ip  0    50
rloin  lo_in  0    50
rloqp  lo_qp  0    50
rloqn  lo_qn  0    50

* ------------------------------------------------------------------------------
* Gain codes, code 8 on both channels
* ------------------------------------------------------------------------------

vgi3   gi3    0    {vdd}
vgi2   gi2    0    0
vgi1   gi1    0    0
vgi0   gi0    0    0
vgq3   gq3    0    {vdd}
vgq2   gq2    0    0
vgq1   gq1    0    0
vgq0   gq0    0    0

* ------------------------------------------------------------------------------
* Offset codes, each a swept source decoded into five bit levels
* ------------------------------------------------------------------------------

vcode_i  code_i  0  0
bword_i  word_i  0  v = v(code_i) < -0.5 ? v(code_i) + 32.25 : v(code_i) + 0.25
boi4     oi4     0  v = {vdd} * floor(v(word_i) / 16)
boi3     oi3     0  v = {vdd} * (floor(v(word_i) / 8) - 2 * floor(v(word_i) / 16))
boi2     oi2     0  v = {vdd} * (floor(v(word_i) / 4) - 2 * floor(v(word_i) / 8))
boi1     oi1     0  v = {vdd} * (floor(v(word_i) / 2) - 2 * floor(v(word_i) / 4))
boi0     oi0     0  v = {vdd} * (floor(v(word_i)) - 2 * floor(v(word_i) / 2))

vcode_q  code_q  0  0
bword_q  word_q  0  v = v(code_q) < -0.5 ? v(code_q) + 32.25 : v(code_q) + 0.25
boq4     oq4     0  v = {vdd} * floor(v(word_q) / 16)
boq3     oq3     0  v = {vdd} * (floor(v(word_q) / 8) - 2 * floor(v(word_q) / 16))
boq2     oq2     0  v = {vdd} * (floor(v(word_q) / 4) - 2 * floor(v(word_q) / 8))
boq1     oq1     0  v = {vdd} * (floor(v(word_q) / 2) - 2 * floor(v(word_q) / 4))
boq0     oq0     0  v = {vdd} * (floor(v(word_q)) - 2 * floor(v(word_q) / 2))

* ------------------------------------------------------------------------------
* Macro blocks
* ------------------------------------------------------------------------------

xbias  ref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q c_ip c_in c_qp c_qn
+      gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 vdd 0 aq_core

xtia_i c_ip c_in t_ip t_in tail_i c_ip c_in vb_tail vdd 0 aq_tia
xdac_i c_ip c_in oi4 oi3 oi2 oi1 oi0 vb_dac vdd 0 aq_offset_dac
xbuf_i t_ip t_in if_ip if_in vb_tail vdd 0 aq_buffer

xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vdd 0 aq_tia
xdac_q c_qp c_qn oq4 oq3 oq2 oq1 oq0 vb_dac vdd 0 aq_offset_dac
xbuf_q t_qp t_qn if_qp if_qn vb_tail vdd 0 aq_buffer

xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in 0 aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn 0 aq_routes

rload_i  if_ip  if_in  100
rload_q  if_qp  if_qn  100

* ------------------------------------------------------------------------------
* Test currents in parallel with the quads
* ------------------------------------------------------------------------------
* Each source draws its AC current out of its node, in the sense of a switch's
* collector current. The bench drives one pair at a time, +1 on c_p and -1 on
* c_n, so Z = v(if_p, if_n) / (i_p - i_n) is half the differential output.

itip   c_ip   0    dc 0 ac 0 sin(0 0 1e9 0 0 0)
itin   c_in   0    dc 0 ac 0 sin(0 0 1e9 0 0 180)
itqp   c_qp   0    dc 0 ac 0 sin(0 0 1e9 0 0 0)
itqn   c_qn   0    dc 0 ac 0 sin(0 0 1e9 0 0 180)

.include benches/block_nodesets.inc
