* aq_core with one switch of a quad left out
.subckt aq_core e_ip e_in e_qp e_qn b_ip b_in b_qp b_qn c_ip c_in c_qp c_qn t_ip t_in t_qp t_qn tail_i tail_q vss
X0 c_qn b_qp e_qn vss npn13g2 nx=1
X1 c_qn b_qp e_qn vss npn13g2 nx=1
X2 c_qn b_qp e_qn vss npn13g2 nx=1
X3 c_qn b_qp e_qn vss npn13g2 nx=1
X4 c_qp b_qn e_qn vss npn13g2 nx=1
X6 c_qp b_qn e_qn vss npn13g2 nx=1
X7 c_qp b_qn e_qn vss npn13g2 nx=1
X8 c_qn b_qn e_qp vss npn13g2 nx=1
X9 c_qn b_qn e_qp vss npn13g2 nx=1
X10 c_qn b_qn e_qp vss npn13g2 nx=1
X11 c_qn b_qn e_qp vss npn13g2 nx=1
X12 c_qp b_qp e_qp vss npn13g2 nx=1
X13 c_qp b_qp e_qp vss npn13g2 nx=1
X14 c_qp b_qp e_qp vss npn13g2 nx=1
X15 c_qp b_qp e_qp vss npn13g2 nx=1
X16 c_in b_ip e_in vss npn13g2 nx=1
X17 c_in b_ip e_in vss npn13g2 nx=1
X18 c_in b_ip e_in vss npn13g2 nx=1
X19 c_in b_ip e_in vss npn13g2 nx=1
X20 c_ip b_in e_in vss npn13g2 nx=1
X21 c_ip b_in e_in vss npn13g2 nx=1
X22 c_ip b_in e_in vss npn13g2 nx=1
X23 c_ip b_in e_in vss npn13g2 nx=1
X24 c_in b_in e_ip vss npn13g2 nx=1
X25 c_in b_in e_ip vss npn13g2 nx=1
X26 c_in b_in e_ip vss npn13g2 nx=1
X27 c_in b_in e_ip vss npn13g2 nx=1
X28 c_ip b_ip e_ip vss npn13g2 nx=1
X29 c_ip b_ip e_ip vss npn13g2 nx=1
X30 c_ip b_ip e_ip vss npn13g2 nx=1
X31 c_ip b_ip e_ip vss npn13g2 nx=1
X90 t_ip c_ip tail_i vss npn13g2 nx=1
.ends aq_core
