* ------------------------------------------------------------------------------
* atavist_quad.sp    top level of the quadrature downconversion macro
* ------------------------------------------------------------------------------

.subckt atavist_quad vdd vss rfp rfn lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn iref
+ offs_i4 offs_i3 offs_i2 offs_i1 offs_i0 offs_q4 offs_q3 offs_q2 offs_q1 offs_q0
+ gain_i3 gain_i2 gain_i1 gain_i0 gain_q3 gain_q2 gain_q1 gain_q0 pd

* supply header and power-down; every other block runs from vddi
xpower pd iref vddi vdd vss aq_power

* bias and quad tails
xbias  iref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vddi vss aq_bias

* rf and lo networks
xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn vss aq_match

* drawn core: quads, TIA input pairs, gain ladders; each ladder joins its TIA input
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q c_ip c_in c_qp c_qn
+      gain_i3 gain_i2 gain_i1 gain_i0 gain_q3 gain_q2 gain_q1 gain_q0 vddi vss aq_core

* i channel; fb_p and fb_n join the TIA inputs
xtia_i c_ip c_in t_ip t_in tail_i c_ip c_in vb_tail vddi vss aq_tia
xdac_i c_ip c_in offs_i4 offs_i3 offs_i2 offs_i1 offs_i0 vb_dac vddi vss aq_offset_dac
xbuf_i t_ip t_in if_ip if_in vb_tail vddi vss aq_buffer

* q channel
xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vddi vss aq_tia
xdac_q c_qp c_qn offs_q4 offs_q3 offs_q2 offs_q1 offs_q0 vb_dac vddi vss aq_offset_dac
xbuf_q t_qp t_qn if_qp if_qn vb_tail vddi vss aq_buffer

* routes between the blocks
xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in vss aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn vss aq_routes

.ends atavist_quad

* ------------------------------------------------------------------------------
* Route estimates between blocks, one channel
* ------------------------------------------------------------------------------
* The drawn cells carry their own extracted wiring; these are the routes that
* join them at the top level, which is not drawn.

.subckt aq_routes c_p c_n t_p t_n tail if_p if_n vss

* core to TIA bleeds and DAC
cwcp  c_p   vss 9f
cwcn  c_n   vss 9f

* core to TIA loads and buffer
cwtp  t_p   vss 8f
cwtn  t_n   vss 8f

* core to TIA tail
cwtl  tail  vss 3f

* buffer outputs to the pins
cwip  if_p  vss 8f
cwin  if_n  vss 8f

.ends aq_routes
