iref_sweep: slow iref with vdd up and pd low, device stress
* ------------------------------------------------------------------------------
* iref_sweep.sp    slow iref with vdd up, device stress
* ------------------------------------------------------------------------------
.include benches/macro_fixture.sp

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------
* The fixture's iref carries the held sweep. This source ramps iref from 0 to
* 100 uA in 10 us, holds it for 0.5 us, ramps it back to 0 in 10 us and holds
* it again, with vdd held and pd low.
iramp vdd iref_pin pwl(0 0 10u 100u 10.5u 100u 20.5u 0)

* RF idle behind the fixture's source resistors
vrfp rfp_s 0 0
vrfn rfn_s 0 0

* Both analyses start with iref at 0, where the macro is held down, so the
* full-bias hints of the signal benches are left out.
.include benches/power_absent_nodesets.inc

.control
save all
shell rm -f conditions.txt release.txt drop.txt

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

* iref ramped up and down
alter iref dc = 0
tran 5n 21u 0 5n
.include benches/stress_probes.inc
echo "ramps_vce_max_v $&vce_max" >> conditions.txt
echo "ramps_mos_vmax_v $&mos_vmax" >> conditions.txt
let fall = (time ge 10.5u)*(time lt 20.5u)
let iref_ramp = 100u*(time/10u)*(time lt 10u) + 100u*(time ge 10u)*(time lt 10.5u) + 100u*(1 - (time - 10.5u)/10u)*fall
wrdata drop.txt iref_ramp v(xdut.vddi)
rusage totalcputime
.endc
.end
