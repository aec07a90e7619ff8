startup: power-on ramp of the macro with iref rising with vdd
* ------------------------------------------------------------------------------
* startup.sp    power-on ramp, PTAT restart and device stress
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

* A 10 us ramp is the fast end of a chip supply's soft start. It is the hard
* case for bias lines that lag the supply, and the start-up path of aq_bias is
* static, so a slower ramp passes through the same states. With the LO off the
* steps follow the ramp, not the LO.
.param tramp = 10u

* iref from a resistor on the ramping supply: it follows vdd and cannot lift
* the pin above it. 0.82 V is the pin's level at typical, so the resistor gives
* 100 uA there and within 5 % of it at the other corners.
.param riref = {(vdd - 0.82)/100u}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* the dc value serves the biased operating point, the ramp the transient
vsup  vdd   0        dc {vdd} pwl(0 0 {tramp} {vdd})
riref vdd   iref_pin {riref}

* ------------------------------------------------------------------------------
* Ports: LO and RF idle through their source resistors, codes at reset
* ------------------------------------------------------------------------------
rrfp  rfp   0  50
rrfn  rfn   0  50
rloip lo_ip 0  50
rloin lo_in 0  50
rloqp lo_qp 0  50
rloqn lo_qn 0  50

voi4  oi4   0  0
voi3  oi3   0  0
voi2  oi2   0  0
voi1  oi1   0  0
voi0  oi0   0  0
voq4  oq4   0  0
voq3  oq3   0  0
voq2  oq2   0  0
voq1  oq1   0  0
voq0  oq0   0  0
vgi3  gi3   0  0
vgi2  gi2   0  0
vgi1  gi1   0  0
vgi0  gi0   0  0
vgq3  gq3   0  0
vgq2  gq2   0  0
vgq1  gq1   0  0
vgq0  gq0   0  0
rpd   pd_pin 0  1k

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xdut vdd 0 rfp rfn lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn iref_pin
+ oi4 oi3 oi2 oi1 oi0 oq4 oq3 oq2 oq1 oq0 gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 pd_pin atavist_quad

rload_i if_ip if_in 100
rload_q if_qp if_qn 100

* the biased state of the PTAT core and the tail line, for the operating point
.nodeset v(xdut.xbias.pb)=0.72 v(xdut.xbias.pg2)={vdd-0.85} v(xdut.vb_dac)=0.75
+ v(xdut.vb_tail)=1.0 v(xdut.xbias.col_ref)=1.8

.control
save all
shell rm -f conditions.txt

* biased state: operating point at the full supply, PTAT core forced on
op
let pe_op = v(xdut.xbias.pe)
let isup_op = -i(vsup)*1e3
echo "pe_op_v $&pe_op" >> conditions.txt
echo "isup_op_ma $&isup_op" >> conditions.txt
destroy

* power-on ramp
* The detector releases the header part way up the ramp, and vddi then rises
* at about 10 mV/ns. Steps of 12 ns or more across that edge stopped the run
* with "timestep too small" at some corners, so the step is held to 5 ns.
tran 5n 12u 0 5n
let isup = -i(vsup)*1e3
let iref = (v(vdd) - v(iref_pin))/@riref[resistance]*1e6
meas tran pe_end avg v(xdut.xbias.pe) from=11.5u to=12u
meas tran isup_end avg isup from=11.5u to=12u
meas tran iref_end avg iref from=11.5u to=12u
echo "pe_end_v $&pe_end" >> conditions.txt
echo "isup_end_ma $&isup_end" >> conditions.txt
echo "iref_end_ua $&iref_end" >> conditions.txt

* device stress over the ramp
.include benches/stress_probes.inc

echo "vce_max_v $&vce_max" >> conditions.txt
echo "mos_vmax_v $&mos_vmax" >> conditions.txt
rusage totalcputime
.endc
.end
