* ------------------------------------------------------------------------------
* study_bias.sp    aq_bias operating point with stand-in loads
* ------------------------------------------------------------------------------

vsup  vdd  0 {vdd}
vbias vddb vdd 0
iref  vdd  ref 100u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xbias ref vb_tail vb_tail vb_dac vb_lo tip tin tqp tqn vddb 0 aq_bias

* ------------------------------------------------------------------------------
* Bench elements
* ------------------------------------------------------------------------------
* quad stand-in: two Nx = 2 switches on each emitter node, bases on vb_lo,
* collectors held at the TIA input level
vcol col 0 {vdd - 0.55}
xs1 col vb_lo eip 0 npn13G2 Nx=2
xs2 col vb_lo eip 0 npn13G2 Nx=2
xs3 col vb_lo ein 0 npn13G2 Nx=2
xs4 col vb_lo ein 0 npn13G2 Nx=2
xs5 col vb_lo eqp 0 npn13G2 Nx=2
xs6 col vb_lo eqp 0 npn13G2 Nx=2
xs7 col vb_lo eqn 0 npn13G2 Nx=2
xs8 col vb_lo eqn 0 npn13G2 Nx=2
vmip eip tip 0
vmin ein tin 0
vmqp eqp tqp 0
vmqn eqn tqn 0

* the other tails on vb_tail: two TIA tails (4 mA) and four follower tails (5 mA)
vtc  tc 0 1.2
vti  tc ci 0
vtq  tc cq 0
vfa  tc fa 0
vfb  tc fb 0
vfc  tc fc 0
vfd  tc fd 0
xqti ci vb_tail ei 0 npn13G2 Nx=4
xrti ei 0 0 rppd w=10u l=1.18u b=0
xqtq cq vb_tail eq 0 npn13G2 Nx=4
xrtq eq 0 0 rppd w=10u l=1.18u b=0
xqfa fa vb_tail efa 0 npn13G2 Nx=5
xrfa efa 0 0 rppd w=12.5u l=1.18u b=0
xqfb fb vb_tail efb 0 npn13G2 Nx=5
xrfb efb 0 0 rppd w=12.5u l=1.18u b=0
xqfc fc vb_tail efc 0 npn13G2 Nx=5
xrfc efc 0 0 rppd w=12.5u l=1.18u b=0
xqfd fd vb_tail efd 0 npn13G2 Nx=5
xrfd efd 0 0 rppd w=12.5u l=1.18u b=0

* both offset DACs at code 0 into the TIA input level
vdin din 0 {vdd - 0.55}
vdi  din dip 0
vdq  din diq 0
xdaci dip din 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xdacq diq din 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac

.control
op

let i_tail_ip_ma = i(vmip) * 1e3
let i_tail_in_ma = i(vmin) * 1e3
let i_tail_qp_ma = i(vmqp) * 1e3
let i_tail_qn_ma = i(vmqn) * 1e3
let i_tia_ma     = i(vti) * 1e3
let i_follow_ma  = i(vfa) * 1e3
let vce_tail_v   = v(tip) - v(xbias.etip)
let v_emitter_v  = v(tip)
let vb_tail_v    = v(vb_tail)
let vb_lo_v      = v(vb_lo)
let vb_lo_drop_v = v(vdd) - v(vb_lo)
let vb_dac_v     = v(vb_dac)
let v_iref_v     = v(ref)
let vce_ref_v    = v(xbias.cref) - v(xbias.eref)
let vce_helper_v = v(xbias.chlp) - v(vb_tail)
let vsd_mirror_v = v(vdd) - v(xbias.col_ref)
let vce_ptat_v   = v(xbias.pc) - v(xbias.pe)
* at code 0 each DAC sinks 16 units from p
let i_dac_unit_ua = (i(vdi) + i(vdq)) / 32 * 1e6
let i_bias_ma    = -i(vbias) * 1e3
let i_supply_ma  = -i(vsup) * 1e3
print i_tail_ip_ma i_tail_in_ma i_tail_qp_ma i_tail_qn_ma i_tia_ma i_follow_ma
print vce_tail_v v_emitter_v vb_tail_v vb_lo_v vb_lo_drop_v vb_dac_v v_iref_v
print vce_ref_v vce_helper_v vsd_mirror_v vce_ptat_v i_dac_unit_ua
print i_bias_ma i_supply_ma
.endc
.end
