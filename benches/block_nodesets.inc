* ------------------------------------------------------------------------------
* block_nodesets.inc    operating-point hints for the block testbenches
* ------------------------------------------------------------------------------
* For the decks that build the macro from its blocks under the instance names
* of circuits/atavist_quad.sp. Newton from these levels converges in a few
* iterations at every corner. Without them each analysis falls back to gmin
* stepping, at about 2.5 s an operating point at the slow and hot corners.

* ------------------------------------------------------------------------------
* Bias lines and PTAT core
* ------------------------------------------------------------------------------
.nodeset v(vb_tail)=1.0 v(vb_dac)=0.75 v(xbias.col_ref)=1.8 v(xbias.pb)=0.72
+ v(xbias.pg)={vdd-0.9} v(xbias.pg2)={vdd-0.85} v(ref)=0.8
+ v(xbias.pc)=0.75 v(xbias.pe)=0.11

* ------------------------------------------------------------------------------
* TIA inputs and outputs, buffer outputs
* ------------------------------------------------------------------------------
.nodeset v(c_ip)={vdd-0.55} v(c_in)={vdd-0.55} v(c_qp)={vdd-0.55} v(c_qn)={vdd-0.55}
+ v(t_ip)={vdd-0.55} v(t_in)={vdd-0.55} v(t_qp)={vdd-0.55} v(t_qn)={vdd-0.55}
.nodeset v(if_ip)={vdd-1.4} v(if_in)={vdd-1.4} v(if_qp)={vdd-1.4} v(if_qn)={vdd-1.4}

* ------------------------------------------------------------------------------
* Ladder switch nodes, which float while their switch is off
* ------------------------------------------------------------------------------
.nodeset v(xcore.li_sp0)={vdd-0.55} v(xcore.li_sp1)={vdd-0.55} v(xcore.li_sp2)={vdd-0.55} v(xcore.li_sp3)={vdd-0.55}
+ v(xcore.li_sn0)={vdd-0.55} v(xcore.li_sn1)={vdd-0.55} v(xcore.li_sn2)={vdd-0.55} v(xcore.li_sn3)={vdd-0.55}
+ v(xcore.lq_sp0)={vdd-0.55} v(xcore.lq_sp1)={vdd-0.55} v(xcore.lq_sp2)={vdd-0.55} v(xcore.lq_sp3)={vdd-0.55}
+ v(xcore.lq_sn0)={vdd-0.55} v(xcore.lq_sn1)={vdd-0.55} v(xcore.lq_sn2)={vdd-0.55} v(xcore.lq_sn3)={vdd-0.55}

* ------------------------------------------------------------------------------
* Self-heating nodes of every npn13G2
* ------------------------------------------------------------------------------
* The node t of the kit's npn13G2 holds the device's temperature rise in K,
* 4 to 11 K here. Newton that starts them at 0 K does not converge at the slow
* and hot corners, whatever the node voltages. Extraction renames the drawn
* cells' parallel devices, so their hints are written by `make probes` from
* the extracted netlists.
.nodeset v(xbias.xqcas.t)=5 v(xbias.xqhlp.t)=5 v(xbias.xqls.t)=5 v(xbias.xqp1.t)=5
+ v(xbias.xqp2a.t)=5 v(xbias.xqp2b.t)=5 v(xbias.xqp2c.t)=5 v(xbias.xqp2d.t)=5
+ v(xbias.xqp2e.t)=5 v(xbias.xqp2f.t)=5 v(xbias.xqp2g.t)=5 v(xbias.xqp2h.t)=5
+ v(xbias.xqref.t)=5 v(xbias.xqtin.t)=5 v(xbias.xqtip.t)=5 v(xbias.xqtqn.t)=5
+ v(xbias.xqtqp.t)=5
.include build/probes/block_npn_nodesets.inc
