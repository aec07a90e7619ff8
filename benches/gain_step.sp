gain_step: I-channel transimpedance at 1 GHz at every gain code
* ------------------------------------------------------------------------------
* gain_step.sp    I-channel transimpedance at every gain code
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

.param code = 0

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

* gain code, the same on both channels
vg3   g3    0    {vdd*floor(code/8)}
vg2   g2    0    {vdd*(floor(code/4) - 2*floor(code/8))}
vg1   g1    0    {vdd*(floor(code/2) - 2*floor(code/4))}
vg0   g0    0    {vdd*(code - 2*floor(code/2))}

* ------------------------------------------------------------------------------
* Macro blocks
* ------------------------------------------------------------------------------
xbias  ref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn 0 aq_match
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q c_ip c_in c_qp c_qn
+      g3 g2 g1 g0 g3 g2 g1 g0 vdd 0 aq_core

xtia_i c_ip c_in t_ip t_in tail_i c_ip c_in vb_tail vdd 0 aq_tia
xdac_i c_ip c_in 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xbuf_i t_ip t_in if_ip if_in vb_tail vdd 0 aq_buffer

xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vdd 0 aq_tia
xdac_q c_qp c_qn 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xbuf_q t_qp t_qn if_qp if_qn vb_tail vdd 0 aq_buffer

xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in 0 aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn 0 aq_routes

rload_i if_ip if_in 100
rload_q if_qp if_qn 100

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
* test current in parallel with the quads, differential
itp   c_ip  0    dc 0 ac 1
itn   c_in  0    dc 0 ac -1

.include benches/block_nodesets.inc

.control
save if_ip if_in
shell rm -f gain_step.txt

* v_od over i_p - i_n at the buffer output, one row per code
let high = @vsup[dc]
let k = 0
while k < 16
  let bit3 = high*floor(k/8)
  let bit2 = high*(floor(k/4) - 2*floor(k/8))
  let bit1 = high*(floor(k/2) - 2*floor(k/4))
  let bit0 = high*(k - 2*floor(k/2))
  alter vg3 dc = $&bit3
  alter vg2 dc = $&bit2
  alter vg1 dc = $&bit1
  alter vg0 dc = $&bit0
  ac lin 1 1e9 1e9
  let zt = mag(v(if_ip) - v(if_in))/2
  echo "$&k $&zt" >> gain_step.txt
  destroy
  let k = k + 1
end
rusage totalcputime
.endc
.end
