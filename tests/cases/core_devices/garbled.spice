* aq_core with a device line cut short
.subckt aq_core e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn t_ip t_in t_qp t_qn tail_i tail_q vss
X0 c_ip b_ip npn13g2
.ends aq_core
