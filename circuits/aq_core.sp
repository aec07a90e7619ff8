* ------------------------------------------------------------------------------
* aq_core.sp    drawn core: both quads, TIA input pairs and gain ladders
* ------------------------------------------------------------------------------
* One flat cell, so that the extracted netlist keeps these device names and the
* nets between the quads, the pairs and the ladders carry their drawn coupling.
* Each ladder's input side leaves the cell (lad_*) and is joined to the TIA
* input in the level above, beside Rf, so that the loop testbench can open both
* feedback paths. No wire estimates here: the extraction holds them.

.subckt aq_core e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn
+ t_ip t_in t_qp t_qn tail_i tail_q lad_ip lad_in lad_qp lad_qn
+ gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 vdd vss

* ------------------------------------------------------------------------------
* Switching quads
* ------------------------------------------------------------------------------
* Every switch is four npn13G2 Nx = 1 in parallel. The kit draws the area of
* each instance with a 10 % sigma whatever its Nx, and the quads' offset goes
* with the switches' area mismatch (doc/notes/quad_offset.md), so four
* instances halve it against one. With a 2.5 mA tail the on switch runs at
* 0.63 mA per Nx, where fT is near 330 GHz against the 429 GHz peak at 2.3 mA
* per Nx (tables/npn13g2.csv). The switch's total Nx of 4 is worth about 2 dB of
* gain over Nx = 2 at typical and slow_hot.

* quad I, e_ip on with b_ip, e_in crossed
xq_i_pp_a  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_b  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_c  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_d  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pn_a  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_b  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_c  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_d  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_np_a  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_b  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_c  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_d  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_nn_a  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_b  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_c  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_d  c_in  b_ip  e_in  vss  npn13G2  Nx=1

* quad Q, e_qp on with b_qp, e_qn crossed
xq_q_pp_a  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_b  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_c  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_d  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pn_a  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_b  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_c  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_d  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_np_a  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_b  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_c  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_d  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_nn_a  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_b  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_c  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_d  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* TIA input pairs
* ------------------------------------------------------------------------------
* 0.5 mA an instance: Nx = 1 keeps C_bc at 7 fF a side, which sits across Rf
* and sets the bandwidth (fT 300 GHz at 0.5 mA per Nx, tables/npn13g2.csv).
* Four instances a side for the offset.

xq_ti_p1  t_ip  c_ip  tail_i  vss  npn13G2  Nx=1
xq_ti_p2  t_ip  c_ip  tail_i  vss  npn13G2  Nx=1
xq_ti_p3  t_ip  c_ip  tail_i  vss  npn13G2  Nx=1
xq_ti_p4  t_ip  c_ip  tail_i  vss  npn13G2  Nx=1
xq_ti_n1  t_in  c_in  tail_i  vss  npn13G2  Nx=1
xq_ti_n2  t_in  c_in  tail_i  vss  npn13G2  Nx=1
xq_ti_n3  t_in  c_in  tail_i  vss  npn13G2  Nx=1
xq_ti_n4  t_in  c_in  tail_i  vss  npn13G2  Nx=1

xq_tq_p1  t_qp  c_qp  tail_q  vss  npn13G2  Nx=1
xq_tq_p2  t_qp  c_qp  tail_q  vss  npn13G2  Nx=1
xq_tq_p3  t_qp  c_qp  tail_q  vss  npn13G2  Nx=1
xq_tq_p4  t_qp  c_qp  tail_q  vss  npn13G2  Nx=1
xq_tq_n1  t_qn  c_qn  tail_q  vss  npn13G2  Nx=1
xq_tq_n2  t_qn  c_qn  tail_q  vss  npn13G2  Nx=1
xq_tq_n3  t_qn  c_qn  tail_q  vss  npn13G2  Nx=1
xq_tq_n4  t_qn  c_qn  tail_q  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Gain-trim ladders
* ------------------------------------------------------------------------------
* Each side holds 15 identical rppd units from the ladder input, and bit k
* joins 2^k of them through one sg13_hv_pmos into the TIA output. The switch
* of bit k is 2 * 2^k um wide, so every unit sees the same on-resistance and
* the binary ratio holds at 1 GHz. Branches built from different numbers of
* series segments had unequal RC delays and alternating steps
* (doc/notes/tia_gain_ladder.md). Open units hang on the input side, whose
* impedance is lowest, to keep their capacitance off the output.
* unit: 24 kohm rppd and 3.4 kohm of switch, 27.4 kohm or 53 times Rf

* I ladder, p side
xr_li_p30  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p31  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p32  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p33  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p34  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p35  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p36  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p37  lad_ip  li_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_p3  li_sp3  gi3  t_ip  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u
xr_li_p20  lad_ip  li_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p21  lad_ip  li_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p22  lad_ip  li_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p23  lad_ip  li_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_p2  li_sp2  gi2  t_ip  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u
xr_li_p10  lad_ip  li_sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_p11  lad_ip  li_sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_p1  li_sp1  gi1  t_ip  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u
xr_li_p00  lad_ip  li_sp0  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_p0  li_sp0  gi0  t_ip  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

* I ladder, n side
xr_li_n30  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n31  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n32  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n33  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n34  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n35  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n36  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n37  lad_in  li_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_n3  li_sn3  gi3  t_in  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u
xr_li_n20  lad_in  li_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n21  lad_in  li_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n22  lad_in  li_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n23  lad_in  li_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_n2  li_sn2  gi2  t_in  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u
xr_li_n10  lad_in  li_sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xr_li_n11  lad_in  li_sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_n1  li_sn1  gi1  t_in  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u
xr_li_n00  lad_in  li_sn0  vss  rppd  w=0.5u  l=46.9u  b=0
xm_li_n0  li_sn0  gi0  t_in  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

* Q ladder, p side
xr_lq_p30  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p31  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p32  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p33  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p34  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p35  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p36  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p37  lad_qp  lq_sp3  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_p3  lq_sp3  gq3  t_qp  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u
xr_lq_p20  lad_qp  lq_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p21  lad_qp  lq_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p22  lad_qp  lq_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p23  lad_qp  lq_sp2  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_p2  lq_sp2  gq2  t_qp  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u
xr_lq_p10  lad_qp  lq_sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_p11  lad_qp  lq_sp1  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_p1  lq_sp1  gq1  t_qp  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u
xr_lq_p00  lad_qp  lq_sp0  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_p0  lq_sp0  gq0  t_qp  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

* Q ladder, n side
xr_lq_n30  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n31  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n32  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n33  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n34  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n35  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n36  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n37  lad_qn  lq_sn3  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_n3  lq_sn3  gq3  t_qn  vdd  sg13_hv_pmos  w=16u  l=0.45u  ng=1  as=4.32p  ad=4.32p  ps=32.5u  pd=32.5u
xr_lq_n20  lad_qn  lq_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n21  lad_qn  lq_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n22  lad_qn  lq_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n23  lad_qn  lq_sn2  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_n2  lq_sn2  gq2  t_qn  vdd  sg13_hv_pmos  w=8u  l=0.45u  ng=1  as=2.16p  ad=2.16p  ps=16.5u  pd=16.5u
xr_lq_n10  lad_qn  lq_sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xr_lq_n11  lad_qn  lq_sn1  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_n1  lq_sn1  gq1  t_qn  vdd  sg13_hv_pmos  w=4u  l=0.45u  ng=1  as=1.08p  ad=1.08p  ps=8.54u  pd=8.54u
xr_lq_n00  lad_qn  lq_sn0  vss  rppd  w=0.5u  l=46.9u  b=0
xm_lq_n0  lq_sn0  gq0  t_qn  vdd  sg13_hv_pmos  w=2u  l=0.45u  ng=1  as=0.54p  ad=0.54p  ps=4.54u  pd=4.54u

.ends aq_core
