powerdown: late iref, both pd transitions, LO on while powered down, device stress
* ------------------------------------------------------------------------------
* powerdown.sp    late iref, wake and device stress
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

.param plo_dbm = 3
.param flo     = 240e9
.param alo     = {0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

* ------------------------------------------------------------------------------
* Timing of the transient
* ------------------------------------------------------------------------------
* vdd ramps in 100 ns, iref arrives 200 ns after vdd is up, pd is asserted
* once the first wake has settled and released half a microsecond later. The
* tails and IF levels are read as settled over the last 0.2 us.
.param tvdd   = 10n
.param tramp  = 100n
.param tiref  = 310n
.param tpd_on = 3u
.param tpd_of = 3.5u
.param tedge  = 10n
.param tstop  = 6u

* ------------------------------------------------------------------------------
* Supply, reference and pd
* ------------------------------------------------------------------------------
* Each is a held part, which sets the DC states, in series or in parallel with
* a ramped part for the transient. iref comes from its own supply, so that the
* current into vdd leaves out the 100 uA of the bench's reference.
vhold vdd   vramp  {vdd}
vramp vramp 0      pwl(0 0 {tvdd} 0 {tvdd + tramp} {vdd})

vref  vrefs 0      {vdd}
ihold vrefs iref_pin 100u
iramp vrefs iref_pin pwl(0 0 {tiref} 0 {tiref + tedge} 100u)

vpdh  pds   vpdr   {vdd}
vpdr  vpdr  0      pwl(0 0 {tpd_on} 0 {tpd_on + tedge} {vdd} {tpd_of} {vdd} {tpd_of + tedge} 0)
rpd   pds   pd_pin 1k

.include benches/power_ports.inc

.control
save all
shell rm -f conditions.txt wake.txt

* powered down with iref present and the LO on for six LO periods
tran 0.1p 25p 0 0.1p
.include benches/stress_probes.inc
echo "lo_vce_max_v $&vce_max" >> conditions.txt
echo "lo_mos_vmax_v $&mos_vmax" >> conditions.txt

* supply ramp, late iref, pd asserted and released, LO off
alter vhold dc = 0
alter ihold dc = 0
alter vpdh dc = 0
alter @vloip[sin] = [ 0 0 240e9 0 0 90 ]
alter @vloin[sin] = [ 0 0 240e9 0 0 270 ]
alter @vloqp[sin] = [ 0 0 240e9 0 0 0 ]
alter @vloqn[sin] = [ 0 0 240e9 0 0 180 ]
tran 1n 6u 0 5n
.include benches/stress_probes.inc
echo "wake_vce_max_v $&vce_max" >> conditions.txt
echo "wake_mos_vmax_v $&mos_vmax" >> conditions.txt
let isup = -i(vhold)*1e6
meas tran isup_pd avg isup from=3.3u to=3.5u
echo "pd_tran_ua $&isup_pd" >> conditions.txt

* tails by their emitter levels, IF common modes
let cm_i = (v(if_ip) + v(if_in))/2
let cm_q = (v(if_qp) + v(if_qn))/2
set wr_singlescale
wrdata wake.txt v(pd_pin) v(xdut.xbias.etip) v(xdut.xbias.etin) v(xdut.xbias.etqp) v(xdut.xbias.etqn) v(xdut.xtia_i.te) v(xdut.xtia_q.te) v(xdut.xbuf_i.tep) v(xdut.xbuf_i.ten) v(xdut.xbuf_q.tep) v(xdut.xbuf_q.ten) cm_i cm_q
rusage totalcputime
.endc
.end
