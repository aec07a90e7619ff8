* ------------------------------------------------------------------------------
* aq_power.sp    supply header, iref-good detector and slow wake
* ------------------------------------------------------------------------------
* Every other block runs from vddi. The header closes only while pd is low and
* iref is near its working value, and the collapsed vddi is held at vss, so
* that no collector sits near vdd while its tail current is off or low. The
* header gate falls on a copy of iref against a Miller capacitor to vddi, so
* vddi rises at about 10 mV/ns, slowly enough for the mirrors' gate line to
* follow it. A late iref is released the same way.

.subckt aq_power pd iref vddi vdd vss

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
* 9.4 kohm um at ss and 85 C with 2.375 V of gate drive (study_header): 16 mm
* gives 0.59 ohm, 24 mV at the 41 mA of slow_hot. 160 fingers of 100 um.
xmhdr vddi g vdd vdd sg13_hv_pmos w=16000u l=0.45u ng=160 as=4320p ad=4320p ps=32160u pd=32160u

* Miller capacitor: vddi slews at the gate current over this and the
* header's own Cgd
xcm   g vddi cap_cmim w=40u l=40u

* pull-down of the collapsed supply
xmdn  vddi off vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=2.7p ad=2.7p ps=20.5u pd=20.5u

* ------------------------------------------------------------------------------
* Header gate drive
* ------------------------------------------------------------------------------
* off: gate to vdd
xmgu  g on vdd vdd sg13_hv_pmos w=40u l=0.45u ng=4 as=10.8p ad=10.8p ps=81u pd=81u

* on: a copy of iref, sized as the input device of aq_bias, pulls the gate down
xmge  g on gs vss sg13_hv_nmos w=10u l=0.45u ng=1 as=2.7p ad=2.7p ps=20.5u pd=20.5u
xmgs  gs iref vss vss sg13_hv_nmos w=80u l=2u ng=8 as=21.6p ad=21.6p ps=161u pd=161u

* ------------------------------------------------------------------------------
* iref-good detector
* ------------------------------------------------------------------------------
* A tenth of iref against an rppd pull-up, the material of the TIA loads and
* bleeds, so the release level follows vdd and the loads' corner and the
* macro only comes up once its tails drop enough across them. 260 kohm
* releases at 42 to 59 uA and drops at 36 to 50 uA over the corners.
xmdi  dsk  iref vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.16p ad=2.16p ps=16.5u pd=16.5u
xrdu  vdd  det  vss rppd w=0.5u l=50u b=9
xcdu  det  vdd  cap_cmim w=8u l=8u

* pd opens the sink, so that no current flows powered down and det waits
* at "absent"
xmde  det  pdb  dsk vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

* hysteresis: another eightieth of iref while the header is on
xmdh  dhs  iref vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u
xmdhe det  on   dhs vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* det buffer: det moves about 25 mV per uA of iref, so a long-channel
* inverter near vdd/2 restores the edge
xmb1p good det  vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=0.81p ad=0.81p ps=7.54u pd=7.54u
xmb1n good det  vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u
xmb2p bad  good vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmb2n bad  good vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

* pdb = not pd
xmpp  pdb  pd   vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmpn  pdb  pd   vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

* on = not (bad or pd), off = not on
xmnp1 nor1 bad  vdd  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmnp2 on   pd   nor1 vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmnn1 on   bad  vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u
xmnn2 on   pd   vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

* nor1 keeper: powered down both series PMOS are off, and the pd edge would
* lift the floating node about 0.3 V over vdd
xmnk  nor1 pdb  vdd  vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u

xmip  off  on   vdd  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmin  off  on   vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

.ends aq_power
