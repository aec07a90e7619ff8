conv: whole macro, SSB conversion at 241 GHz RF and 240 GHz LO
* ------------------------------------------------------------------------------
* conv.sp    conversion gain, I/Q phase and supply power
* ------------------------------------------------------------------------------

.include benches/macro_fixture.sp
.include benches/macro_nodesets.inc

.param prf_dbm = -30
.param frf     = 241e9
.param arf     = {0.5*sqrt(8*100*1e-3*pwr(10, prf_dbm/10))}

vrfp  rfp_s  0  sin(0 {arf} {frf} 0 0 0)
vrfn  rfn_s  0  sin(0 {arf} {frf} 0 0 180)

.control
let prf = -30
alterparam prf_dbm = $&prf
reset
* a reset drops the save list, so it is given after
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(vdd) i(vsup) v(rfp) v(rfn) v(rfp_s) v(rfn_s)

* settle for 0.2 ns (the IF tone is steady within 0.1 ns), then one IF period
let settle = 0.2e-9
let window = 1e-9
let stop = settle + window
tran 0.1p $&stop 0 0.1p
meas tran isup avg i(vsup) from=$&settle to=$&stop
meas tran vsupply avg v(vdd) from=$&settle to=$&stop
let power_mw = -isup * vsupply * 1000
print power_mw

let vi = v(if_ip) - v(if_in)
let vq = v(if_qp) - v(if_qn)
set wr_singlescale
wrdata conv.txt vi vq

* RF port: differential voltage and current, each side's current through its 50 ohm
let vport = v(rfp) - v(rfn)
let iport = ((v(rfp_s) - v(rfp)) - (v(rfn_s) - v(rfn))) / 100
wrdata conv_rf.txt vport iport
echo "prf_dbm $&prf" > conditions.txt
echo "fif_hz 1e9" >> conditions.txt
echo "frf_hz 241e9" >> conditions.txt
echo "window_s $&window" >> conditions.txt
rusage totalcputime
.endc

.end
