* ------------------------------------------------------------------------------
* aq_power.sp    supply header, iref-good detector and slow wake
* ------------------------------------------------------------------------------
* Every other block runs from vddi. The header closes only while pd is low and
* iref is present, and the collapsed vddi is held at vss, so that no collector
* sits at vdd with its current off. The header gate falls on a copy of iref
* against a Miller capacitor to vddi, so vddi rises at about 10 mV/ns, slowly
* enough for the mirrors' gate line to follow it. A late iref is released the
* same way.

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
* a tenth of iref against a long-channel pull-up of 1 to 2 uA, so det falls
* once iref passes about 11 uA. The capacitor to vdd holds det high on a
* fast supply ramp without iref.
xmdi  det iref vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.16p ad=2.16p ps=16.5u pd=16.5u
xmdu  det vss vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.135p ad=0.135p ps=1.54u pd=1.54u
xcdu  det vdd cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* on = not (det or pd), off = not on
* ------------------------------------------------------------------------------
xmnp1 nor1 det vdd  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmnp2 on   pd  nor1 vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmnn1 on   det vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u
xmnn2 on   pd  vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

xmip  off  on  vdd  vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xmin  off  on  vss  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u

.ends aq_power
