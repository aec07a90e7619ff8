* ------------------------------------------------------------------------------
* dac.sp    offset DAC transfer through TIA and buffer at DC
* ------------------------------------------------------------------------------
.include circuits/aq_tia.sp

vsup vdd 0 {vdd}
iref vdd ref 100u

* ------------------------------------------------------------------------------
* Device under test and its neighbours
* ------------------------------------------------------------------------------
xbias ref vb_tail vb_dac vb_lo tip tin tqp tqn vdd 0 aq_bias
xdac  dp dn d4 d3 d2 d1 d0 vb_dac vdd 0 aq_offset_dac
xtia  inp inn outp outn g3 g2 g1 g0 vb_tail vdd 0 aq_tia
xbuf  outp outn ifp ifn vb_tail vdd 0 aq_buffer
rload ifp ifn 100

* DAC currents
vmp inp dp 0
vmn inn dn 0

* ------------------------------------------------------------------------------
* Bench elements
* ------------------------------------------------------------------------------
* quad DC current out of each TIA input
iqp inp 0 4m
iqn inn 0 4m

* quad tails parked at the emitter level
vtail tail 0 0.93
vtip tail tip 0
vtin tail tin 0
vtqp tail tqp 0
vtqn tail tqn 0

* gain code 8
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* offset code: one swept source, decoded into the five bit levels
vcode code 0 0
bword word 0 v = v(code) < -0.5 ? v(code) + 32.25 : v(code) + 0.25
bd4 d4 0 v = {vdd} * floor(v(word) / 16)
bd3 d3 0 v = {vdd} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bd2 d2 0 v = {vdd} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bd1 d1 0 v = {vdd} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bd0 d0 0 v = {vdd} * (floor(v(word)) - 2 * floor(v(word) / 2))

* operating-point hints; the first point failed to converge at fast_cold
.nodeset v(vb_tail)=1.0 v(vb_dac)=0.75 v(xbias.col_ref)=1.8 v(xbias.pb)=0.72 v(xbias.pg2)={vdd-0.85}
.nodeset v(inp)={vdd-0.55} v(inn)={vdd-0.55} v(outp)={vdd-0.55} v(outn)={vdd-0.55}
.nodeset v(ifp)={vdd-1.4} v(ifn)={vdd-1.4}

.control
save ifp ifn vmp#branch vmn#branch

* two sweeps out from code 0, whose operating point converges at every corner;
* a single sweep from -16 failed at its first point at fast_cold
dc vcode 0 15 1
dc vcode 0 -16 -1

let vdiff = vector(32)
let idiff = vector(32)
let index = 0
while index lt 16
  let vdiff[16 + index] = dc1.ifp[index] - dc1.ifn[index]
  let idiff[16 + index] = dc1.vmp#branch[index] - dc1.vmn#branch[index]
  let vdiff[15 - index] = dc2.ifp[index + 1] - dc2.ifn[index + 1]
  let idiff[15 - index] = dc2.vmp#branch[index + 1] - dc2.vmn#branch[index + 1]
  let index = index + 1
end

shell rm -f dac.txt
let index = 0
while index lt 32
  let code = index - 16
  let out = vdiff[index]
  echo "$&code $&out" >> dac.txt
  let index = index + 1
end

* summary under the bench's own names; the step figure is computed from dac.txt
let steps = (vdiff[1,31] - vdiff[0,30]) * 1e3
let step_mean_mv = mean(steps)
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let i_unit_ua = (idiff[31] - idiff[0]) / 62 * 1e6
let offset_code0_mv = vdiff[16] * 1e3
print step_mean_mv step_max_mv step_min_mv i_unit_ua offset_code0_mv
rusage totalcputime
.endc
.end
