# Emitter node and front-end match

## 1 Front end as built

The RF network is an L section from the 100 ohm port down to the quads, and each LO network is a series capacitor with a shunt inductor to vb_lo. The sizes below were set with the testbench `benches/study_emitter_node.sp` (configuration `studies/front.toml`, bench `study_emitter_node`).

| Element | Value | Reason |
|---|---|---|
| Switch | four npn13G2 Nx = 1 (two Nx = 2 in sections 2 to 4) | quad cell study, section 3, and doc/notes/quad_offset.md |
| Tail | 4 mA, Nx = 4 over 37.5 ohm | quad cell study, section 3 |
| xl_rf, across rfp and rfn | 27 pH | port match at 241 GHz |
| xc_rf, four | cap_cmim 3.5 × 3.5 um, 19 fF | port match at 241 GHz |
| xc_lo, four | cap_cmim 4 × 4 um, 25 fF | 0.17 V peak at each base from +3 dBm |
| xl_lo, four | 30 pH | base return to vb_lo |

The testbench instantiates aq_match and aq_quads with four bench tails, whose base line comes from a bench replica fed by an ideal current. vb_lo is an ideal source at vdd − 0.70 V, and the collectors are held at vdd − 0.55 V. Both LO ports are driven at +3 dBm available power through 100 ohm differential, with LO_Q 90° behind LO_I at 240 GHz. The RF port carries a −30 dBm tone at 241 GHz through 100 ohm. The run steps at most 0.1 ps and is read over 0.2 to 1.2 ns, one whole IF period.

## 2 Emitter node at the LO rate

A switch counts as off when its transport current is below 10 % of the tail. The transport current is read from the internal V_BE of one instance of the switch, relative to its value at the operating point, where both switches of a node carry half the tail. The figures below come from the schematic, bench `study_emitter_node`.

| Figure | typical | slow_hot |
|---|---|---|
| Tail current | 3.96 mA | 3.90 mA |
| Share of each LO period with both switches of a node off (worst node) | 0 % | 0 % |
| Least current of the stronger switch over the tail (estimate) | 12.8 % | 24.7 % |
| Emitter ripple, peak to peak (worst node) | 47 mV | 30 mV |
| Base swing, peak (each of the four bases) | 0.173 V | 0.167 V |

The limit of section 4.2 of the architecture is a both-off share of 20 %, so the inductive return at the emitter nodes is not needed. The margin is narrow at typical. At the LO zero crossing both switches of a node drop to about 13 % of the tail while the tail discharges the node, so a base swing above 0.2 V or a larger node capacitance would start to open a both-off window. The current estimate assumes an exponential law from the operating point, which reads a little low under high injection.

With the tail set to 5 mA in the same testbench, the least current rose to 18 % at typical and 30 % at slow_hot, while the port transfer of section 4 moved by +0.04 dB at typical and −0.35 dB at slow_hot. The tail therefore stays at 4 mA.

Feeding vb_lo through 360 ohm, the Thevenin resistance of the aq_bias divider, in place of the ideal source changed no figure by more than 2 %, because the LO currents of the four shunt inductors cancel at vb_lo.

## 3 Port match

The port impedance is the 241 GHz voltage over the 241 GHz current at the port, with the LO on. It is given below with the input return loss.

| Figure | typical | slow_hot |
|---|---|---|
| Port impedance | 105.9 + j0.3 ohm | 95.1 − j7.8 ohm |
| Input return loss | 30.9 dB | 26.5 dB |
| Re Z_e, one emitter node, LO on | 14.9 ohm | 15.2 ohm |
| Im Z_e | −5.4 ohm | −6.2 ohm |

The inductor and series capacitor were chosen from a grid of 24, 27 and 30 pH against 3.5, 3.8 and 4.2 um capacitors at typical. The 27 pH and 3.5 um pair was the best point of that grid.

## 4 Transfer

The transfer is the 1 GHz differential collector current of a quad over a 241 GHz current. Referred to the differential emitter current it is the front end's share of the gain budget, s·(2/π)·η in section 4.1 of the architecture, whose first cut took 0.85 × 0.637 × 0.8 = 0.43. Referred to the port current it also holds the current step-up and loss of the match.

| Figure | typical | slow_hot |
|---|---|---|
| Transfer from the emitter current, quad I | 0.498 | 0.368 |
| Transfer from the port current, quad I | 1.207 | 0.843 |
| Transfer from the port current, quad Q | 1.207 | 0.843 |

With a matched port the conversion gain is (Z_T·A_buf·t_port / 100 ohm)², where t_port is the transfer from the port current and Z_T is the TIA transimpedance per side. With the budget's 480 ohm and 0.9 this gives about 14.3 dB at typical. This is an estimate from these runs and the budget, not a conversion run. At slow_hot the front end alone loses 3.1 dB against typical.

The lower emitter resistance raises the RF emitter current at a given input power. At −9 dBm into 14.9 ohm the 241 GHz current at each emitter node works out at about 2.1 mA, a ratio of 1.9 to the 4 mA tail.

## 5 Failures met

The first reading of the both-off share used the collector terminal currents and gave 0 % even with a 1.07 V base swing and a 0.5 mA tail. Those currents hold the LO's displacement current through C_BC and C_BE, which keeps one of the two switches above the limit. The share is now read from the internal V_BE, and the same overdriven case gives 59 %.

signoff refused aq_match at first because the cell's schematic did not define aq_inductor. The model file is now read in by aq_match itself, and ngspice ignores the identical copy from the configuration.

## 6 CPU time

The run holds one operating point and one transient of 1.2 ns. The times below are from the ngspice log.

| Corner | Transient | Wall time of the run |
|---|---|---|
| typical | 4.18 s | about 5 s |
| slow_hot | 4.45 s | about 6 s |

## 7 Rerun with four instances a switch

The switches were later rebuilt from four npn13G2 Nx = 1 each, for the offset (doc/notes/quad_offset.md), and the same bench was run again on the schematic. The figures moved by less than the reading's resolution.

| Figure | typical | slow_hot |
|---|---|---|
| Both-off share, worst node | 0 % | 0 % |
| Least current of the stronger switch over the tail | 12.8 % | 24.7 % |
| Emitter ripple, peak to peak | 47.6 mV | 30.6 mV |
| Base swing, peak | 0.171 V | 0.165 V |
| Port impedance | 107.1 − j0.6 ohm | 95.8 − j9.1 ohm |
| Input return loss | 29.3 dB | 25.8 dB |
| Z_e, one emitter node, LO on | 14.6 − j5.5 ohm | 15.0 − j6.2 ohm |
| Transfer from the emitter current, quad I | 0.495 | 0.366 |

## 8 Retune on the extracted core

With the core drawn, each base net carries 14.5 to 15.3 fF of extracted wiring against the 2 fF estimate of the schematic, and the base swing at ss, 27 C and 2.375 V fell to 0.152 V. The LO shunt inductors were swept on the extracted core (bench `study_emitter_node` through a copy of the front-end configuration with aq_core's layout and aq_match's inductor changed, slow_cold at 27 C and fast_cold). The both-off share is that of the worst node at fast_cold.

| LO shunt inductor | Base swing, ss, 27 C, 2.375 V (least and most of the four bases) | Both-off share, fast_cold | Transfer from the port current, ss, 27 C |
|---|---|---|---|
| 16 pH | 0.152 to 0.155 V | 6.2 % | 0.981 |
| 14 pH | 0.160 to 0.165 V | 9.5 % | 1.004 |
| 12 pH | 0.170 to 0.177 V | 13.3 % | 1.031 |
| 10 pH | 0.184 to 0.193 V | 18.8 % | 1.059 |
| 9 pH | 0.191 to 0.203 V | 21.3 % | 1.072 |

The two bounds of the plan cannot both be held on this drawing. A swing of at least 0.19 V on every base needs 9 pH, where the both-off share at fast_cold passes the 20 % at which the emitter nodes stop following the LO. b_ip is the lowest base in every run, because it extracts 0.76 fF less than b_in and sits further from resonance (doc/notes/core_layout.md). The inductors are set to 10 pH, which keeps the share at 18.8 % and leaves b_ip 6 mV short of 0.19 V while the other three bases reach it. The shortfall is listed in signoff/pending as base_swing. The self-heating rise of the switches is left out of the thermal voltage of this reading, because an inner node of a drawn cell cannot be probed by name. That moves the off threshold by 0.6 to 1.5 mV.

The third drawing of the core (doc/notes/core_layout.md, section 5) moved the base nets by 0.3 fF at most. At 10 pH, study_emitter_node on its extraction gives a base swing of 0.183 to 0.195 V at ss, 27 C and 2.375 V, with b_ip again the lowest, and a both-off share of 18.8 % at fast_cold.

## 9 Return at twice the LO frequency and the LO retune

### 9.1 Design

e_ip and e_qp are fed from rfp through equal series capacitors, so they carry the RF in phase, while their ripples at 480 GHz are in antiphase because LO_Q lags LO_I by 90°. The same holds for e_in and e_qn. aq_match therefore holds a link from e_ip to e_qp and one from e_in to e_qn, each two halves of the project's lumped inductor (Q of 15 at 240 GHz) on either side of a cap_cmim that blocks DC. For balanced quads a link carries the ripple current and no RF, and the midpoint of the link is a virtual ground for the ripple, so each half works on one emitter node. The both-off share of section 2 is now a printed study figure and no longer a bound.

The elements of the front end are listed below. The RF network is unchanged.

| Element | Value | Reason |
|---|---|---|
| xl_link_ip, xl_link_qp, xl_link_in, xl_link_qn | 3 pH each, 6 pH a link, leads included | least both-off share at fast_cold (section 9.4) |
| xc_link_p, xc_link_n | cap_cmim 10 × 10 um, 152 fF | blocks DC, 1.1 ohm a half at 480 GHz |
| cw_lk_ip, cw_lk_in | 2 fF | Metal5 bottom plate of each link capacitor |
| xc_lo, four | cap_cmim 6 × 6 um, 55 fF | LO swing at ss, 27 C (section 9.4) |
| xl_lo, four | 8 pH | LO swing at ss, 27 C (section 9.4) |
| vb_lo divider in aq_bias | rppd w = 4 um, l = 7.89 and 17.39 um, 0.684 of vdd, 360 ohm | 0.1 V below the first cut |

Magic extracts no inductance, so the link value must hold the leads from the core's emitter pins. The e_ip and e_qp spines are Metal2 at x = −1.4 and +1.4 um, from y = 6.6 to 15.3 um (layout/aq_core.py), and e_in and e_qn are their mirror images. The link capacitor sits over the two spines beside the RF series capacitors, and each spine rises straight to one plate, 4.1 um to the Metal5 plate and 5.9 um to TopMetal1 (heights from the kit's ITF stack). The two stacks carry opposite currents 2.8 um apart, so their 10 um are taken at the low end of 0.5 to 1 pH/um, 5 pH, and the drawn strap holds the other 1 pH. At 1 pH/um the leads alone would make 10 pH, beyond the 1.5 times of the tolerance runs in section 9.3, so the drawing must keep the stacks this short.

vb_lo is 1.612 V at slow_cold and 1.788 V at fast_hot (study_bias, schematic of aq_bias), against 1.715 and 1.901 V before (doc/notes/bias_first_cut.md). The quad tails keep 0.529 V of V_CE at slow_cold in the same run, with 3.926 mA against 3.933 mA before. The study testbench's ideal vb_lo source follows the divider as 0.684·vdd − 9 mV.

### 9.2 Study figures

The testbench `study_emitter_node` now feeds each emitter node through a sense source, so Z_e and the transfer from the emitter current include the extracted wiring of the core's emitter nets and cannot be compared with sections 3, 4 and 7. It runs five transients. The first, nominal, prints every figure. The others are described in section 9.3. The runs below are on the extracted core (third drawing) at typical, at ss, 27 C and 2.375 V (`--corner slow_cold --at temp=27`) and at fast_cold. The last column repeats the earlier design, without the link, with 10 pH and 25 fF in the LO networks and vb_lo at the first cut's level, on the earlier testbench at ss, 27 C and 2.375 V.

| Figure | typical | ss, 27 C, 2.375 V | fast_cold | ss, 27 C, earlier design |
|---|---|---|---|---|
| DC current of each quad's switches | 7.89 mA | 7.80 mA | 7.96 mA | 7.81 mA |
| Both-off share, worst node | 3.5 % | 0 % | 12.1 % | 0 % |
| Least current of the stronger switch over the tail | 6.4 % | 13.0 % | 0.95 % | 13.8 % |
| Emitter ripple, peak to peak, worst node | 181 mV | 119 mV | 283 mV | 39 mV |
| Base swing, peak, least and most of the four bases | 0.248 to 0.262 V | 0.212 to 0.222 V | 0.310 to 0.330 V | 0.183 to 0.195 V |
| Base over collector at the LO peak (collectors at vdd − 0.55 V) | 13 mV | 0 mV | 79 mV | not printed |
| Least tail V_CE | 0.725 V | 0.614 V | 0.801 V | not printed |
| Port impedance | 131.9 + j2.5 ohm | 116.6 − j15.0 ohm | 141.6 + j22.7 ohm | 112.8 − j14.5 ohm |
| Input return loss | 17.2 dB | 19.7 dB | 14.2 dB | 20.9 dB |
| Z_e, quad I, LO on | 12.2 − j7.6 ohm | 12.4 − j8.0 ohm | 11.8 − j6.3 ohm | not comparable |
| Transfer from the port current, quad I / quad Q | 1.380 / 1.386 | 1.086 / 1.094 | 1.779 / 1.778 | 1.060 / 1.062 |
| Transfer from the emitter current, quad I | 0.475 | 0.395 | 0.589 | not comparable |
| 241 GHz current in the link over that of its quad I node, e_ip / e_in link | 2.6 / 3.3 % | 2.3 / 3.5 % | 2.1 / 3.4 % | no link |
| 480 GHz current in each link | 10.5 mA | 6.7 mA | 17.0 mA | no link |

The same testbench at the full slow_cold corner (ss, 2.375 V, −20 C), nominal case only, gives a base swing of 0.221 to 0.232 V, a both-off share of 1.8 %, a least tail V_CE of 0.577 V, the bases 8 mV above the bench's collector level at the LO peak and a transfer of 1.163 from the port current. The collectors of the macro sit about 45 mV below that level at slow_cold (architecture, section 8.2), so there the bases rise about 0.06 V above the collectors at the LO peak.

### 9.3 LO imbalance and link tolerance

In two of the runs the LO_I port is 1 dB above LO_Q and 1 dB below it, each port 0.5 dB off +3 dBm. Each quad's DC current is given below with the figures that the imbalance moves.

| Corner | LO_I over LO_Q | Quad I / quad Q DC current | Both-off share | Least base swing | Transfer I / Q from the port current |
|---|---|---|---|---|---|
| typical | 0 dB | 7.891 / 7.892 mA | 3.5 % | 0.248 V | 1.380 / 1.386 |
| typical | +1 dB | 7.892 / 7.891 mA | 4.6 % | 0.244 V | 1.372 / 1.393 |
| typical | −1 dB | 7.890 / 7.892 mA | 5.7 % | 0.232 V | 1.386 / 1.377 |
| ss, 27 C, 2.375 V | 0 dB | 7.801 / 7.801 mA | 0 % | 0.212 V | 1.086 / 1.094 |
| ss, 27 C, 2.375 V | +1 dB | 7.802 / 7.800 mA | 0 % | 0.207 V | 1.088 / 1.092 |
| ss, 27 C, 2.375 V | −1 dB | 7.800 / 7.802 mA | 0 % | 0.198 V | 1.082 / 1.095 |
| fast_cold | 0 dB | 7.956 / 7.955 mA | 12.1 % | 0.310 V | 1.779 / 1.778 |
| fast_cold | +1 dB | 7.955 / 7.956 mA | 13.5 % | 0.306 V | 1.757 / 1.800 |
| fast_cold | −1 dB | 7.957 / 7.955 mA | 15.2 % | 0.290 V | 1.801 / 1.755 |

The link capacitor holds each quad's current within 2 uA of the other's, where a DC path would split it about 2:1 (architecture, section 8.1). The I/Q transfer ratio moves by up to 0.21 dB at fast_cold for 1 dB of LO difference, with the quad that gets more LO converting less there.

The last two runs scale every link half by 0.5 and 1.5, which stands for leads from 0.2 to 0.8 pH/um with the drawn strap unchanged. They are given below against the nominal link.

| Corner | Link | Both-off share | Least current of the stronger switch | Emitter ripple | Least base swing | Transfer I / Q from the port current | 241 GHz link current over the node's, e_ip / e_in link |
|---|---|---|---|---|---|---|---|
| typical | 3 pH | 7.0 % | 4.0 % | 52 mV | 0.239 V | 1.414 / 1.417 | 2.6 / 2.8 % |
| typical | 6 pH | 3.5 % | 6.4 % | 181 mV | 0.248 V | 1.380 / 1.386 | 2.6 / 3.3 % |
| typical | 9 pH | 9.7 % | 3.0 % | 117 mV | 0.239 V | 1.346 / 1.352 | 3.3 / 2.6 % |
| ss, 27 C, 2.375 V | 3 pH | 0 % | 11.6 % | 42 mV | 0.209 V | 1.097 / 1.104 | 2.7 / 2.7 % |
| ss, 27 C, 2.375 V | 6 pH | 0 % | 13.0 % | 119 mV | 0.212 V | 1.086 / 1.094 | 2.3 / 3.5 % |
| ss, 27 C, 2.375 V | 9 pH | 0.1 % | 9.8 % | 79 mV | 0.208 V | 1.071 / 1.080 | 2.6 / 3.0 % |
| fast_cold | 3 pH | 21.1 % | 0.18 % | 63 mV | 0.297 V | 1.841 / 1.835 | 2.9 / 2.6 % |
| fast_cold | 6 pH | 12.1 % | 0.95 % | 283 mV | 0.310 V | 1.779 / 1.778 | 2.1 / 3.4 % |
| fast_cold | 9 pH | 23.5 % | 0.10 % | 185 mV | 0.307 V | 1.689 / 1.690 | 2.5 / 3.3 % |

The fall of the both-off share holds only from about 4.5 to 7 pH a link (section 9.4), so at half and 1.5 times the nominal value the fast_cold share returns to 21 to 24 %, near the 24.4 % without a link. The transfer is highest with the smallest link at every corner, and at 9 pH it stays at the level without a link at fast_cold (1.689 against 1.672). The link therefore buys the both-off share at fast_cold at a cost in transfer of 0.08 dB against no link at ss, 27 C (section 9.4) and 0.2 dB against the 3 pH link at typical, and the benefit needs the leads within the estimate of section 9.1.

### 9.4 Tunings

The tunings ran the nominal case alone, through a copy of the front-end configuration and testbench that set the LO elements and the link scale as parameters and lacked the 2 fF plate estimates. A spot check at 6 pH agreed with the final testbench within 0.4 %.

The LO networks were first swept at ss, 27 C and 2.375 V with an 8 pH link. The base swing at b_ip, the lowest base in every run, is given below with the spread to the highest base.

| LO shunt inductor | 4 × 4 um (25 fF) | 5 × 5 um (39 fF) | 6 × 6 um (55 fF) |
|---|---|---|---|
| 6 pH | 0.176 to 0.183 V | 0.183 to 0.190 V | 0.185 to 0.192 V |
| 7 pH | 0.193 to 0.203 V | 0.200 to 0.210 V | 0.203 to 0.212 V |
| 8 pH | 0.196 to 0.206 V | 0.204 to 0.215 V | 0.208 to 0.218 V |
| 9 pH | 0.191 to 0.201 V | 0.201 to 0.211 V | 0.205 to 0.216 V |

The aim of 0.25 to 0.30 V at +3 dBm cannot be reached at ss, 27 C on this core. At 8 pH and 55 fF each base presents 4.50 − j10.35 ohm at 240 GHz, 28 ohm in parallel form, whether the link is in place or not (4.60 − j10.33 ohm with the link open). A lossless match delivering the whole 1 mW available would give sqrt(2 · 1 mW · 28 ohm) = 0.237 V. The network delivers 0.86 mW (LO port at 23.8 − j10.2 ohm) and its shunt inductor takes a further share, which leaves 0.208 V at the fundamental. An element on the port side could raise the delivered power toward 1 mW, which is worth at most 8 % more swing (an estimate, not run), so the two-element network was kept. Typical reaches 0.25 V and fast_cold 0.31 V (section 9.2).

The link was then swept at fast_cold with 8 pH and 55 fF in the LO networks. The value given is that of a whole link, and the last row has no link.

| Link | Both-off share | Emitter ripple | Transfer from the port current, quad I |
|---|---|---|---|
| 2 pH | 22.7 % | 32 mV | 1.845 |
| 3 pH | 21.0 % | 63 mV | 1.834 |
| 4 pH | 18.7 % | 114 mV | 1.808 |
| 4.5 pH | 16.6 % | 154 mV | 1.795 |
| 5 pH | 13.8 % | 203 mV | 1.784 |
| 6 pH | 12.0 % | 283 mV | 1.775 |
| 7 pH | 18.4 % | 264 mV | 1.759 |
| 8 pH | 22.2 % | 217 mV | 1.724 |
| 9 pH | 23.5 % | 185 mV | 1.685 |
| 12 pH | 24.8 % | 139 mV | 1.537 |
| none | 24.4 % | 87 mV | 1.672 |

The ripple peaks at 6 pH, where each half tunes its node near 480 GHz. The first trial, 8 pH, lies just past that peak and gave no gain in both-off share over no link, so it was dropped. Below the peak the link ties the two nodes together at 480 GHz and the ripple falls. This gives the best transfer but little fall in the both-off share. At slow_hot the transfer from the port current, quad I, was 0.949 with the earlier LO networks and no link, 0.986 with the new LO networks and no link, 0.976 with a 5 pH link and 0.982 with a 6 pH link. At ss, 27 C and 2.375 V it was 1.092 with no link and 1.082 with 6 pH. The link was set to 6 pH.

### 9.5 Whole macro

The conversion and compression benches were run on the whole macro with the extracted core (configuration `signoff/atavist_quad.toml`). The figures before the change are those of the datasheet, from the sign-off run on the third drawing.

| Figure | Corner | Before | Now | Run |
|---|---|---|---|---|
| gain_db, lesser of I and Q | typical | 8.22 dB | 8.14 dB | conv |
| gain_db | slow_hot | 5.78 dB | 5.94 dB | conv |
| gain_db | fast_cold | 9.68 dB | 9.61 dB | conv |
| iq_phase_deg | typical | 90.17° | 89.63° | conv |
| iq_phase_deg | slow_hot | not listed | 89.72° | conv |
| iq_phase_deg | fast_cold | 90.31° | 89.57° | conv |
| phase_error_deg | typical, slow_hot, fast_cold | 0.31° worst (fast_cold) | 0.37°, 0.28°, 0.43° | conv |
| power_mw | typical | 118.2 mW | 118.7 mW | conv |
| p1db_dbm, lesser of I and Q | slow_cold | −7.2 dBm | −7.07 dBm | p1db |
| p1db_dbm | fast_hot | −7.8 dBm | −7.69 dBm | p1db |
| emitter_ratio | slow_cold | not listed | 2.14 | p1db |
| emitter_ratio | fast_hot | not listed | 2.39 | p1db |
| vce_max_v | slow_cold | not listed | 1.280 V | p1db |
| vce_max_v | fast_hot | 1.37 V | 1.379 V | p1db |

The gain at slow_hot rose by 0.17 dB with the larger LO swing, and fell by 0.08 dB at typical and 0.07 dB at fast_cold, where the link costs more transfer than the swing brings. The I/Q phase moved by 0.5 to 0.8° toward and past 90°, because the quads are now coupled at 480 GHz. The divider draws 0.12 mA more at 2.5 V. vce_max at fast_hot rose by 0.01 V. The benches at the other corners, ifbw, trim, startup and the model were not run. The startup row's V_CE of the quad switches during the power-on ramp will rise with the lower vb_lo and should be checked.

### 9.6 Failures met

The first full run printed the nominal figures for both LO imbalance cases. ngspice read the case list `0 1 -1` as `0` and `1 - 1`, so the list held four entries of 0 dB and the last case read past its end with only a warning. The negative entry is now written as `(-1)`.

### 9.7 CPU time

The times below are from the ngspice logs of the runs of sections 9.2 and 9.5.

| Run | Transients | Elapsed time |
|---|---|---|
| study_emitter_node, typical | 5, 21 to 34 s each | 152 s |
| study_emitter_node, ss, 27 C, 2.375 V | 5, 20 to 28 s each | 128 s |
| study_emitter_node, fast_cold | 5, 24 to 35 s each | 163 s |
| conv, typical / slow_hot / fast_cold | 1 each | 83 / 54 / 83 s |
| p1db, slow_cold / fast_hot | 1 each | 181 / 187 s |

## 10 The return taken out, and the front end as built

### 10.1 Cost of the return in offset

The return of section 9 was judged on the rows that it touches, and the untrimmed offset was one of them. With the link in aq_match, one switch instance at +10 % area moves the offsets as given in the following table (offset_sources, nominal, +3 dBm, 2.7 mA tails, the LO networks of section 9, extracted aq_core; the runs without the link remove its six elements and nothing else).

| Process | Link | Own shift | Cross shift | Both, root sum of squares | conv gain_db, typical |
|---|---|---|---|---|---|
| tt | in | +4.91 mV | −0.75 mV | 4.97 mV | 7.99 dB |
| tt | out | +1.43 mV | +2.05 mV | 2.50 mV | 8.32 dB |
| ss | in | +5.78 mV | −0.89 mV | 5.85 mV | |
| ss | out | +3.14 mV | +1.94 mV | 3.69 mV | |

A link tuned to resonate its nodes at 480 GHz is within a few ohms of a short between e_ip and e_qp at 240 GHz (6 pH and 152 fF give +j4.7 ohm there). A mismatched switch leaves LO current at its emitter node, and the link hands it to the other quad's node at the LO frequency, where both quads mix it to DC (doc/notes/offset_sources.md, section 8). The link doubled the offset per unit of switch mismatch on tt, raised it by 60 % on ss, and cost 0.33 dB of gain at typical, while its fall in the both-off share held only within about ±20 % of its value (section 9.3). The link was therefore taken out of aq_match. It stays in the testbench study_emitter_node as an element that the nominal case leaves open (1e12 ohm in series) and the other cases close, so that its figures stay in every run of the study. No form of the link was found that resonates the nodes at 480 GHz and stays a high impedance at 240 GHz.

### 10.2 RF network

With the quad tails at 2.5 mA (doc/notes/offset_sources.md, section 9) each emitter node presents about 13 − j11 ohm. The series capacitors of the RF network were swept against the shunt inductor on conv at typical (extracted aq_core, tails at 2.5 mA, no link), as given in the following table.

| Series cmim | Shunt 24 pH | Shunt 27 pH | Shunt 30 pH | Shunt 33 pH |
|---|---|---|---|---|
| 3.5 × 3.5 um | | 9.02 dB | 9.09 dB | |
| 3.8 × 3.8 um | 9.31 dB | 9.41 dB | 9.31 dB | |
| 4.0 × 4.0 um | 9.53 dB | 9.51 dB | | |
| 4.2 × 4.2 um | | 9.54 dB | 9.30 dB | 9.04 dB |

These are the gains of the design of attempt 3 of doc/notes/offset_coverage.md, section 6, whose buffers were later taken back to two followers a side. The shunt inductor couples the I and Q emitter nodes through rfp and rfn, so the two best points were also run on offset_coverage at ss: 4.2 um with 27 pH gave a sigma of 17.21 mV, no more than 3.5 um (17.32 mV), while 4.0 um with 24 pH gave 18.86 mV. 4.2 um with 27 pH was built.

### 10.3 Study figures as built

The figures of study_emitter_node on the built front end (no link, 8 pH and 55 fF in the LO networks, 4.2 um series capacitors, 2.5 mA tails, extracted aq_core) are given in the following table. The link columns are the study's link cases at 6 pH.

| Figure | typical | ss, 27 C, 2.375 V | fast_cold |
|---|---|---|---|
| DC current of each quad's switches | 4.94 mA | 4.89 mA | 4.97 mA |
| Both-off share, worst node | 19.1 % | 10.4 % | 31.9 % |
| Both-off share with the link | 16.9 % | 9.3 % | 26.5 % |
| Emitter ripple, peak to peak, worst node | 46 mV | 36 mV | 63 mV |
| Base swing, peak, least and most of the four bases | 0.252 to 0.270 V | 0.222 to 0.236 V | 0.305 to 0.328 V |
| Base over collector at the LO peak (collectors at vdd − 0.55 V) | 4 mV | 15 mV | 16 mV |
| Least tail V_CE | 0.820 V | 0.679 V | 0.945 V |
| Port impedance | 86.2 − j28.3 ohm | 73.3 − j31.1 ohm | 97.3 − j16.8 ohm |
| Input return loss | 15.6 dB | 12.7 dB | 21.3 dB |
| Transfer from the port current, quad I / quad Q | 1.080 / 1.056 | 0.845 / 0.826 | 1.408 / 1.383 |

The both-off share is a printed figure. The rows that it stood for are measured at every corner on the whole macro, and all hold: gain_db 7.10 dB at slow_hot, the least, with 9.30 dB at typical, iq_phase_deg 89.54 to 89.73°, p1db, emitter_ratio and vce_max (doc/notes/offset_coverage.md, section 6, and the sign-off run in README.md). The aim of section 8.2 of the plan, 0.25 to 0.30 V at each base at ss, 27 C and 2.375 V, is not reached, because the base presents about 28 ohm in parallel form and +3 dBm through a lossless match gives at most 0.237 V there (section 9.4). The swing of 0.222 to 0.236 V clears the 0.19 V of section 8, and the quads' offset at this swing is what the coverage of doc/notes/offset_coverage.md, section 6, was measured on.

### 10.4 Headroom at slow_cold and fast_hot

The headroom of the built front end at the two corners that bound it is given in the following table. The tail and junction figures are from study_emitter_node at the full corners (run by `make datasheet-plots`, extracted aq_core), whose collectors are held at vdd − 0.55 V, and the V_CE of every npn13G2 of the macro is p1db's vce_max_v of the sign-off run.

| Figure | slow_cold | fast_hot |
|---|---|---|
| Least quad tail V_CE over the LO period | 0.647 V | 1.014 V |
| Highest base over the study's collector level at the LO peak | +19 mV | +1 mV |
| Macro's collectors against the study's level (operating point) | −61 mV | +14 mV |
| Highest base over the macro's collectors at the LO peak (estimate) | about +80 mV | about −13 mV |
| Highest V_CE of any npn13G2 at P1dB (vce_max_v) | 1.27 V | 1.38 V |
| Base swing, least and most of the four bases | 0.227 to 0.241 V | 0.290 to 0.311 V |

The study holds its collectors at vdd − 0.55 V, while the macro's collectors sit at 1.764 V at slow_cold and 2.089 V at fast_hot, with vb_lo at 1.618 and 1.791 V (operating point of the dac bench with the LO idle, extracted aq_core, read once for this table). Adding that difference to the study's figure, the base rises about 80 mV above the macro's collector at the LO peak at slow_cold, far below forward conduction of the base-collector junction, so vb_lo needs to go no lower. The estimate assumes that the LO does not move the collectors' DC level. The quad tails keep at least 0.65 V of V_CE at both corners.

## 11 Port return on the whole macro, and a retune not built

On the whole macro the RF port is 32 to 44 ohm capacitive at every corner (conv, extracted layouts): 87.5 − j42.4 ohm at typical and 72.9 − j44.1 ohm at slow_hot with power-down, and 104.4 − j31.8 ohm at fast_cold in the sign-off run before it. The real part lies near the 100 ohm reference, so a smaller shunt inductor would cancel most of the reactance. Cutting xl_rf from 27 to 23 pH was run on conv and on the offset-coverage bench at ss, with the results below.

| Run | 27 pH (built) | 23 pH |
|---|---|---|
| rf_return, typical | −12.76 dB | −31.07 dB |
| rf_return, slow_hot | −10.76 dB | −20.64 dB |
| rf_return, fast_hot | −15.15 dB | −18.38 dB |
| Gain, typical | 9.291 dB | 9.396 dB |
| Gain, slow_hot | 7.084 dB | 7.307 dB |
| Gain, fast_hot | 8.766 dB | 8.687 dB |
| Untrimmed offset sigma, ss, 40 samples | 16.91 mV | 18.99 mV |
| DAC reach over sigma, ss | 3.11 | 2.77 |

The gain and return columns come from conv. The 27 pH figures at typical and slow_hot are the runs of design note "Power-down and the safe wake", section 4, and at fast_hot the sign-off run before power-down. The 23 pH runs include power-down. The offset rows come from `make offset-coverage`'s bench at slow_cold with the same seeds on both inductors. The return improves at every corner, and the gain rises where the mismatch was worst, but the offset spread at ss grows by 12 %. The smaller inductor lowers the impedance between rfp and rfn at 240 GHz, through which LO current left at a mismatched quad's emitter node reaches the other quad (section 10.2, and doc/notes/offset_sources.md, section 8). The reach at ss then falls below 3 sigma. The 27 pH inductor was therefore kept. rf_return holds −10 dB with 0.76 dB of margin at slow_hot, and the coverage at ss keeps 3.11 sigma.
