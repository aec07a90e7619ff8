study_header: on resistance and leakage of the header's hv PMOS
* ------------------------------------------------------------------------------
* study_header.sp    header PMOS on resistance and off leakage
* ------------------------------------------------------------------------------
* Two 100 um slices of the header: one on, with the corner's supply as gate
* drive and 50 mV across it, one off with the whole supply across it.

vs   s    0  {vdd}
vdon don  0  {vdd - 0.05}
vdof dof  0  0
xmon don  0  s  s  sg13_hv_pmos w=100u l=0.45u ng=1 as=27p ad=27p ps=201u pd=201u
xmof dof  s  s  s  sg13_hv_pmos w=100u l=0.45u ng=1 as=27p ad=27p ps=201u pd=201u

.control
op
let ron_kohm_um = 0.05/abs(i(vdon))*100/1e3
let leak_na_mm = abs(i(vdof))*10*1e9
print ron_kohm_um leak_na_mm
.endc
.end
