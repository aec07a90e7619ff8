* ------------------------------------------------------------------------------
* study_power_up.sp    supply ramp with late iref, peak npn V_CE
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

.param tramp = 100n
.param tiref = 300n

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* vdd ramps in 100 ns, and iref arrives 200 ns after vdd is up
vsup vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref_pin pwl(0 0 {tiref} 0 {tiref + 10n} 100u)

* ------------------------------------------------------------------------------
* Ports: LO and RF idle through their source resistors, codes low
* ------------------------------------------------------------------------------
rrfp  rfp   0 50
rrfn  rfn   0 50
rloip lo_ip 0 50
rloin lo_in 0 50
rloqp lo_qp 0 50
rloqn lo_qn 0 50

xdut vdd 0 rfp rfn lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn iref_pin
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 atavist_quad

rload_i if_ip if_in 100
rload_q if_qp if_qn 100

.control
save vsup#branch if_ip if_in if_qp if_qn
+ xdut.e_ip xdut.e_in xdut.e_qp xdut.e_qn xdut.c_ip xdut.c_in xdut.c_qp xdut.c_qn
+ xdut.t_ip xdut.t_in xdut.t_qp xdut.t_qn xdut.vb_tail xdut.vb_lo xdut.vb_dac
+ xdut.xbias.etip xdut.xbias.etin xdut.xbias.etqp xdut.xbias.etqn
+ xdut.xbias.cref xdut.xbias.eref xdut.xbias.chlp
+ xdut.xbias.pb xdut.xbias.pc xdut.xbias.pe xdut.xbias.pg2
+ xdut.tail_i xdut.xtia_i.te xdut.tail_q xdut.xtia_q.te
+ xdut.xbuf_i.col xdut.xbuf_i.tep xdut.xbuf_i.ten xdut.xbuf_q.col xdut.xbuf_q.tep xdut.xbuf_q.ten
tran 0.1n 600n

* quad emitter tails
let vce_tail_ip = vecmax(v(xdut.e_ip) - v(xdut.xbias.etip))
let vce_tail_in = vecmax(v(xdut.e_in) - v(xdut.xbias.etin))
let vce_tail_qp = vecmax(v(xdut.e_qp) - v(xdut.xbias.etqp))
let vce_tail_qn = vecmax(v(xdut.e_qn) - v(xdut.xbias.etqn))

* bias internals
let vce_reference = vecmax(v(xdut.xbias.cref) - v(xdut.xbias.eref))
let vce_helper    = vecmax(v(xdut.xbias.chlp) - v(xdut.vb_tail))
let vce_ptat_x8   = vecmax(v(xdut.xbias.pc) - v(xdut.xbias.pe))
let vce_ptat_x1   = vecmax(v(xdut.xbias.pb))
let vce_ptat_ls   = vecmax(v(xdut.xbias.pg2) - v(xdut.xbias.pc))

* switches, each collector against each emitter it shares a device with
let vce_switch_i = vecmax(max(max(v(xdut.c_ip) - v(xdut.e_ip), v(xdut.c_in) - v(xdut.e_ip)), max(v(xdut.c_ip) - v(xdut.e_in), v(xdut.c_in) - v(xdut.e_in))))
let vce_switch_q = vecmax(max(max(v(xdut.c_qp) - v(xdut.e_qp), v(xdut.c_qn) - v(xdut.e_qp)), max(v(xdut.c_qp) - v(xdut.e_qn), v(xdut.c_qn) - v(xdut.e_qn))))

* TIA pairs and tails
let vce_tia_pair_i = vecmax(max(v(xdut.t_ip), v(xdut.t_in)) - v(xdut.tail_i))
let vce_tia_pair_q = vecmax(max(v(xdut.t_qp), v(xdut.t_qn)) - v(xdut.tail_q))
let vce_tia_tail_i = vecmax(v(xdut.tail_i) - v(xdut.xtia_i.te))
let vce_tia_tail_q = vecmax(v(xdut.tail_q) - v(xdut.xtia_q.te))

* buffer followers and tails
let vce_follower_i = vecmax(v(xdut.xbuf_i.col) - min(v(if_ip), v(if_in)))
let vce_follower_q = vecmax(v(xdut.xbuf_q.col) - min(v(if_qp), v(if_qn)))
let vce_buf_tail_i = vecmax(max(v(if_ip) - v(xdut.xbuf_i.tep), v(if_in) - v(xdut.xbuf_i.ten)))
let vce_buf_tail_q = vecmax(max(v(if_qp) - v(xdut.xbuf_q.tep), v(if_qn) - v(xdut.xbuf_q.ten)))

let vce_bias_peak_v = max(max(max(vce_tail_ip, vce_tail_in), max(vce_tail_qp, vce_tail_qn)), max(max(vce_reference, vce_helper), max(max(vce_ptat_x8, vce_ptat_x1), vce_ptat_ls)))
let vce_macro_peak_v = max(max(max(vce_switch_i, vce_switch_q), max(max(vce_tia_pair_i, vce_tia_pair_q), max(vce_tia_tail_i, vce_tia_tail_q))), max(max(vce_follower_i, vce_follower_q), max(vce_buf_tail_i, vce_buf_tail_q)))
print vce_tail_ip vce_tail_in vce_tail_qp vce_tail_qn
print vce_reference vce_helper vce_ptat_x8 vce_ptat_x1 vce_ptat_ls
print vce_switch_i vce_switch_q vce_tia_pair_i vce_tia_pair_q vce_tia_tail_i vce_tia_tail_q
print vce_follower_i vce_follower_q vce_buf_tail_i vce_buf_tail_q
print vce_bias_peak_v vce_macro_peak_v

* supply current: peak over the ramp, before iref and settled
let isup = -i(vsup) * 1e3
let i_supply_peak_ma = vecmax(isup)
meas tran i_supply_before_iref_ma avg isup from=250n to=290n
meas tran i_supply_final_ma avg isup from=550n to=600n
meas tran vb_dac_final_v avg v(xdut.vb_dac) from=550n to=600n
meas tran vb_tail_final_v avg v(xdut.vb_tail) from=550n to=600n
meas tran vb_lo_final_v avg v(xdut.vb_lo) from=550n to=600n
print i_supply_peak_ma
.endc
.end
