bias_loop: beta-helper loop on the tail base line, loaded by every tail
* ------------------------------------------------------------------------------
* bias_loop.sp    beta-helper loop of aq_bias on the macro's own blocks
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

* ------------------------------------------------------------------------------
* Macro blocks, helper emitter apart from vb_tail
* ------------------------------------------------------------------------------
xbias  ref vb_tail drive vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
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
* Probes
* ------------------------------------------------------------------------------
* Middlebrook break between the helper emitter and the line: vx injects a
* voltage and carries the current into the line, vy carries the current into
* the helper emitter, ii injects a current
vy    jb    drive    dc 0
vx    jb    vb_tail  dc 0 ac 0
ii    0     jb       dc 0 ac 0

* the helper emitter, apart from the line here
.nodeset v(drive)=1.0

.include benches/block_nodesets.inc

.control
set wr_singlescale
save vb_tail jb xbias.col_ref vx#branch vy#branch vsup#branch

* operating point
op
let vb_tail_v      = v(vb_tail)
let col_ref_v      = v(xbias.col_ref)
let helper_ma      = -i(vy)*1e3
let supply_ma      = -i(vsup)*1e3
print vb_tail_v col_ref_v helper_ma supply_ma

* voltage then current injection
alter vx acmag = 1
ac dec 20 1e4 1e11
set vloop = $curplot
alter vx acmag = 0
alter ii acmag = 1
ac dec 20 1e4 1e11
set iloop = $curplot

* return ratio, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -{$vloop}.v(jb)/{$vloop}.v(vb_tail)
let ti = {$iloop}.i(vy)/{$iloop}.i(vx)
let t  = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_bias real(t) imag(t)
rusage totalcputime
.endc
.end
