* ------------------------------------------------------------------------------
* aq_tia_pair.sp    TIA input pair, four instances a side
* ------------------------------------------------------------------------------

.subckt aq_tia_pair b_p b_n c_p c_n e vss

* 0.5 mA each: Nx=1 keeps C_bc at 7 fF a side, which sits across Rf and sets
* the bandwidth (fT 300 GHz at 0.5 mA per Nx, tables/npn13g2.csv)
xqp1 c_p b_p e vss npn13G2 Nx=1
xqp2 c_p b_p e vss npn13G2 Nx=1
xqp3 c_p b_p e vss npn13G2 Nx=1
xqp4 c_p b_p e vss npn13G2 Nx=1

xqn1 c_n b_n e vss npn13G2 Nx=1
xqn2 c_n b_n e vss npn13G2 Nx=1
xqn3 c_n b_n e vss npn13G2 Nx=1
xqn4 c_n b_n e vss npn13G2 Nx=1

* wire estimates
cwbp b_p vss 3f
cwbn b_n vss 3f
cwcp c_p vss 3f
cwcn c_n vss 3f
cwe  e   vss 4f

.ends aq_tia_pair
