Emitter node at the LO rate, aq_match with both quads and four tails
* ------------------------------------------------------------------------------
* study_emitter_node.sp    emitter nodes, base swing and port at 241 GHz
* ------------------------------------------------------------------------------

.param f_lo   = 240e9
.param f_rf   = 241e9
.param a_lo   = 0.6325
.param a_rf   = 0.01414
.param i_tail = 4m

* ------------------------------------------------------------------------------
* Supply and bench lines
* ------------------------------------------------------------------------------
* The base line of the tails comes from a bench replica of one tail fed by an
* ideal current, so the tail current holds at every corner. vb_lo and the
* collector levels are ideal bench sources at the levels aq_bias and the TIA
* inputs will set.

vsupply vdd   0  {vdd}
vblo    vb_lo 0  {vdd-0.70}

iref_tail vdd  vb_tail  {i_tail}
xq_ref    vb_tail vb_tail ref_e 0  npn13G2  Nx=4
xr_ref    ref_e 0 0  rppd  w=10u  l=1.17u  b=0
c_ref     vb_tail 0  10p

* ------------------------------------------------------------------------------
* Sources, 100 ohm differential each
* ------------------------------------------------------------------------------
* LO at +3 dBm available (1.265 V open-circuit differential peak), LO_Q 90
* degrees behind LO_I. RF at -30 dBm available, 1 GHz above the LO.

vlo_ip  slo_ip 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0    0)
vlo_in  slo_in 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0  180)
vlo_qp  slo_qp 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0  -90)
vlo_qn  slo_qn 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0   90)
rlo_ip  slo_ip lo_ip  50
rlo_in  slo_in lo_in  50
rlo_qp  slo_qp lo_qp  50
rlo_qn  slo_qn lo_qn  50

vrf_p   srf_p  0  dc 0  sin(0  {a_rf}  {f_rf}  0  0    0)
vrf_n   srf_n  0  dc 0  sin(0  {a_rf}  {f_rf}  0  0  180)
rrf_p   srf_p  rfp  50
rrf_n   srf_n  rfn  50

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xmatch  rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn
+       b_ip b_in b_qp b_qn 0  aq_match
xcore   e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+       vdd vdd vdd vdd pair_i pair_q c_ip c_in c_qp c_qn
+       vdd vdd vdd vdd vdd vdd vdd vdd vdd 0  aq_core

* TIA pairs of the core on bench tails, ladders off
ipair_i pair_i 0  4m
ipair_q pair_q 0  4m

* collectors held at the TIA input level (bench)
vc_ip   vcol c_ip  0
vc_in   vcol c_in  0
vc_qp   vcol c_qp  0
vc_qn   vcol c_qn  0
vcol    vcol 0  {vdd-0.55}

* tails (bench), Nx = 4 with 0.15 V degeneration
xt_ip   t_ip vb_tail te_ip 0  npn13G2  Nx=4
xt_in   t_in vb_tail te_in 0  npn13G2  Nx=4
xt_qp   t_qp vb_tail te_qp 0  npn13G2  Nx=4
xt_qn   t_qn vb_tail te_qn 0  npn13G2  Nx=4
xrt_ip  te_ip 0 0  rppd  w=10u  l=1.17u  b=0
xrt_in  te_in 0 0  rppd  w=10u  l=1.17u  b=0
xrt_qp  te_qp 0 0  rppd  w=10u  l=1.17u  b=0
xrt_qn  te_qn 0 0  rppd  w=10u  l=1.17u  b=0
vt_ip   e_ip t_ip  0
vt_in   e_in t_in  0
vt_qp   e_qp t_qp  0
vt_qn   e_qn t_qn  0

.control
save v(rfp) v(rfn) i(vrf_p) i(vrf_n)
save v(e_ip) v(e_in) v(e_qp) v(e_qn) v(b_ip) v(b_in) v(b_qp) v(b_qn)
save i(vc_ip) i(vc_in) i(vc_qp) i(vc_qn) i(vt_ip) i(vt_in) i(vt_qp) i(vt_qn)
* switch probes by the names of the netlist that is simulated (make probes)
.include build/probes/core_vbe_save.inc
.include build/probes/core_ie_save.inc

* A switch counts as off when its transport current, read from its internal
* V_BE, is below 10 % of the tail. The terminal currents hold the LO's
* displacement current through C_BC and C_BE, which never lets both read low.
* At the operating point both switches of a node carry half the tail, so the
* limit is ln(5) thermal voltages below that V_BE, at the device temperature.
op
.include build/probes/core_vbe_let.inc
let v_thermal = 1.018*1.380649e-23*(switch_celsius + 273.15)/1.602177e-19
let vbe_off = vbe_i_pp - v_thermal*ln(5)
set vbe_off = "$&vbe_off"
let vbe_half = vbe_i_pp
set vbe_half = "$&vbe_half"
set v_thermal = "$&v_thermal"

* one whole IF period after 0.2 ns of settling
tran 0.1p 1.2n 0.2n 0.1p
rusage trantime
linearize
.include build/probes/core_vbe_let.inc
.include build/probes/core_ie_let.inc

let f_lo = 240e9
let f_rf = 241e9
let f_if = 1e9

* ------------------------------------------------------------------------------
* Switch currents and the both-off share
* ------------------------------------------------------------------------------

let on_i_pp = vbe_i_pp gt $vbe_off
let on_i_pn = vbe_i_pn gt $vbe_off
let on_i_np = vbe_i_np gt $vbe_off
let on_i_nn = vbe_i_nn gt $vbe_off
let on_q_pp = vbe_q_pp gt $vbe_off
let on_q_pn = vbe_q_pn gt $vbe_off
let on_q_np = vbe_q_np gt $vbe_off
let on_q_nn = vbe_q_nn gt $vbe_off

let tail_ip = mean(i(vt_ip))
let tail_in = mean(i(vt_in))
let tail_qp = mean(i(vt_qp))
let tail_qn = mean(i(vt_qn))

let off_ip = mean((1 - on_i_pp)*(1 - on_i_pn))
let off_in = mean((1 - on_i_np)*(1 - on_i_nn))
let off_qp = mean((1 - on_q_pp)*(1 - on_q_pn))
let off_qn = mean((1 - on_q_np)*(1 - on_q_nn))
compose off_all values off_ip off_in off_qp off_qn
let both_off_share = vecmax(off_all)

* least transport current of the stronger switch over one node's tail
define stronger(a, b) (a gt b)*a + (a le b)*b
let low_ip = vecmin(stronger(vbe_i_pp, vbe_i_pn))
let low_in = vecmin(stronger(vbe_i_np, vbe_i_nn))
let low_qp = vecmin(stronger(vbe_q_pp, vbe_q_pn))
let low_qn = vecmin(stronger(vbe_q_np, vbe_q_nn))
compose low_all values low_ip low_in low_qp low_qn
let least_on_share = 0.5*exp((vecmin(low_all) - $vbe_half)/$v_thermal)

* ------------------------------------------------------------------------------
* Emitter ripple and base swing
* ------------------------------------------------------------------------------

let ripple_e_ip = vecmax(v(e_ip)) - vecmin(v(e_ip))
let ripple_e_in = vecmax(v(e_in)) - vecmin(v(e_in))
let ripple_e_qp = vecmax(v(e_qp)) - vecmin(v(e_qp))
let ripple_e_qn = vecmax(v(e_qn)) - vecmin(v(e_qn))
compose ripple_all values ripple_e_ip ripple_e_in ripple_e_qp ripple_e_qn
let emitter_ripple_v = vecmax(ripple_all)

let swing_b_ip = (vecmax(v(b_ip)) - vecmin(v(b_ip)))/2
let swing_b_in = (vecmax(v(b_in)) - vecmin(v(b_in)))/2
let swing_b_qp = (vecmax(v(b_qp)) - vecmin(v(b_qp)))/2
let swing_b_qn = (vecmax(v(b_qn)) - vecmin(v(b_qn)))/2

* ------------------------------------------------------------------------------
* Port impedance and transfer, by DFT over the whole window
* ------------------------------------------------------------------------------
* Each phasor is 2 mean(x exp(-j w t)) over one IF period, which holds whole
* periods of 1, 240 and 241 GHz.

define dft_re(x, w) 2*mean(x*cos(w))
define dft_im(x, w) -2*mean(x*sin(w))
let w_rf = 2*pi*f_rf*time
let w_if = 2*pi*f_if*time

let v_port = v(rfp) - v(rfn)
let i_port = (i(vrf_n) - i(vrf_p))/2
let vp_re = dft_re(v_port, w_rf)
let vp_im = dft_im(v_port, w_rf)
let ip_re = dft_re(i_port, w_rf)
let ip_im = dft_im(i_port, w_rf)
let ip_mag2 = ip_re^2 + ip_im^2
let port_re_ohm = (vp_re*ip_re + vp_im*ip_im)/ip_mag2
let port_im_ohm = (vp_im*ip_re - vp_re*ip_im)/ip_mag2
let den = (port_re_ohm + 100)^2 + port_im_ohm^2
let gam_re = (port_re_ohm^2 - 100^2 + port_im_ohm^2)/den
let gam_im = 200*port_im_ohm/den
let port_rl_db = -10*log10(gam_re^2 + gam_im^2)

* current into each quad I emitter node from its series capacitor, by KCL:
* tail, the 1 fF wire estimate of aq_match on the node, and the switch emitters
let node_ip = i(vt_ip) + 1f*deriv(v(e_ip)) - ie_ip
let node_in = i(vt_in) + 1f*deriv(v(e_in)) - ie_in
let ied = node_ip - node_in
let ve_d = v(e_ip) - v(e_in)
let ie_re = dft_re(ied, w_rf)
let ie_im = dft_im(ied, w_rf)
let ve_re = dft_re(ve_d, w_rf)
let ve_im = dft_im(ve_d, w_rf)
let ie_mag2 = ie_re^2 + ie_im^2
let ze_re_ohm = (ve_re*ie_re + ve_im*ie_im)/ie_mag2
let ze_im_ohm = (ve_im*ie_re - ve_re*ie_im)/ie_mag2

let id_i = i(vc_ip) - i(vc_in)
let id_q = i(vc_qp) - i(vc_qn)
let ii_mag2 = dft_re(id_i, w_if)^2 + dft_im(id_i, w_if)^2
let iq_mag2 = dft_re(id_q, w_if)^2 + dft_im(id_q, w_if)^2
let transfer_port_i = sqrt(ii_mag2/ip_mag2)
let transfer_port_q = sqrt(iq_mag2/ip_mag2)
let transfer_emitter_i = sqrt(ii_mag2/ie_mag2)

print tail_ip tail_in tail_qp tail_qn
print off_ip off_in off_qp off_qn both_off_share least_on_share
print ripple_e_ip ripple_e_in ripple_e_qp ripple_e_qn emitter_ripple_v
print swing_b_ip swing_b_in swing_b_qp swing_b_qn
print port_re_ohm port_im_ohm port_rl_db
print ze_re_ohm ze_im_ohm
print transfer_port_i transfer_port_q transfer_emitter_i
rusage totalcputime
.endc
.end
