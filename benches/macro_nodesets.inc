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

* Quad tail emitters and aq_power in its powered state. Without the first, two
* of 40 mismatch samples on ff found no operating point at 85 C and 2.625 V
* with the rsil emitter resistors; without the second, five of 40 on ss found
* none at 85 C and 2.375 V, on rppd emitter resistors too (make offset-drift,
* doc/notes/offset_drift.md).
.nodeset v(xdut.xbias.etip)=0.16 v(xdut.xbias.etin)=0.16 v(xdut.xbias.etqp)=0.16 v(xdut.xbias.etqn)=0.16
.nodeset v(xdut.xpower.det)=0.11 v(xdut.xpower.good)={vdd} v(xdut.xpower.bad)=0 v(xdut.xpower.on)={vdd}
+ v(xdut.xpower.off)=0 v(xdut.xpower.g)=0 v(xdut.vddi)={vdd-0.02} v(xdut.xpower.nor1)={vdd} v(xdut.xpower.pdb)={vdd}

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
