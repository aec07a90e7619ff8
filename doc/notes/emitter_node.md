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
