study_lo_power: whole macro, SSB conversion gain at four LO powers
* ------------------------------------------------------------------------------
* study_lo_power.sp    conversion gain against LO available power
* ------------------------------------------------------------------------------

.include benches/macro_fixture.sp
.include benches/macro_nodesets.inc

.param prf_dbm = -30
.param frf     = 241e9
.param arf     = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

vrfp  rfp_s  0  sin(0 {arf} {frf} 0 0 0)
vrfn  rfn_s  0  sin(0 {arf} {frf} 0 0 180)

.control
echo "prf_dbm -30" > conditions.txt
echo "fif_hz 1e9" >> conditions.txt
echo "flo_hz 240e9" >> conditions.txt

* Each LO power starts from its own operating point, and the gain drifts for
* about 0.4 ns after the LO starts. A fit over 0.3 ns after 0.3 ns of settling
* read within 0.01 dB of conv's whole IF period (extracted core, typical at
* +3 dBm and slow_hot at 0 dBm).
let settle = 0.3e-9
let window = 0.3e-9
let stop = settle + window
echo "stop_s $&stop" >> conditions.txt
echo "window_s $&window" >> conditions.txt

compose powers values -3 0 3 6
foreach step 0 1 2 3
  let plo = powers[$step]
  alterparam plo_dbm = $&plo
  reset
  * a reset drops the save list, so it is given after
  save v(if_ip) v(if_in) v(if_qp) v(if_qn)
  tran 0.1p $&stop 0 0.1p

  let vi = v(if_ip) - v(if_in)
  let vq = v(if_qp) - v(if_qn)
  set wr_singlescale
  wrdata lo_{$step}.txt vi vq
  echo "plo_$step $&plo" >> conditions.txt
  * the loop's vectors live in the constant plot, which this keeps
  destroy all
end
echo "steps 4" >> conditions.txt
rusage totalcputime
.endc

.end
