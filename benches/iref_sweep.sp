iref_sweep: slow iref with vdd up and pd low, device stress
* ------------------------------------------------------------------------------
* iref_sweep.sp    slow iref with vdd up, device stress
* ------------------------------------------------------------------------------
.include benches/macro_fixture.sp

* ------------------------------------------------------------------------------
* Timing of the ramps
* ------------------------------------------------------------------------------
* iref passes from 0 to 100 uA, and back, in 10 us, with vdd held and pd low.
* Each run holds its last state for 0.5 us.
.param tramp = 10u

* the fixture's iref carries the held part, this one the ramp
iramp vdd iref_pin pwl(0 0 {tramp} 100u)

* RF idle behind the fixture's source resistors
vrfp rfp_s 0 0
vrfn rfn_s 0 0

.control
save all
shell rm -f conditions.txt release.txt

* LO idle behind its source resistors
alter @vloip[sin] = [ 0 0 240e9 0 0 90 ]
alter @vloin[sin] = [ 0 0 240e9 0 0 270 ]
alter @vloqp[sin] = [ 0 0 240e9 0 0 0 ]
alter @vloqn[sin] = [ 0 0 240e9 0 0 180 ]

* held iref, 0 to 100 uA in 0.5 uA steps
dc iref 0 100u 0.5u
.include benches/stress_probes.inc
echo "sweep_vce_max_v $&vce_max" >> conditions.txt
echo "sweep_mos_vmax_v $&mos_vmax" >> conditions.txt
set wr_singlescale
wrdata release.txt v(xdut.vddi)
destroy

* rising iref
alter iref dc = 0
tran 5n 10.5u 0 5n
.include benches/stress_probes.inc
echo "rise_vce_max_v $&vce_max" >> conditions.txt
echo "rise_mos_vmax_v $&mos_vmax" >> conditions.txt
destroy

* falling iref
alter iref dc = 100u
alter @iramp[pwl] = [ 0 0 10u -100u ]
tran 5n 10.5u 0 5n
.include benches/stress_probes.inc
echo "fall_vce_max_v $&vce_max" >> conditions.txt
echo "fall_mos_vmax_v $&mos_vmax" >> conditions.txt
rusage totalcputime
.endc
.end
