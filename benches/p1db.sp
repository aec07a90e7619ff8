p1db: whole macro, RF power stepped through 1 dB of compression
* ------------------------------------------------------------------------------
* p1db.sp    compression, emitter headroom and device stress
* ------------------------------------------------------------------------------

.include benches/macro_fixture.sp

.param prf_dbm = -30
.param frf     = 241e9
.param arf     = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

vrfp  rfp_s  0  sin(0 {arf} {frf} 0 0 0)
vrfn  rfn_s  0  sin(0 {arf} {frf} 0 0 180)

.control
save all @q.xdut.xquads.xq_i_pp_a.qnpn13g2[ie] @q.xdut.xquads.xq_i_pp_b.qnpn13g2[ie] @q.xdut.xquads.xq_i_pn_a.qnpn13g2[ie] @q.xdut.xquads.xq_i_pn_b.qnpn13g2[ie] @q.xdut.xquads.xq_i_np_a.qnpn13g2[ie] @q.xdut.xquads.xq_i_np_b.qnpn13g2[ie] @q.xdut.xquads.xq_i_nn_a.qnpn13g2[ie] @q.xdut.xquads.xq_i_nn_b.qnpn13g2[ie] @q.xdut.xquads.xq_q_pp_a.qnpn13g2[ie] @q.xdut.xquads.xq_q_pp_b.qnpn13g2[ie] @q.xdut.xquads.xq_q_pn_a.qnpn13g2[ie] @q.xdut.xquads.xq_q_pn_b.qnpn13g2[ie] @q.xdut.xquads.xq_q_np_a.qnpn13g2[ie] @q.xdut.xquads.xq_q_np_b.qnpn13g2[ie] @q.xdut.xquads.xq_q_nn_a.qnpn13g2[ie] @q.xdut.xquads.xq_q_nn_b.qnpn13g2[ie]
let settle = 0.5e-9
let window = 1e-9
let stop = settle + window
echo "fif_hz 1e9" > conditions.txt
echo "frf_hz 241e9" >> conditions.txt
echo "window_s $&window" >> conditions.txt

let step = 0
foreach prf -30 -18 -14 -12 -10 -8 -6 -4
  alterparam prf_dbm = $prf
  reset
  tran 0.1p $&stop 0 0.1p

  * IF outputs
  let vi = v(if_ip) - v(if_in)
  let vq = v(if_qp) - v(if_qn)
  set wr_singlescale
  wrdata p1db_$&step vi vq

  * emitter current of each quad side, out of the node into its switches
  let ie_ip = -(@q.xdut.xquads.xq_i_pp_a.qnpn13g2[ie] + @q.xdut.xquads.xq_i_pp_b.qnpn13g2[ie] + @q.xdut.xquads.xq_i_pn_a.qnpn13g2[ie] + @q.xdut.xquads.xq_i_pn_b.qnpn13g2[ie])
  let ie_in = -(@q.xdut.xquads.xq_i_np_a.qnpn13g2[ie] + @q.xdut.xquads.xq_i_np_b.qnpn13g2[ie] + @q.xdut.xquads.xq_i_nn_a.qnpn13g2[ie] + @q.xdut.xquads.xq_i_nn_b.qnpn13g2[ie])
  let ie_qp = -(@q.xdut.xquads.xq_q_pp_a.qnpn13g2[ie] + @q.xdut.xquads.xq_q_pp_b.qnpn13g2[ie] + @q.xdut.xquads.xq_q_pn_a.qnpn13g2[ie] + @q.xdut.xquads.xq_q_pn_b.qnpn13g2[ie])
  let ie_qn = -(@q.xdut.xquads.xq_q_np_a.qnpn13g2[ie] + @q.xdut.xquads.xq_q_np_b.qnpn13g2[ie] + @q.xdut.xquads.xq_q_nn_a.qnpn13g2[ie] + @q.xdut.xquads.xq_q_nn_b.qnpn13g2[ie])
  wrdata emitter_$&step ie_ip ie_in ie_qp ie_qn

* begin generated stress probes (python3 -m atavist.stress)
* end generated stress probes

  echo "prf_$&step $prf" >> conditions.txt
  echo "vce_max_$&step $&vce_max" >> conditions.txt
  echo "mos_vmax_$&step $&mos_vmax" >> conditions.txt
  let step = step + 1
end
echo "steps $&step" >> conditions.txt
.endc

.end
