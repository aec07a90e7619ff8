* ------------------------------------------------------------------------------
* model_quads.inc    front end and quads into the real TIA inputs
* ------------------------------------------------------------------------------
* The macro without its buffers, for the model bench's conversion run. The
* TIAs and DACs load the quads' collectors as in the macro, and each TIA
* output carries its route estimate alone. Instance names follow
* circuits/atavist_quad.sp, so that benches/block_nodesets.inc applies. The
* including deck sets prf_dbm and frf.

.include circuits/atavist_quad.sp

.param plo_dbm = 3
.param flo     = 240e9
.param alo     = {0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}
.param arf     = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

* ------------------------------------------------------------------------------
* Supply, reference and codes
* ------------------------------------------------------------------------------

vsup   vdd    0    {vdd}
iref   vdd    ref  100u

* gain code 8, offset code 0 on both channels
vg3    g3     0    {vdd}

* ------------------------------------------------------------------------------
* RF and LO through their source resistors, LO_Q lagging LO_I by 90 degrees
* ------------------------------------------------------------------------------

vrfp   rfp_s  0    sin(0 {arf} {frf} 0 0 0)
vrfn   rfn_s  0    sin(0 {arf} {frf} 0 0 180)
rrfp   rfp_s  rfp  50
rrfn   rfn_s  rfn  50

vloip  loip_s 0    sin(0 {alo} {flo} 0 0 90)
vloin  loin_s 0    sin(0 {alo} {flo} 0 0 270)
vloqp  loqp_s 0    sin(0 {alo} {flo} 0 0 0)
vloqn  loqn_s 0    sin(0 {alo} {flo} 0 0 180)
rloip  loip_s lo_ip 50
rloin  loin_s lo_in 50
rloqp  loqp_s lo_qp 50
rloqn  loqn_s lo_qn 50

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias  ref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn 0 aq_match
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q c_ip c_in c_qp c_qn
+      g3 0 0 0 g3 0 0 0 vdd 0 aq_core

xtia_i c_ip c_in t_ip t_in tail_i c_ip c_in vb_tail vdd 0 aq_tia
xdac_i c_ip c_in 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vdd 0 aq_tia
xdac_q c_qp c_qn 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac

* The buffers are left out, so the IF routes end open. rshunt holds their DC
* level, and benches/block_nodesets.inc needs the nets to exist.
xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in 0 aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn 0 aq_routes

.include benches/block_nodesets.inc
