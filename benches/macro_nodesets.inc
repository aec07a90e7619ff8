* ------------------------------------------------------------------------------
* macro_nodesets.inc    operating-point hints for the macro as xdut
* ------------------------------------------------------------------------------
* The levels of benches/block_nodesets.inc, one level down. Without them every
* operating point of the macro starts from gmin stepping, which takes two to
* three times as long.

* ------------------------------------------------------------------------------
* Bias lines and PTAT core
* ------------------------------------------------------------------------------
.nodeset v(xdut.vb_tail)=1.0 v(xdut.vb_dac)=0.75 v(xdut.xbias.col_ref)=1.8 v(xdut.xbias.pb)=0.72
+ v(xdut.xbias.pg)={vdd-0.9} v(xdut.xbias.pg2)={vdd-0.85} v(iref_pin)=0.8
+ v(xdut.xbias.pc)=0.75 v(xdut.xbias.pe)=0.11

* ------------------------------------------------------------------------------
* TIA inputs and outputs, buffer outputs
* ------------------------------------------------------------------------------
.nodeset v(xdut.c_ip)={vdd-0.55} v(xdut.c_in)={vdd-0.55} v(xdut.c_qp)={vdd-0.55} v(xdut.c_qn)={vdd-0.55}
+ v(xdut.t_ip)={vdd-0.55} v(xdut.t_in)={vdd-0.55} v(xdut.t_qp)={vdd-0.55} v(xdut.t_qn)={vdd-0.55}
.nodeset v(if_ip)={vdd-1.4} v(if_in)={vdd-1.4} v(if_qp)={vdd-1.4} v(if_qn)={vdd-1.4}

* ------------------------------------------------------------------------------
* Self-heating nodes of every npn13G2
* ------------------------------------------------------------------------------
.nodeset v(xdut.xbias.xqcas.t)=5 v(xdut.xbias.xqhlp.t)=5 v(xdut.xbias.xqls.t)=5 v(xdut.xbias.xqp1.t)=5
+ v(xdut.xbias.xqp2a.t)=5 v(xdut.xbias.xqp2b.t)=5 v(xdut.xbias.xqp2c.t)=5 v(xdut.xbias.xqp2d.t)=5
+ v(xdut.xbias.xqp2e.t)=5 v(xdut.xbias.xqp2f.t)=5 v(xdut.xbias.xqp2g.t)=5 v(xdut.xbias.xqp2h.t)=5
+ v(xdut.xbias.xqref.t)=5 v(xdut.xbias.xqtin.t)=5 v(xdut.xbias.xqtip.t)=5 v(xdut.xbias.xqtqn.t)=5
+ v(xdut.xbias.xqtqp.t)=5
.include build/probes/macro_npn_nodesets.inc
