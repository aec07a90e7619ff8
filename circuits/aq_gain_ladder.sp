* ------------------------------------------------------------------------------
* aq_gain_ladder.sp    4-bit binary conductance ladder across Rf
* ------------------------------------------------------------------------------
* Each side holds 15 identical rppd units from the input net, and bit k joins
* 2^k of them through one sg13_hv_pmos into the output net. The switch of bit
* k is 2 * 2^k um wide, so every unit sees the same on-resistance and the binary
* ratio holds at 1 GHz. Branches built from different numbers of series
* segments had unequal RC delays and alternating steps (doc/notes/tia_gain_ladder.md).
* Open units hang on the input net, whose impedance is lowest, to keep their
* capacitance off the output.

.subckt aq_gain_ladder in_p out_p in_n out_n g3 g2 g1 g0 vdd vss

* unit: 24 kohm rppd and 3.4 kohm of switch, 27.4 kohm or 52 times Rf

* ------------------------------------------------------------------------------
* p side
* ------------------------------------------------------------------------------
* bit 3, 8 units
xrp30  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp31  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp32  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp33  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp34  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp35  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp36  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xrp37  in_p  sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xmp3   sp3  g3  out_p  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u

* bit 2, 4 units
xrp20  in_p  sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xrp21  in_p  sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xrp22  in_p  sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xrp23  in_p  sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xmp2   sp2  g2  out_p  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u

* bit 1, 2 units
xrp10  in_p  sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xrp11  in_p  sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xmp1   sp1  g1  out_p  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u

* bit 0, 1 unit
xrp00  in_p  sp0  vss  rppd  w=0.5u  l=46.9u  b=0
xmp0   sp0  g0  out_p  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

* ------------------------------------------------------------------------------
* n side
* ------------------------------------------------------------------------------
* bit 3, 8 units
xrn30  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn31  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn32  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn33  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn34  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn35  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn36  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xrn37  in_n  sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xmn3   sn3  g3  out_n  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u

* bit 2, 4 units
xrn20  in_n  sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xrn21  in_n  sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xrn22  in_n  sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xrn23  in_n  sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xmn2   sn2  g2  out_n  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u

* bit 1, 2 units
xrn10  in_n  sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xrn11  in_n  sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xmn1   sn1  g1  out_n  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u

* bit 0, 1 unit
xrn00  in_n  sn0  vss  rppd  w=0.5u  l=46.9u  b=0
xmn0   sn0  g0  out_n  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

* wire estimates
cwip in_p  vss  6f
cwop out_p vss  6f
cwin in_n  vss  6f
cwon out_n vss  6f

.ends aq_gain_ladder
