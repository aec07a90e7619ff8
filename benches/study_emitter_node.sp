Emitter node at the LO rate, aq_match with both quads and four tails
* ------------------------------------------------------------------------------
* study_emitter_node.sp    emitter nodes, base swing and port at 241 GHz
* ------------------------------------------------------------------------------

.param f_lo       = 240e9
.param f_rf       = 241e9
.param a_lo       = 0.6325
.param a_lo_i     = {a_lo}
.param a_lo_q     = {a_lo}
.param a_rf       = 0.01414
.param i_tail     = 2.5m
.param link_scale = 1
.param link_ohm   = 1e12

* ------------------------------------------------------------------------------
* Supply and bench lines
* ------------------------------------------------------------------------------
* The base line of the tails comes from a bench replica of one tail fed by an
* ideal current, so the tail current holds at every corner. vb_lo is an ideal
* source at the open-circuit level of the aq_bias divider less the drop of the
* switch base current, and the collectors are held at the TIA input level.

vsupply vdd   0  {vdd}
vblo    vb_lo 0  {0.684*vdd - 0.009}

iref_tail vdd  vb_tail  {i_tail}
xq_ref    vb_tail vb_tail ref_e 0  npn13G2  Nx=3
xr_ref    ref_e 0 0  rppd  w=5.8u  l=1.18u  b=0
c_ref     vb_tail 0  10p

* ------------------------------------------------------------------------------
* Sources, 100 ohm differential each
* ------------------------------------------------------------------------------
* LO at +3 dBm available (1.265 V open-circuit differential peak), LO_Q 90
* degrees behind LO_I. RF at -30 dBm available, 1 GHz above the LO.

vlo_ip  slo_ip 0  dc 0  sin(0  {a_lo_i}  {f_lo}  0  0    0)
vlo_in  slo_in 0  dc 0  sin(0  {a_lo_i}  {f_lo}  0  0  180)
vlo_qp  slo_qp 0  dc 0  sin(0  {a_lo_q}  {f_lo}  0  0  -90)
vlo_qn  slo_qn 0  dc 0  sin(0  {a_lo_q}  {f_lo}  0  0   90)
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
* Each emitter port of aq_match reaches the core and its tail through a sense
* source, whose current is the node's current from the match.

xmatch  rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo em_ip em_in em_qp em_qn
+       b_ip b_in b_qp b_qn 0  aq_match
vm_ip   em_ip e_ip  0
vm_in   em_in e_in  0
vm_qp   em_qp e_qp  0
vm_qn   em_qn e_qn  0

* ------------------------------------------------------------------------------
* Return at twice the LO frequency (studied, not in aq_match)
* ------------------------------------------------------------------------------
* e_ip and e_qp carry the RF in phase and their 480 GHz ripples in antiphase,
* as do e_in and e_qn, so each link carries ripple current and, for balanced
* quads, no RF. Each half of a link tunes its node near 480 GHz, and the
* 152 fF capacitor blocks DC, so an LO I/Q amplitude difference cannot move
* tail current from one quad to the other.
*
* Magic extracts no inductance, so the 6 pH of each link hold its leads from
* the core's emitter pins. The capacitor sits over the e_ip and e_qp spines
* (Metal2, x = -1.4 and +1.4 um, y 6.6 to 15.3 um, mirrored for e_in and
* e_qn) beside the RF series capacitors, and each spine rises straight to one
* plate, 4.1 um to the Metal5 plate and 5.9 um to TopMetal1. The two stacks
* carry opposite currents 2.8 um apart, so their 10 um are taken at the low
* end, 0.5 pH/um or 5 pH, and the drawn strap holds the other 1 pH. At
* 1 pH/um the leads alone would make 10 pH, beyond the study's 1.5 times.
*
* The link is not part of the macro: it raised the quads' offset per unit of
* switch mismatch and cost gain (doc/notes/emitter_node.md, section 10). It is
* open (link_ohm = 1e12) in the nominal case, which is the macro's front end,
* and closed (1 mohm) in the link cases.

rlink_p lk_ip lk_ipx {link_ohm}
rlink_n lk_in lk_inx {link_ohm}
xl_link_ip e_ip   lk_ip aq_inductor  l={3p*link_scale}
xc_link_p  lk_qp  lk_ipx cap_cmim    w=10u  l=10u
xl_link_qp lk_qp  e_qp  aq_inductor  l={3p*link_scale}
xl_link_in e_in   lk_in aq_inductor  l={3p*link_scale}
xc_link_n  lk_qn  lk_inx cap_cmim    w=10u  l=10u
xl_link_qn lk_qn  e_qn  aq_inductor  l={3p*link_scale}
cw_lk_ip   lk_ipx 0  2f
cw_lk_in   lk_inx 0  2f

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

* tails (bench), as aq_bias: Nx = 3 with 0.15 V degeneration
xt_ip   t_ip vb_tail te_ip 0  npn13G2  Nx=3
xt_in   t_in vb_tail te_in 0  npn13G2  Nx=3
xt_qp   t_qp vb_tail te_qp 0  npn13G2  Nx=3
xt_qn   t_qn vb_tail te_qn 0  npn13G2  Nx=3
xrt_ip  te_ip 0 0  rppd  w=5.8u  l=1.18u  b=0
xrt_in  te_in 0 0  rppd  w=5.8u  l=1.18u  b=0
xrt_qp  te_qp 0 0  rppd  w=5.8u  l=1.18u  b=0
xrt_qn  te_qn 0 0  rppd  w=5.8u  l=1.18u  b=0
vt_ip   e_ip t_ip  0
vt_in   e_in t_in  0
vt_qp   e_qp t_qp  0
vt_qn   e_qn t_qn  0

.control
* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* nominal is the macro's front end and prints every figure under its own
* name. The other cases close the link, at its value, at half and at 1.5 times
* it, and with the LO_I port 1 dB above or below LO_Q (each 0.5 dB off
* +3 dBm), and print their figures with the case's name appended.

* The case table and its index live in the const plot, which every later
* analysis can read. ngspice reads "1 -1" in a list as one difference, so the
* negative entry is bracketed.
compose case_ohm    values 1e12  1e-3  1e-3  1e-3  1e-3  1e-3
compose case_scale  values 1     1     0.5   1.5   1     1
compose case_lo_db  values 0     0     0     0     1     (-1)
let index = 0

* A switch counts as off when its transport current, read from its internal
* V_BE, is below 10 % of the tail. The terminal currents hold the LO's
* displacement current through C_BC and C_BE, which never lets both read low.
* At the operating point both switches of a node carry half the tail, so the
* limit is ln(5) thermal voltages below that V_BE, at the device temperature.
* The operating point holds for every case, because no case moves the DC.
.include build/probes/core_vbe_save.inc
op
.include build/probes/core_vbe_let.inc
let v_thermal = 1.018*1.380649e-23*(switch_celsius + 273.15)/1.602177e-19
let vbe_off = vbe_i_pp - v_thermal*ln(5)
set vbe_off = "$&vbe_off"
let vbe_half = vbe_i_pp
set vbe_half = "$&vbe_half"
set v_thermal = "$&v_thermal"

define stronger(a, b) (a gt b)*a + (a le b)*b
define dft_re(x, w) 2*mean(x*cos(w))
define dft_im(x, w) -2*mean(x*sin(w))

foreach case nominal link link_half link_wide lo_i_up lo_q_up
  if index > 0
    let lo_db = case_lo_db[index]
    let scale = case_scale[index]
    let ohm = case_ohm[index]
    * open-circuit peak of +3 dBm, as a_lo
    let amplitude_i = 0.6325*10^(lo_db/40)
    let amplitude_q = 0.6325*10^(-lo_db/40)
    alterparam a_lo_i = $&amplitude_i
    alterparam a_lo_q = $&amplitude_q
    alterparam link_scale = $&scale
    alterparam link_ohm = $&ohm
    reset
  end

  * a reset drops the save list, so it is given in every case
  save v(rfp) v(rfn) i(vrf_p) i(vrf_n) v(vcol)
  save v(e_ip) v(e_in) v(e_qp) v(e_qn) v(b_ip) v(b_in) v(b_qp) v(b_qn)
  save v(te_ip) v(te_in) v(te_qp) v(te_qn)
  save i(vc_ip) i(vc_in) i(vc_qp) i(vc_qn) i(vt_ip) i(vt_in) i(vt_qp) i(vt_qn)
  save i(vm_ip) i(vm_in) i(vm_qp) i(vm_qn)
  save l.xl_link_ip.lseries#branch l.xl_link_in.lseries#branch
  * switch probes by the names of the netlist that is simulated (make probes)
  .include build/probes/core_vbe_save.inc
  .include build/probes/core_ie_save.inc

  * one whole IF period after 0.2 ns of settling
  tran 0.1p 1.2n 0.2n 0.1p
  rusage trantime
  linearize
  .include build/probes/core_vbe_let.inc
  .include build/probes/core_ie_let.inc

  let f_lo = 240e9
  let f_rf = 241e9
  let f_if = 1e9
  let w_rf = 2*pi*f_rf*time
  let w_if = 2*pi*f_if*time
  let w_lo2 = 4*pi*f_lo*time

  * ----------------------------------------------------------------------------
  * Switch currents and the both-off share
  * ----------------------------------------------------------------------------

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
  let low_ip = vecmin(stronger(vbe_i_pp, vbe_i_pn))
  let low_in = vecmin(stronger(vbe_i_np, vbe_i_nn))
  let low_qp = vecmin(stronger(vbe_q_pp, vbe_q_pn))
  let low_qn = vecmin(stronger(vbe_q_np, vbe_q_nn))
  compose low_all values low_ip low_in low_qp low_qn
  let least_on_share = 0.5*exp((vecmin(low_all) - $vbe_half)/$v_thermal)

  * DC current of each quad's switches, which a DC path between the quads
  * would move from one quad to the other
  let quad_i_ma = 1e3*(mean(ie_ip) + mean(ie_in))
  let quad_q_ma = 1e3*(mean(ie_qp) + mean(ie_qn))

  * ----------------------------------------------------------------------------
  * Emitter ripple, base swing and junction margins
  * ----------------------------------------------------------------------------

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
  compose swing_all values swing_b_ip swing_b_in swing_b_qp swing_b_qn
  let swing_min_v = vecmin(swing_all)

  * every switch collector sits on vcol
  compose base_peaks values vecmax(v(b_ip)) vecmax(v(b_in)) vecmax(v(b_qp)) vecmax(v(b_qn))
  let quad_vbc_peak_v = vecmax(base_peaks) - mean(v(vcol))

  compose tail_vce values vecmin(v(e_ip) - v(te_ip)) vecmin(v(e_in) - v(te_in)) vecmin(v(e_qp) - v(te_qp)) vecmin(v(e_qn) - v(te_qn))
  let tail_vce_min_v = vecmin(tail_vce)

  * ----------------------------------------------------------------------------
  * Port impedance and transfer, by DFT over the whole window
  * ----------------------------------------------------------------------------
  * Each phasor is 2 mean(x exp(-j w t)) over one IF period, which holds whole
  * periods of 1, 240, 241 and 480 GHz.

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

  * quad I emitter nodes, differential, as the match drives them
  let ied = i(vm_ip) - i(vm_in)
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

  * ----------------------------------------------------------------------------
  * Link currents
  * ----------------------------------------------------------------------------
  * The 241 GHz current of each link is given over the 241 GHz current that
  * the match drives into the link's quad I node. Balanced quads leave none.

  let link_p = l.xl_link_ip.lseries#branch
  let link_n = l.xl_link_in.lseries#branch
  let node_ip_mag = sqrt(dft_re(i(vm_ip), w_rf)^2 + dft_im(i(vm_ip), w_rf)^2)
  let node_in_mag = sqrt(dft_re(i(vm_in), w_rf)^2 + dft_im(i(vm_in), w_rf)^2)
  let link_rf_share_p = sqrt(dft_re(link_p, w_rf)^2 + dft_im(link_p, w_rf)^2)/node_ip_mag
  let link_rf_share_n = sqrt(dft_re(link_n, w_rf)^2 + dft_im(link_n, w_rf)^2)/node_in_mag
  let link_lo2_ma_p = 1e3*sqrt(dft_re(link_p, w_lo2)^2 + dft_im(link_p, w_lo2)^2)
  let link_lo2_ma_n = 1e3*sqrt(dft_re(link_n, w_lo2)^2 + dft_im(link_n, w_lo2)^2)

  if index = 0
    print tail_ip tail_in tail_qp tail_qn quad_i_ma quad_q_ma
    print off_ip off_in off_qp off_qn both_off_share least_on_share
    print ripple_e_ip ripple_e_in ripple_e_qp ripple_e_qn emitter_ripple_v
    print swing_b_ip swing_b_in swing_b_qp swing_b_qn
    print quad_vbc_peak_v tail_vce_min_v
    print port_re_ohm port_im_ohm port_rl_db
    print ze_re_ohm ze_im_ohm
    print transfer_port_i transfer_port_q transfer_emitter_i
  else
    let quad_i_ma_$case = quad_i_ma
    let quad_q_ma_$case = quad_q_ma
    let both_off_share_$case = both_off_share
    let least_on_share_$case = least_on_share
    let emitter_ripple_v_$case = emitter_ripple_v
    let swing_min_v_$case = swing_min_v
    let quad_vbc_peak_v_$case = quad_vbc_peak_v
    let transfer_port_i_$case = transfer_port_i
    let transfer_port_q_$case = transfer_port_q
    let link_rf_share_p_$case = link_rf_share_p
    let link_rf_share_n_$case = link_rf_share_n
    let link_lo2_ma_p_$case = link_lo2_ma_p
    let link_lo2_ma_n_$case = link_lo2_ma_n
    print quad_i_ma_$case quad_q_ma_$case both_off_share_$case least_on_share_$case
    print emitter_ripple_v_$case swing_min_v_$case quad_vbc_peak_v_$case
    print transfer_port_i_$case transfer_port_q_$case link_rf_share_p_$case link_rf_share_n_$case
    print link_lo2_ma_p_$case link_lo2_ma_n_$case
  end
  setplot const
  let index = index + 1
end
rusage totalcputime
.endc
.end
