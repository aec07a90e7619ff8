Quad cell at 241 GHz, switch size and tail current
* ------------------------------------------------------------------------------
* study_quad_cell.sp    emitter impedance and current share of one quad
* ------------------------------------------------------------------------------

.param f_lo    = 240e9
.param f_rf    = 241e9
.param a_lo    = 0.6325
.param a_rf    = 0.01414
.param nsw     = 2
.param tail_ua = 4000
.param dv_hold = 0
.param w_lo    = {nsw > 3 ? 4u : 2u}

* ------------------------------------------------------------------------------
* Supply and bench lines
* ------------------------------------------------------------------------------
* The tails' base line comes from a bench replica of one tail fed by an ideal
* current. For the AC run the two base lines are split by 2 dv_hold, which
* holds one switch of each emitter node fully on.

vsupply vdd   0  {vdd}
vblo_p  vb_lo_p 0  {vdd-0.70+dv_hold}
vblo_n  vb_lo_n 0  {vdd-0.70-dv_hold}
vcol    vcol  0  {vdd-0.55}

iref_tail vdd  vb_tail  {tail_ua*1u}
xq_ref    vb_tail vb_tail ref_e 0  npn13G2  Nx=4
xr_ref    ref_e 0 0  rppd  w=10u  l=1.17u  b=0
c_ref     vb_tail 0  10p

* ------------------------------------------------------------------------------
* LO drive at +3 dBm through a copy of the aq_match LO network
* ------------------------------------------------------------------------------
* The series capacitor grows with the switch so that the base swing stays
* near 0.18 V peak for both sizes.

vlo_p   slo_p 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0    0)
vlo_n   slo_n 0  dc 0  sin(0  {a_lo}  {f_lo}  0  0  180)
rlo_p   slo_p lo_p  50
rlo_n   slo_n lo_n  50
xclo_p  lo_p  b_p  cap_cmim  w={w_lo}  l={w_lo}
xclo_n  lo_n  b_n  cap_cmim  w={w_lo}  l={w_lo}
xllo_p  b_p   vb_lo_p  aq_inductor  l=30p
xllo_n  b_n   vb_lo_n  aq_inductor  l=30p

* ------------------------------------------------------------------------------
* RF drive, 100 ohm differential, through the aq_match series capacitors
* ------------------------------------------------------------------------------

vrf_p   srf_p 0  dc 0  ac 1      sin(0  {a_rf}  {f_rf}  0  0    0)
vrf_n   srf_n 0  dc 0  ac 1 180  sin(0  {a_rf}  {f_rf}  0  0  180)
rrf_p   srf_p rf_p  50
rrf_n   srf_n rf_n  50
xcrf_p  rf_p  cap_p  cap_cmim  w=3u  l=3u
xcrf_n  rf_n  cap_n  cap_cmim  w=3u  l=3u
vs_p    cap_p e_p  0
vs_n    cap_n e_n  0

* ------------------------------------------------------------------------------
* Candidate quad, each switch two instances of Nx = nsw/2
* ------------------------------------------------------------------------------

xs_pp_a  c_p  b_p  e_p  0  npn13G2  Nx={nsw/2}
xs_pp_b  c_p  b_p  e_p  0  npn13G2  Nx={nsw/2}
xs_pn_a  c_n  b_n  e_p  0  npn13G2  Nx={nsw/2}
xs_pn_b  c_n  b_n  e_p  0  npn13G2  Nx={nsw/2}
xs_np_a  c_p  b_n  e_n  0  npn13G2  Nx={nsw/2}
xs_np_b  c_p  b_n  e_n  0  npn13G2  Nx={nsw/2}
xs_nn_a  c_n  b_p  e_n  0  npn13G2  Nx={nsw/2}
xs_nn_b  c_n  b_p  e_n  0  npn13G2  Nx={nsw/2}

* wire estimates, as in aq_quads and aq_match
cw_e_p  e_p  0  2.5f
cw_e_n  e_n  0  2.5f
cw_b_p  b_p  0  2f
cw_b_n  b_n  0  2f
cw_c_p  c_p  0  4f
cw_c_n  c_n  0  4f

* collectors held at the TIA input level (bench)
vc_p    vcol c_p  0
vc_n    vcol c_n  0

* tails (bench), Nx = 4 with 37.5 ohm
xt_p    e_p vb_tail te_p 0  npn13G2  Nx=4
xt_n    e_n vb_tail te_n 0  npn13G2  Nx=4
xrt_p   te_p 0 0  rppd  w=10u  l=1.17u  b=0
xrt_n   te_n 0 0  rppd  w=10u  l=1.17u  b=0

.control
define dft_re(x, w) 2*mean(x*cos(w))
define dft_im(x, w) -2*mean(x*sin(w))
save v(e_p) v(e_n) v(b_p) v(b_n) i(vs_p) i(vs_n) i(vc_p) i(vc_n)

foreach nx 2 4
  foreach tail 3500 5000
    alterparam nsw = $nx
    alterparam tail_ua = $tail
    set tag = nx{$nx}_{$tail}ua

* ------------------------------------------------------------------------------
* AC estimate, one switch of each node held on
* ------------------------------------------------------------------------------

    alterparam dv_hold = 0.18
    reset
    ac lin 1 241e9 241e9
    let ze = (v(e_p) - v(e_n))/(i(vs_p) - i(vs_n))
    let share = mag((i(vc_p) - i(vc_n))/(i(vs_p) - i(vs_n)))
    let ze_re = real(ze)
    let ze_im = imag(ze)
    echo "ac_ze_re_ohm_$tag = $&ze_re"
    echo "ac_ze_im_ohm_$tag = $&ze_im"
    echo "ac_share_$tag = $&share"

* ------------------------------------------------------------------------------
* Switching run, one whole IF period read by DFT
* ------------------------------------------------------------------------------

    alterparam dv_hold = 0
    reset
    tran 0.1p 1.2n 0.2n 0.1p
    linearize
    let w_rf = 2*pi*241e9*time
    let w_if = 2*pi*1e9*time
    let ve = v(e_p) - v(e_n)
    let ie = i(vs_p) - i(vs_n)
    let id = i(vc_p) - i(vc_n)
    let ve_re = dft_re(ve, w_rf)
    let ve_im = dft_im(ve, w_rf)
    let ie_re = dft_re(ie, w_rf)
    let ie_im = dft_im(ie, w_rf)
    let ie_mag2 = ie_re^2 + ie_im^2
    let ze_re = (ve_re*ie_re + ve_im*ie_im)/ie_mag2
    let ze_im = (ve_im*ie_re - ve_re*ie_im)/ie_mag2
    let transfer = sqrt((dft_re(id, w_if)^2 + dft_im(id, w_if)^2)/ie_mag2)
    let swing = (vecmax(v(b_p)) - vecmin(v(b_p)))/2
    echo "tran_ze_re_ohm_$tag = $&ze_re"
    echo "tran_ze_im_ohm_$tag = $&ze_im"
    echo "tran_transfer_$tag = $&transfer"
    echo "tran_base_swing_v_$tag = $&swing"
    rusage trantime
  end
end
rusage totalcputime
.endc
.end
