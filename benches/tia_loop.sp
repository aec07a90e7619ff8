TIA loop gain, Z_T and Z_in
* ------------------------------------------------------------------------------
* tia_loop.sp    TIA loop gain, Z_T and Z_in at one gain code
* ------------------------------------------------------------------------------
.include circuits/aq_tia.sp

.param code = 8
.param iq   = 4m

* The open ladder units start the operating point from a singular matrix at
* fast_hot, and gmin stepping then takes 40 s. 1 Tohm to ground avoids it.
.option rshunt=1e12

vsup   vdd       0 {vdd}
vbench vdd_bench 0 {vdd}

* ------------------------------------------------------------------------------
* Bench elements
* ------------------------------------------------------------------------------
* vb_tail replica: 1 mA in an Nx=1 npn13G2 over 150 ohm, buffered
ibrep vdd_bench rep 1m
xqrep rep rep repe 0 npn13G2 Nx=1
xrrep repe 0 0 rppd w=2u l=0.9u b=0
evb   vb_tail 0 rep 0 1

* quad stand-in at each input: 4 mA sink, 50 fF, 20 kohm
iqp  inp 0  dc {iq} ac 0
iqn  inn 0  dc {iq} ac 0
cqp  inp 0  50f
cqn  inn 0  50f
rqp  inp qp 20k
rqn  inn qn 20k
cqbp qp  0  1u
cqbn qn  0  1u

* gain code
vg3 g3 0 {vdd*floor(code/8)}
vg2 g2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vg1 g1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vg0 g0 0 {vdd*(code - 2*floor(code/2))}

* Middlebrook break at the far end of each feedback network: vx injects a
* voltage and carries the current into the input net, vy carries the current
* into the feedback network, ii injects a current
vyp jp fbp dc 0
vyn jn fbn dc 0
vxp jp inp dc 0 ac 0
vxn jn inn dc 0 ac 0
iip 0  jp  dc 0 ac 0
iin 0  jn  dc 0 ac 0

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xtia  inp  inn  outp outn fbp fbn g3 g2 g1 g0 vb_tail vdd 0 aq_tia_core
xbuf  outp outn ifp  ifn  vb_tail vdd 0 aq_buffer
rload ifp  ifn  100

.control
set wr_singlescale
save inp inn outp outn jp jn ifp ifn xtia.tail xtia.te
save vxp#branch vxn#branch vyp#branch vyn#branch vsup#branch

* operating point
op
let tia_in_v          = v(inp)
let tia_out_v         = v(outp)
let buffer_out_v      = v(ifp)
let pair_vce_v        = v(outp) - v(xtia.tail)
let tail_vce_v        = v(xtia.tail) - v(xtia.te)
let channel_supply_ma = -i(vsup)*1e3
print tia_in_v tia_out_v buffer_out_v pair_vce_v tail_vce_v channel_supply_ma

* differential loop, voltage then current injection
alter vxp acmag = 1
alter vxn acmag = -1
ac dec 20 1e7 1e12
alter vxp acmag = 0
alter vxn acmag = 0
alter iip acmag = 1
alter iin acmag = -1
ac dec 20 1e7 1e12
alter iip acmag = 0
alter iin acmag = 0

* common-mode loop
alter vxp acmag = 1
alter vxn acmag = 1
ac dec 20 1e7 1e12
alter vxp acmag = 0
alter vxn acmag = 0
alter iip acmag = 1
alter iin acmag = 1
ac dec 20 1e7 1e12
alter iip acmag = 0
alter iin acmag = 0

* closed loop, driven from the quad side
alter iqp acmag = 1
alter iqn acmag = -1
ac dec 20 1e7 1e12

* return ratios, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tvdm = -(ac1.v(jp) - ac1.v(jn))/(ac1.v(inp) - ac1.v(inn))
let tidm = (ac2.i(vyp) - ac2.i(vyn))/(ac2.i(vxp) - ac2.i(vxn))
let tdm  = (tvdm*tidm - 1)/(tvdm + tidm + 2)
let tvcm = -(ac3.v(jp) + ac3.v(jn))/(ac3.v(inp) + ac3.v(inn))
let ticm = (ac4.i(vyp) + ac4.i(vyn))/(ac4.i(vxp) + ac4.i(vxn))
let tcm  = (tvcm*ticm - 1)/(tvcm + ticm + 2)
wrdata loop_dm.txt real(tdm) imag(tdm)
wrdata loop_cm.txt real(tcm) imag(tcm)

* per-side figures at 1 GHz (point 40); Z_in excludes the quad stand-in
let zt        = mag(ac5.v(outp) - ac5.v(outn))/2
let zbuf      = mag(ac5.v(ifp) - ac5.v(ifn))/2
let ynode     = 2/(ac5.v(inp) - ac5.v(inn))
let zin       = mag(1/(ynode - 1/20k - j(2*pi*ac5.frequency*50f)))
let core_gain = mag((ac5.v(outp) - ac5.v(outn))/(ac5.v(inp) - ac5.v(inn)))
let dc_loop_gain = real(tdm[0])
let zt_ohm       = zt[40]
let zin_ohm      = zin[40]
let zbuf_ohm     = zbuf[40]
let core_gain_lf = core_gain[0]
print dc_loop_gain zt_ohm zin_ohm zbuf_ohm core_gain_lf

* bandwidth and peaking against the 1 GHz value
let zrel       = zbuf/zbuf[40]
let peaking_db = 20*log10(vecmax(zrel))
let last       = length(zrel) - 1
if zrel[last] > 0.7071
  echo "tia_bw_ghz: no -3 dB point below 1 THz, the bound is printed"
  let tia_bw_ghz = 1000
else
  meas ac tia_bw_hz when zrel=0.7071 fall=last
  let tia_bw_ghz = tia_bw_hz/1e9
end
let zbuf_lf_ohm = zbuf[0]
print tia_bw_ghz peaking_db zbuf_lf_ohm
rusage totalcputime
.endc
.end
