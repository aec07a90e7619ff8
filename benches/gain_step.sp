TIA transimpedance at every gain code
* ------------------------------------------------------------------------------
* gain_step.sp    TIA transimpedance at every gain code
* ------------------------------------------------------------------------------
.include circuits/aq_tia.sp

.param code = 0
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

* quad stand-in at each input: 4 mA sink, 50 fF, 20 kohm, driven differentially
iqp  inp 0  dc {iq} ac 1
iqn  inn 0  dc {iq} ac -1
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

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
xtia  inp  inn  outp outn g3 g2 g1 g0 vb_tail vdd 0 aq_tia
xbuf  outp outn ifp  ifn  vb_tail vdd 0 aq_buffer
rload ifp  ifn  100

.control
save ifp ifn
shell rm -f gain_step.txt

* v_od over i_p - i_n at 1 GHz, one row per code
let k = 0
while k < 16
  alterparam code = $&k
  reset
  ac lin 1 1e9 1e9
  let zt = mag(v(ifp) - v(ifn))/2
  echo "$&k $&zt" >> gain_step.txt
  destroy
  let k = k + 1
end
rusage totalcputime
.endc
.end
