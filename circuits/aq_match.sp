* ------------------------------------------------------------------------------
* aq_match.sp    RF and LO networks of the quads
* ------------------------------------------------------------------------------
* The inductor model is read in here so that the cell's schematic is complete
* on its own. ngspice ignores the identical copy from the configuration.

.include ../models/aq_inductor.lib

.subckt aq_match rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn
+ b_ip b_in b_qp b_qn vss

* ------------------------------------------------------------------------------
* RF network
* ------------------------------------------------------------------------------
* An L section from 100 ohm down to the quads' emitter nodes, about
* 13 - j10 ohm each with the LO on and 2.5 mA tails. The series capacitors
* were retuned from 3.5 to 4.2 um for those tails, 0.5 dB of conversion gain
* at typical (doc/notes/emitter_node.md). Each capacitor loads its node fully
* at 480 GHz, where the I and Q ripples make rfp and rfn a virtual ground.

* shunt 27 pH, 41 ohm at 241 GHz
xl_rf    rfp   rfn   aq_inductor  l=27p

* series 27 fF each, -j24 ohm at 241 GHz
xc_rf_ip rfp   e_ip  cap_cmim     w=4.2u  l=4.2u
xc_rf_qp rfp   e_qp  cap_cmim     w=4.2u  l=4.2u
xc_rf_in rfn   e_in  cap_cmim     w=4.2u  l=4.2u
xc_rf_qn rfn   e_qn  cap_cmim     w=4.2u  l=4.2u

* ------------------------------------------------------------------------------
* LO networks
* ------------------------------------------------------------------------------
* Each base presents about 4.5 - j10 ohm at 240 GHz on the drawn core (ss,
* 27 C), 28 ohm in parallel form, so +3 dBm available gives at most 0.24 V
* peak through any lossless match. The series 55 fF and shunt 8 pH reach
* 0.22 to 0.24 V there. The share of each LO period with both switches off
* at fast_cold is a study figure, not a bound (doc/notes/emitter_node.md).

xc_lo_ip lo_ip b_ip  cap_cmim     w=6u  l=6u
xc_lo_in lo_in b_in  cap_cmim     w=6u  l=6u
xc_lo_qp lo_qp b_qp  cap_cmim     w=6u  l=6u
xc_lo_qn lo_qn b_qn  cap_cmim     w=6u  l=6u

* shunt 8 pH to vb_lo, which also carries the switch base current
xl_lo_ip b_ip  vb_lo aq_inductor  l=8p
xl_lo_in b_in  vb_lo aq_inductor  l=8p
xl_lo_qp b_qp  vb_lo aq_inductor  l=8p
xl_lo_qn b_qn  vb_lo aq_inductor  l=8p

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cw_rfp   rfp   vss  3f
cw_rfn   rfn   vss  3f
cw_lo_ip lo_ip vss  2f
cw_lo_in lo_in vss  2f
cw_lo_qp lo_qp vss  2f
cw_lo_qn lo_qn vss  2f
cw_e_ip  e_ip  vss  1f
cw_e_in  e_in  vss  1f
cw_e_qp  e_qp  vss  1f
cw_e_qn  e_qn  vss  1f

.ends aq_match
