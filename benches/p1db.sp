p1db: whole macro, RF power stepped through 1 dB of compression
* ------------------------------------------------------------------------------
* p1db.sp    compression, emitter headroom and device stress
* ------------------------------------------------------------------------------

.include benches/macro_fixture.sp
.include benches/macro_nodesets.inc

.param prf_dbm = -30
.param frf     = 241e9
.param arf     = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

vrfp  rfp_s  0  sin(0 {arf} {frf} 0 0 0)
vrfn  rfn_s  0  sin(0 {arf} {frf} 0 0 180)

.control
* every node for the stress probes, and the emitter current of each switch,
* named as in the simulated netlist (make probes)
save all
.include build/probes/macro_ie_save.inc

* One transient, with the RF power stepped at a stop and the run resumed. The
* small-signal step settles for 0.35 ns from the operating point, since the
* gain drifts for about 0.4 ns after the LO starts, and is read by a fit over
* 0.3 ns. Each compressed step is read over half an IF period by a fit that
* holds the odd IF harmonics. It settles for 0.15 ns, because the Q output
* reads about 0.15 dB high 0.05 ns after a step and still 0.02 dB low at 0.1 ns.
echo "fif_hz 1e9" > conditions.txt
echo "flo_hz 240e9" >> conditions.txt
echo "frf_hz 241e9" >> conditions.txt

let step = 0
let stop = 0
foreach prf -30 -9.5 -4.5
  if step = 0
    let settle = 0.35e-9
    let window = 0.3e-9
  else
    let settle = 0.15e-9
    let window = 0.5e-9
  end
  let arf = 0.5*sqrt(8*100*1e-3*10^($prf/10))
  alter @vrfp[sin] = [ 0 $&arf 241e9 0 0 0 ]
  alter @vrfn[sin] = [ 0 $&arf 241e9 0 0 180 ]
  let stop = stop + settle + window
  * delete all would drop the save list too, so it only clears the last stop
  if step = 0
    stop when time > $&stop
    tran 0.1p 10n 0 0.1p
  else
    delete all
    stop when time > $&stop
    resume
  end

  * stress from the start of the run to the end of this step
  .include benches/stress_probes.inc

  echo "prf_$&step $prf" >> conditions.txt
  echo "stop_$&step $&stop" >> conditions.txt
  echo "window_$&step $&window" >> conditions.txt
  echo "vce_max_$&step $&vce_max" >> conditions.txt
  echo "mos_vmax_$&step $&mos_vmax" >> conditions.txt
  let step = step + 1
end
echo "steps $&step" >> conditions.txt

* IF outputs
let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
set wr_singlescale
wrdata p1db.txt vi vq

* emitter current of each quad side, out of the node into its switches
.include build/probes/macro_ie_let.inc
wrdata emitter.txt ie_ip ie_in ie_qp ie_qn
rusage totalcputime
.endc

.end
