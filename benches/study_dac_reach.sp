* ------------------------------------------------------------------------------
* study_dac_reach.sp    offset DAC unit and reach from aq_bias
* ------------------------------------------------------------------------------

vsup  vdd  0 {vdd}
iref  vdd  ref 100u

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias ref vb_tail vb_tail vb_dac vb_lo tip tin tqp tqn vdd 0 aq_bias
xdac  dp dn d4 d3 d2 d1 d0 vb_dac vdd 0 aq_offset_dac

* the Q channel's DAC at code 0 on the same vb_dac
xdacq dq dq 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac

* ------------------------------------------------------------------------------
* Bench elements
* ------------------------------------------------------------------------------
* quad tail pins parked at their emitter level, DAC outputs at the TIA input
vtail tail 0 0.93
vtip  tail tip 0
vtin  tail tin 0
vtqp  tail tqp 0
vtqn  tail tqn 0

vin   din 0 {vdd - 0.55}
vmp   din dp  0
vmn   din dn  0
vmq   din dq  0

* offset code: one swept source, decoded into the five bit levels
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 32.25 : v(code) + 0.25
bd4   d4   0 v = {vdd} * floor(v(word) / 16)
bd3   d3   0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bd2   d2   0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bd1   d1   0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bd0   d0   0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))

.nodeset v(vb_tail)=1.0 v(vb_dac)=0.75 v(xbias.col_ref)=1.8 v(xbias.pb)=0.72
+ v(xbias.pg)={vdd-0.9} v(xbias.pg2)={vdd-0.85} v(ref)=0.8
+ v(xbias.pc)=0.75 v(xbias.pe)=0.11

.control
save vmp#branch vmn#branch xbias.pe
save @n.xbias.xmpc.nsg13_hv_pmos[ids]

* codes 0 and +15, then 0 and -16
dc vcode 0 15 15
dc vcode 0 -16 -16

let i_zero = dc1.vmp#branch[0] - dc1.vmn#branch[0]
let i_up = dc1.vmp#branch[1] - dc1.vmn#branch[1]
let i_down = dc2.vmp#branch[1] - dc2.vmn#branch[1]
let i_reference_ua = abs(dc1.@n.xbias.xmpc.nsg13_hv_pmos[ids][0]) * 1e6
let v_ptat_mv = dc1.xbias.pe[0] * 1e3

let reach_up_ua = (i_up - i_zero) * 1e6
let reach_down_ua = (i_zero - i_down) * 1e6
let i_unit_ua = (i_up - i_down) / 62 * 1e6

* vb_dac copy from xmpc against the unit it sets
let unit_over_reference = i_unit_ua / i_reference_ua
print i_unit_ua reach_up_ua reach_down_ua i_reference_ua unit_over_reference v_ptat_mv
.endc
.end
