* ------------------------------------------------------------------------------
* macro_fixture.sp    supply, LO, trim codes and loads around the macro
* ------------------------------------------------------------------------------
* Each deck that includes this sets prf_dbm and drives rfp_s and rfn_s, the far
* ends of the 50 ohm RF source resistors.

.include circuits/atavist_quad.sp

.param plo_dbm = 3
.param flo     = 240e9
.param gain_i  = 8
.param gain_q  = 8
.param offs_i  = 0
.param offs_q  = 0
.param pd      = 0

* Peak of each side of a 100 ohm differential source for an available power
.param alo = {0.5*sqrt(8*100*1e-3*pwr(10, plo_dbm/10))}

* Two's complement codes as unsigned words
.param word_i = {offs_i < 0 ? offs_i + 32 : offs_i}
.param word_q = {offs_q < 0 ? offs_q + 32 : offs_q}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsup  vdd  0  {vdd}
iref  vdd  iref_pin  100u

* power-down, at vdd to power down, through the driver's output resistance
vpd   pd_s  0  {pd*vdd}
rpd   pd_s  pd_pin  1k

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------

vgi3  gi3  0  {vdd*(floor(gain_i/8) - 2*floor(gain_i/16))}
vgi2  gi2  0  {vdd*(floor(gain_i/4) - 2*floor(gain_i/8))}
vgi1  gi1  0  {vdd*(floor(gain_i/2) - 2*floor(gain_i/4))}
vgi0  gi0  0  {vdd*(gain_i - 2*floor(gain_i/2))}
vgq3  gq3  0  {vdd*(floor(gain_q/8) - 2*floor(gain_q/16))}
vgq2  gq2  0  {vdd*(floor(gain_q/4) - 2*floor(gain_q/8))}
vgq1  gq1  0  {vdd*(floor(gain_q/2) - 2*floor(gain_q/4))}
vgq0  gq0  0  {vdd*(gain_q - 2*floor(gain_q/2))}

voi4  oi4  0  {vdd*(floor(word_i/16) - 2*floor(word_i/32))}
voi3  oi3  0  {vdd*(floor(word_i/8) - 2*floor(word_i/16))}
voi2  oi2  0  {vdd*(floor(word_i/4) - 2*floor(word_i/8))}
voi1  oi1  0  {vdd*(floor(word_i/2) - 2*floor(word_i/4))}
voi0  oi0  0  {vdd*(word_i - 2*floor(word_i/2))}
voq4  oq4  0  {vdd*(floor(word_q/16) - 2*floor(word_q/32))}
voq3  oq3  0  {vdd*(floor(word_q/8) - 2*floor(word_q/16))}
voq2  oq2  0  {vdd*(floor(word_q/4) - 2*floor(word_q/8))}
voq1  oq1  0  {vdd*(floor(word_q/2) - 2*floor(word_q/4))}
voq0  oq0  0  {vdd*(word_q - 2*floor(word_q/2))}

* ------------------------------------------------------------------------------
* RF source resistors and LO, LO_Q lagging LO_I by 90 degrees
* ------------------------------------------------------------------------------

rrfp  rfp_s   rfp    50
rrfn  rfn_s   rfn    50

vloip loip_s  0  sin(0 {alo} {flo} 0 0 90)
vloin loin_s  0  sin(0 {alo} {flo} 0 0 270)
vloqp loqp_s  0  sin(0 {alo} {flo} 0 0 0)
vloqn loqn_s  0  sin(0 {alo} {flo} 0 0 180)
rloip loip_s  lo_ip  50
rloin loin_s  lo_in  50
rloqp loqp_s  lo_qp  50
rloqn loqn_s  lo_qn  50

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------

xdut vdd 0 rfp rfn lo_ip lo_in lo_qp lo_qn if_ip if_in if_qp if_qn iref_pin
+ oi4 oi3 oi2 oi1 oi0 oq4 oq3 oq2 oq1 oq0 gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 pd_pin atavist_quad

rload_i  if_ip  if_in  100
rload_q  if_qp  if_qn  100
