* ------------------------------------------------------------------------------
* power_absent_nodesets.inc    aq_power's levels with the macro held down
* ------------------------------------------------------------------------------
* The levels of det, its buffer, the header gate drive and vddi while the
* header is open, whether by pd or by the detector. With every bias current
* off, operating points without them failed at fast_hot even after gmin and
* source stepping.

.nodeset v(xdut.xpower.det)={vdd} v(xdut.xpower.good)=0 v(xdut.xpower.bad)={vdd} v(xdut.xpower.on)=0
+ v(xdut.xpower.off)={vdd} v(xdut.xpower.g)={vdd} v(xdut.vddi)=0
