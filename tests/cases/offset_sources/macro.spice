* aq_core, aq_buffer and aq_bias as the macro's bench simulates them: the core extracted, numbered in another order
.subckt aq_core e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn t_ip t_in t_qp t_qn tail_i tail_q lad_ip lad_in lad_qp lad_qn gi3 gi2 gi1 gi0 gq3 gq2 gq1 gq0 vdd vss
X0 t_qn gq3 lq_sn3 vdd sg13_hv_pmos ad=5.44p pd=32.68u as=5.44p ps=32.68u w=16u l=0.45u pre_layout=0
X1 lad_ip li_sp3 vss rppd l=46.9u w=0.5u
X2 t_ip c_ip tail_i vss npn13g2 nx=1
X3 t_ip c_ip tail_i vss npn13g2 nx=1
X4 t_ip c_ip tail_i vss npn13g2 nx=1
X5 t_ip c_ip tail_i vss npn13g2 nx=1
X6 t_in c_in tail_i vss npn13g2 nx=1
X7 t_in c_in tail_i vss npn13g2 nx=1
X8 t_in c_in tail_i vss npn13g2 nx=1
X9 t_in c_in tail_i vss npn13g2 nx=1
X10 t_qp c_qp tail_q vss npn13g2 nx=1
X11 t_qp c_qp tail_q vss npn13g2 nx=1
X12 t_qp c_qp tail_q vss npn13g2 nx=1
X13 t_qp c_qp tail_q vss npn13g2 nx=1
X14 t_qn c_qn tail_q vss npn13g2 nx=1
X15 t_qn c_qn tail_q vss npn13g2 nx=1
X16 t_qn c_qn tail_q vss npn13g2 nx=1
X17 t_qn c_qn tail_q vss npn13g2 nx=1
X18 c_qn b_qp e_qn vss npn13g2 nx=1
X19 c_qn b_qp e_qn vss npn13g2 nx=1
X20 c_qn b_qp e_qn vss npn13g2 nx=1
X21 c_qn b_qp e_qn vss npn13g2 nx=1
X22 c_qp b_qn e_qn vss npn13g2 nx=1
X23 c_qp b_qn e_qn vss npn13g2 nx=1
X24 c_qp b_qn e_qn vss npn13g2 nx=1
X25 c_qp b_qn e_qn vss npn13g2 nx=1
X26 c_qn b_qn e_qp vss npn13g2 nx=1
X27 c_qn b_qn e_qp vss npn13g2 nx=1
X28 c_qn b_qn e_qp vss npn13g2 nx=1
X29 c_qn b_qn e_qp vss npn13g2 nx=1
X30 c_qp b_qp e_qp vss npn13g2 nx=1
X31 c_qp b_qp e_qp vss npn13g2 nx=1
X32 c_qp b_qp e_qp vss npn13g2 nx=1
X33 c_qp b_qp e_qp vss npn13g2 nx=1
X34 c_in b_ip e_in vss npn13g2 nx=1
X35 c_in b_ip e_in vss npn13g2 nx=1
X36 c_in b_ip e_in vss npn13g2 nx=1
X37 c_in b_ip e_in vss npn13g2 nx=1
X38 c_ip b_in e_in vss npn13g2 nx=1
X39 c_ip b_in e_in vss npn13g2 nx=1
X40 c_ip b_in e_in vss npn13g2 nx=1
X41 c_ip b_in e_in vss npn13g2 nx=1
X42 c_in b_in e_ip vss npn13g2 nx=1
X43 c_in b_in e_ip vss npn13g2 nx=1
X44 c_in b_in e_ip vss npn13g2 nx=1
X45 c_in b_in e_ip vss npn13g2 nx=1
X46 c_ip b_ip e_ip vss npn13g2 nx=1
X47 c_ip b_ip e_ip vss npn13g2 nx=1
X48 c_ip b_ip e_ip vss npn13g2 nx=1
X49 c_ip b_ip e_ip vss npn13g2 nx=1
.ends aq_core

.subckt aq_offset_dac p n d4 d3 d2 d1 d0 vb_dac vdd vss
xm0 p d0 s0 vss sg13_hv_nmos w=1u l=1u
.ends aq_offset_dac

.subckt aq_buffer in_p in_n out_p out_n vb_tail vdd vss
xqp1 col in_p out_p vss npn13G2 nx=4
xqn1 col in_n out_n vss npn13G2 nx=4
xqtp ktp vb_tail tep vss npn13G2 nx=5
.ends aq_buffer

.subckt aq_bias iref vb_tail vb_tail_drive vb_dac vb_lo tail_ip tail_in tail_qp tail_qn vdd vss
xqref cref vb_tail eref vss npn13G2 nx=1
xrref eref vss vss rppd w=2.5u l=1.18u b=0
xqtip tail_ip vb_tail etip vss npn13G2 nx=4
xrtip etip vss vss rppd w=10u l=1.18u b=0
xqtin tail_in vb_tail etin vss npn13G2 nx=4
xrtin etin vss vss rppd w=10u l=1.18u b=0
xqtqp tail_qp vb_tail etqp vss npn13G2 nx=4
xrtqp etqp vss vss rppd w=10u l=1.18u b=0
xqtqn tail_qn vb_tail etqn vss npn13G2 nx=4
xrtqn etqn vss vss rppd w=10u l=1.18u b=0
xqls pg2 pg2 pc vss npn13G2 nx=1
.ends aq_bias
.subckt aq_match rfp rfn lo_ip lo_in lo_qp lo_qn vb_lo e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn vss
xcrp rfp e_ip cap_cmim w=10u l=10u
.ends aq_match
