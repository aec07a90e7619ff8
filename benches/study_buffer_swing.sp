Buffer V_CE with its bases driven 0.5 V
* ------------------------------------------------------------------------------
* study_buffer_swing.sp    buffer V_CE with its bases driven 0.5 V
* ------------------------------------------------------------------------------
* slow_cold binds the followers, whose collector drop is fixed while V_BE is
* largest. fast_hot binds the tails, whose collectors follow the high output.

.param vbase = {vdd - 0.55}
.param swing = 0.5

vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bench elements
* ------------------------------------------------------------------------------
* vb_tail replica: 1 mA in an Nx=1 npn13G2 over 150 ohm, buffered
ibrep vdd rep 1m
xqrep rep rep repe 0 npn13G2 Nx=1
xrrep repe 0 0 rppd w=2u l=0.9u b=0
evb   vb_tail 0 rep 0 1

* differential 1 GHz drive through 2 x 50 ohm, standing in for the TIA outputs
vsp sp 0 dc {vbase} sin({vbase} {swing} 1g)
vsn sn 0 dc {vbase} sin({vbase} {-swing} 1g)
rsp sp inp 50
rsn sn inn 50

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xbuf inp inn ifp ifn vb_tail vdd 0 aq_buffer
rload ifp ifn 100

.control
save inp inn ifp ifn xbuf.col xbuf.ktp xbuf.ktn xbuf.tep xbuf.ten
tran 1p 4n 0 1p

let vce_follower_p = v(xbuf.col) - v(ifp)
let vce_follower_n = v(xbuf.col) - v(ifn)
let vce_tail_p = v(xbuf.ktp) - v(xbuf.tep)
let vce_tail_n = v(xbuf.ktn) - v(xbuf.ten)
meas tran follower_p_vce_max_v max vce_follower_p from=2n to=4n
meas tran follower_n_vce_max_v max vce_follower_n from=2n to=4n
meas tran tail_p_vce_max_v max vce_tail_p from=2n to=4n
meas tran tail_n_vce_max_v max vce_tail_n from=2n to=4n
meas tran tail_p_vce_min_v min vce_tail_p from=2n to=4n
meas tran out_pp_v pp v(ifp) from=2n to=4n
let buffer_vce_max_v = follower_p_vce_max_v
if follower_n_vce_max_v > buffer_vce_max_v
  let buffer_vce_max_v = follower_n_vce_max_v
end
if tail_p_vce_max_v > buffer_vce_max_v
  let buffer_vce_max_v = tail_p_vce_max_v
end
if tail_n_vce_max_v > buffer_vce_max_v
  let buffer_vce_max_v = tail_n_vce_max_v
end
print buffer_vce_max_v
.endc
.end
