* ------------------------------------------------------------------------------
* aq_quads.sp    I and Q emitter-fed switching quads
* ------------------------------------------------------------------------------
* Every switch is four npn13G2 Nx = 1 in parallel. The kit draws the area of
* each instance with a 10 % sigma whatever its Nx, and the quads' offset goes
* with the switches' area mismatch (doc/notes/quad_offset.md), so four
* instances halve it against one. With a 4 mA tail the on switch runs at 1 mA
* per Nx, where fT is near 385 GHz against the 429 GHz peak at 2.3 mA per Nx
* (tables/npn13g2.csv). The switch's total Nx of 4 is worth about 2 dB of
* gain over Nx = 2 at typical and slow_hot.

.subckt aq_quads e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn vss

* ------------------------------------------------------------------------------
* Quad I
* ------------------------------------------------------------------------------

* e_ip, on with b_ip
xq_i_pp_a  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_b  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_c  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pp_d  c_ip  b_ip  e_ip  vss  npn13G2  Nx=1
xq_i_pn_a  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_b  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_c  c_in  b_in  e_ip  vss  npn13G2  Nx=1
xq_i_pn_d  c_in  b_in  e_ip  vss  npn13G2  Nx=1

* e_in, crossed
xq_i_np_a  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_b  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_c  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_np_d  c_ip  b_in  e_in  vss  npn13G2  Nx=1
xq_i_nn_a  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_b  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_c  c_in  b_ip  e_in  vss  npn13G2  Nx=1
xq_i_nn_d  c_in  b_ip  e_in  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Quad Q
* ------------------------------------------------------------------------------

* e_qp, on with b_qp
xq_q_pp_a  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_b  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_c  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pp_d  c_qp  b_qp  e_qp  vss  npn13G2  Nx=1
xq_q_pn_a  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_b  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_c  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1
xq_q_pn_d  c_qn  b_qn  e_qp  vss  npn13G2  Nx=1

* e_qn, crossed
xq_q_np_a  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_b  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_c  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_np_d  c_qp  b_qn  e_qn  vss  npn13G2  Nx=1
xq_q_nn_a  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_b  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_c  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1
xq_q_nn_d  c_qn  b_qp  e_qn  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* Emitter and base nets are short inside the common-centroid array. The
* collector nets run out to the TIA inputs and are the longest.

cw_e_ip  e_ip  vss  1.5f
cw_e_in  e_in  vss  1.5f
cw_e_qp  e_qp  vss  1.5f
cw_e_qn  e_qn  vss  1.5f
cw_b_ip  b_ip  vss  2f
cw_b_in  b_in  vss  2f
cw_b_qp  b_qp  vss  2f
cw_b_qn  b_qn  vss  2f
cw_c_ip  c_ip  vss  4f
cw_c_in  c_in  vss  4f
cw_c_qp  c_qp  vss  4f
cw_c_qn  c_qn  vss  4f

.ends aq_quads
