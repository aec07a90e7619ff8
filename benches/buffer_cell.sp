buffer_cell: buffer gain at 1 GHz into 100 ohm, tail currents, bandwidth
* ------------------------------------------------------------------------------
* buffer_cell.sp    aq_buffer gain, tails and bandwidth
* ------------------------------------------------------------------------------
* The gain is taken from the open-circuit voltage of the 277 ohm sources, so
* the base current and input capacitance that the buffer draws from the TIA
* loads count against it.

.param vbase = {vdd - 0.55}

vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------
* reference of aq_bias: 1 mA in an Nx=1 npn13G2 over 150 ohm, which sets 1 mA
* per Nx in the tails; the ideal buffer stands in for the beta helper
ibref vdd ref 1m
xqref ref ref eref 0 npn13G2 Nx=1
xrref eref 0 0 rppd w=2.5u l=1.18u b=0
evb   vb_tail 0 ref 0 1

* ------------------------------------------------------------------------------
* Drive, device under test and load
* ------------------------------------------------------------------------------
* TIA outputs: their level and their 277 ohm collector loads
vsp sp 0 dc {vbase} ac 0.5
vsn sn 0 dc {vbase} ac 0.5 180
rsp sp in_p 277
rsn sn in_n 277

xbuf in_p in_n out_p out_n vb_tail vdd 0 aq_buffer
rload out_p out_n 100

.control
save sp sn out_p out_n @q.xbuf.xqtp.qnpn13g2[ic] @q.xbuf.xqtn.qnpn13g2[ic]
op
let tail_p_ma = @q.xbuf.xqtp.qnpn13g2[ic] * 1e3
let tail_n_ma = @q.xbuf.xqtn.qnpn13g2[ic] * 1e3
print tail_p_ma tail_n_ma

ac dec 20 100meg 300g
let gain = db((v(out_p) - v(out_n)) / (v(sp) - v(sn)))
meas ac buffer_gain_db find gain at=1g
let edge = buffer_gain_db - 3
meas ac bandwidth_hz when gain = edge fall=1
let bandwidth_ghz = bandwidth_hz / 1e9
print bandwidth_ghz
.endc
.end
