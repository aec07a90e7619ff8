* ------------------------------------------------------------------------------
* aq_inductor.lib    lumped inductor, Q of 15 at 240 GHz
* ------------------------------------------------------------------------------
* The kit has no inductor model, so this stands in for a drawn spiral or line.
* The series loss is fixed at the value that gives Q = 15 at 240 GHz, so the Q
* rises below that frequency as it would for skin-limited metal.

.subckt aq_inductor p n l=30p q=15 fq=240e9
lseries p mid {l}
rseries mid n {2*3.14159265*fq*l/q}
.ends aq_inductor
