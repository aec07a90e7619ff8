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
* An L section from 100 ohm down to the quads' 14.9 ohm (Re Z_e with the LO
* on, both quads in parallel). The series capacitors also cancel the -j5 ohm
* of the emitter nodes. Each capacitor loads its node fully at 480 GHz, where
* the I and Q ripples make rfp and rfn a virtual ground.

* shunt 27 pH, 41 ohm at 241 GHz
xl_rf    rfp   rfn   aq_inductor  l=27p

* series 19 fF each, -j35 ohm at 241 GHz
xc_rf_ip rfp   e_ip  cap_cmim     w=3.5u  l=3.5u
xc_rf_qp rfp   e_qp  cap_cmim     w=3.5u  l=3.5u
xc_rf_in rfn   e_in  cap_cmim     w=3.5u  l=3.5u
xc_rf_qn rfn   e_qn  cap_cmim     w=3.5u  l=3.5u

* ------------------------------------------------------------------------------
* LO networks
* ------------------------------------------------------------------------------
* The base is deliberately left below a match. With +3 dBm available the
* 10 pH shunt inductors give 0.18 to 0.19 V peak at each base of the drawn core
* at ss, 27 C and 2.375 V, where its 15 fF of base wiring would leave 0.15 V
* at the first cut's 16 pH. The larger swing halves the quads' offset per unit
* of switch mismatch (doc/notes/quad_offset.md). Below 10 pH the both-off
* share passes 20 % of each LO period at fast_cold (doc/notes/emitter_node.md).

xc_lo_ip lo_ip b_ip  cap_cmim     w=4u  l=4u
xc_lo_in lo_in b_in  cap_cmim     w=4u  l=4u
xc_lo_qp lo_qp b_qp  cap_cmim     w=4u  l=4u
xc_lo_qn lo_qn b_qn  cap_cmim     w=4u  l=4u

* shunt 10 pH to vb_lo, which also carries the switch base current
xl_lo_ip b_ip  vb_lo aq_inductor  l=10p
xl_lo_in b_in  vb_lo aq_inductor  l=10p
xl_lo_qp b_qp  vb_lo aq_inductor  l=10p
xl_lo_qn b_qn  vb_lo aq_inductor  l=10p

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
