tia_loop: TIA loop gain, Z_T and Z_in at gain codes 0, 8 and 15
* ------------------------------------------------------------------------------
* tia_loop.sp    I-channel TIA loops on the macro's own blocks
* ------------------------------------------------------------------------------
.include circuits/atavist_quad.sp

.param code = 8

* ------------------------------------------------------------------------------
* Supply, reference and idle ports
* ------------------------------------------------------------------------------
vsup  vdd   0    {vdd}
iref  vdd   ref  100u

rrfp  rfp   0    50
rrfn  rfn   0    50
rloip lo_ip 0    50
rloin lo_in 0    50
rloqp lo_qp 0    50
rloqn lo_qn 0    50

* gain code, the same on both channels
vg3   g3    0    {vdd*floor(code/8)}
vg2   g2    0    {vdd*(floor(code/4) - 2*floor(code/8))}
vg1   g1    0    {vdd*(floor(code/2) - 2*floor(code/4))}
vg0   g0    0    {vdd*(code - 2*floor(code/2))}

* ------------------------------------------------------------------------------
* Macro blocks, I loop open at fb_ip and fb_in
* ------------------------------------------------------------------------------
xbias  ref vb_tail vb_tail vb_dac vb_lo e_ip e_in e_qp e_qn vdd 0 aq_bias
xmatch rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn 0 aq_match
xcore  e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+      t_ip t_in t_qp t_qn tail_i tail_q fb_ip fb_in c_qp c_qn
+      g3 g2 g1 g0 g3 g2 g1 g0 vdd 0 aq_core

* the ladder's input side and the far end of Rf share the broken nets
xtia_i c_ip c_in t_ip t_in tail_i fb_ip fb_in vb_tail vdd 0 aq_tia
xdac_i c_ip c_in 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xbuf_i t_ip t_in if_ip if_in vb_tail vdd 0 aq_buffer

xtia_q c_qp c_qn t_qp t_qn tail_q c_qp c_qn vb_tail vdd 0 aq_tia
xdac_q c_qp c_qn 0 0 0 0 0 vb_dac vdd 0 aq_offset_dac
xbuf_q t_qp t_qn if_qp if_qn vb_tail vdd 0 aq_buffer

xwire_i c_ip c_in t_ip t_in tail_i if_ip if_in 0 aq_routes
xwire_q c_qp c_qn t_qp t_qn tail_q if_qp if_qn 0 aq_routes

rload_i if_ip if_in 100
rload_q if_qp if_qn 100

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* Middlebrook break: vx injects a voltage and carries the current into the
* input net, vy carries the current into both feedback paths, ii injects a
* current. With vx and vy at 0 V, ii is also the closed-loop test current at
* the TIA inputs, in parallel with the quads.
vyp   jp    fb_ip  dc 0
vyn   jn    fb_in  dc 0
vxp   jp    c_ip   dc 0 ac 0
vxn   jn    c_in   dc 0 ac 0
iip   0     jp     dc 0 ac 0
iin   0     jn     dc 0 ac 0

* the broken feedback nets
.nodeset v(jp)={vdd-0.55} v(jn)={vdd-0.55} v(fb_ip)={vdd-0.55} v(fb_in)={vdd-0.55}

.include benches/block_nodesets.inc

.control
set wr_singlescale
save c_ip c_in t_ip t_in jp jn if_ip if_in vxp#branch vxn#branch vyp#branch vyn#branch
shell rm -f codes.txt

let high = @vsup[dc]
foreach gain 0 8 15
  let bit3 = high*floor($gain/8)
  let bit2 = high*(floor($gain/4) - 2*floor($gain/8))
  let bit1 = high*(floor($gain/2) - 2*floor($gain/4))
  let bit0 = high*($gain - 2*floor($gain/2))
  alter vg3 dc = $&bit3
  alter vg2 dc = $&bit2
  alter vg1 dc = $&bit1
  alter vg0 dc = $&bit0

  * differential loop, voltage then current injection
  alter vxp acmag = 1
  alter vxn acmag = -1
  ac dec 20 1e7 1e12
  set vdm = $curplot
  alter vxp acmag = 0
  alter vxn acmag = 0
  alter iip acmag = 1
  alter iin acmag = -1
  ac dec 20 1e7 1e12
  set idm = $curplot
  alter iip acmag = 0
  alter iin acmag = 0

  * common-mode loop
  alter vxp acmag = 1
  alter vxn acmag = 1
  ac dec 20 1e7 1e12
  set vcm = $curplot
  alter vxp acmag = 0
  alter vxn acmag = 0
  alter iip acmag = 1
  alter iin acmag = 1
  ac dec 20 1e7 1e12
  set icm = $curplot
  alter iip acmag = 0
  alter iin acmag = 0

  * return ratios, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tvdm = -({$vdm}.v(jp) - {$vdm}.v(jn))/({$vdm}.v(c_ip) - {$vdm}.v(c_in))
  let tidm = ({$idm}.i(vyp) - {$idm}.i(vyn))/({$idm}.i(vxp) - {$idm}.i(vxn))
  let tdm  = (tvdm*tidm - 1)/(tvdm + tidm + 2)
  let tvcm = -({$vcm}.v(jp) + {$vcm}.v(jn))/({$vcm}.v(c_ip) + {$vcm}.v(c_in))
  let ticm = ({$icm}.i(vyp) + {$icm}.i(vyn))/({$icm}.i(vxp) + {$icm}.i(vxn))
  let tcm  = (tvcm*ticm - 1)/(tvcm + ticm + 2)
  wrdata loop_dm_$gain real(tdm) imag(tdm)
  wrdata loop_cm_$gain real(tcm) imag(tcm)

  * closed loop, per side at 1 GHz (point 40); Z_in holds the quads' collectors
  let zt   = mag({$idm}.v(t_ip) - {$idm}.v(t_in))/2
  let zbuf = mag({$idm}.v(if_ip) - {$idm}.v(if_in))/2
  let zin  = mag({$idm}.v(c_ip) - {$idm}.v(c_in))/2
  let zt_ohm   = zt[40]
  let zbuf_ohm = zbuf[40]
  let zin_ohm  = zin[40]
  let zrel       = zbuf/zbuf[40]
  let peaking_db = 20*log10(vecmax(zrel))
  echo "$gain $&zt_ohm $&zin_ohm $&zbuf_ohm $&peaking_db" >> codes.txt
  destroy all
end
rusage totalcputime
.endc
.end
