# Drawn core

## 1 Design

aq_core is one flat cell drawn by layout/aq_core.py with gdstk. It places the kit's npn13G2 cell from sg13g2_pr.gds, and rppd and sg13_hv_pmos shapes that the kit's KLayout PCells draw once (layout/pcells.py). `make layout` writes build/gds/aq_core.gds, and `make layout-png` writes doc/aq_core_layout.png.

Each emitter node's eight switches form a cluster of two rows by four, in which the two switches that share the node alternate. The four clusters sit round the RF feed, the I clusters on one diagonal and the Q clusters on the other. Collectors run in the channel between a cluster's rows and bases in its two outer channels, on Metal3, and every bus ends at its last stub or vertical. The nets that join a quad's two clusters cross on Metal3 tracks along the centre line, reached by Metal4 verticals. The TIA pairs sit above (I) and below (Q) the block, with the ladders beside them. The Q routing is the I routing mirrored across the centre line, which maps b_ip to b_qn and b_in to b_qp, except that the right-hand Q verticals sit 0.8 um further out, where they pass the I verticals.

## 2 Results

The extracted capacitance of each net is given below (signoff extract, Magic, capacitance only). Each figure counts every capacitor that touches the net, to ground or to another net.

| Net | Capacitance |
|---|---|
| e_ip, e_in, e_qp, e_qn | 9.50, 9.35, 9.35, 9.50 fF |
| b_ip, b_in | 14.67, 15.19 fF |
| b_qp, b_qn | 14.88, 14.95 fF |
| c_ip, c_in | 15.03, 15.07 fF |
| c_qp, c_qn | 15.14, 15.14 fF |

These are the figures of the third drawing (section 5). The collector_wiring row of signoff/aq_core.toml holds the largest collector net to 15 fF. It is not met after three drawings, and it stays listed at 15.14 fF. About 4.2 fF of each base net and 3.0 fF of each collector net is coupling between the two nets of a pair.

The conversion bench on the macro with the second drawing's extraction gave the figures below (conv, typical, extracted aq_core, the other blocks on their schematics, with Rf at 530 ohm). Section 5 gives the third drawing's figures.

| Figure | Schematic | Extracted core |
|---|---|---|
| gain_i_db | 9.24 dB | 8.54 dB |
| gain_q_db | | 8.55 dB |
| iq_phase_deg | 90.00° | 90.62° |
| power_mw | 118.2 mW | 118.2 mW |

## 3 Collector load

The first drawing put the TIA pairs' bases in their two outer channels, and each collector net extracted 21 fF. Putting those bases in the pairs' middle channel, which is one bus in place of two, brought it to 18.5 fF. Metal3 and Metal4 wires of 0.2 um and 1 um track pitch in the crossing channel brought it to 17.0 fF. Ending every bus at its last stub or vertical, in place of a common span of 23.8 um, brought it to 16.3 fF. Moving the c_n verticals on the left to 2.4 um from the c_p verticals, and the base verticals there 0.8 um further out, brought it to 15.8 fF, with Metal1 collector stubs of 0.2 um in place of 0.3 um.

About 5.7 fF of the rest is to the substrate, 3.7 fF to the other collector of the pair and 1.9 fF to the two emitter nodes. Two changes made it worse and were dropped. Collector buses on Metal5 gave 17.2 fF, because their via stacks keep the verticals off the inner cells' stubs and lengthen every track. Collector buses 3.3 um apart in the middle channel gave 16.3 fF, because they moved nearer the emitter combs.

## 4 I and Q balance

The first drawing was not mirror-symmetric in its crossing channel. The Q base tracks took the I slots in reverse, so the outermost Q track (b_qp) ran 5.8 um beside the b_ip bus of cluster e_in at 0.3 um. The extraction gave b_ip and b_in 18.47 and 18.45 fF against 17.62 and 17.70 fF for b_qp and b_qn, 1.06 fF from b_ip to b_qp, and an I/Q phase of 87.82° on the macro (conv, typical, extracted aq_core). The Q tracks and left verticals are now the mirror image of the I ones, and only the right-hand Q verticals are offset. The base pairs now carry 29.80 fF (I) and 29.95 fF (Q), and the phase is 90.62°.

The remaining phase error comes mostly from the right-hand verticals, where the I and Q verticals run side by side at 0.8 um pitch between the two track groups. That leaves 0.91 fF from b_ip to b_qn and 0.58 fF from b_in to b_qp against 0.07 and 0.59 fF for the other two I-to-Q base pairs, and the sign of the phase error follows this imbalance. Placing the base tracks innermost balanced the four base nets to within 0.2 fF but raised the largest collector net to 16.4 fF and left the imbalance, so it was not kept.

## 5 Third drawing

The third drawing changed the collector route in three ways and kept the placement:

- The Metal1 stubs of the middle channel sit 0.8 um from their cell's centre, in place of 0.5 um, at the ends of the collector strip. The stubs of the two nets of a column are now 1.6 um apart. They are 0.16 um wide, the Metal1 minimum.
- On the left, c_n runs beside the emitter spine at 0.75 um from the centre line, and c_p at 4.35 um, 3.6 um apart. On the right, the collector verticals are 2.4 um from b_n and 2.4 um from each other.
- The tracks of the crossing channel did not move, apart from b_p, which is 0.05 um further out.

Each step was measured with signoff extract and the breakdown of every capacitor that touches the net (largest collector net, fF):

| Step | Largest collector net |
|---|---|
| second drawing | 15.80 |
| stubs at 0.75 um | 15.51 |
| right collector verticals 2.4 um apart | 15.30 |
| left verticals at 0.75 and 4.35 um | 15.20 |
| tracks b_n and c_p at 2.65 and 1.55 um | 15.13 |
| stubs 0.16 um wide | 15.12 |
| stubs at 0.8 um | 15.10 |
| tracks b_n and c_p back at 2.55 and 1.5 um, b_p at 3.55 um | 15.14 |

The last step gives back 0.04 fF, because the wider track pitch raised b_ip by 0.22 fF and b_ip to b_in coupling by 0.13 fF, and b_ip is already the base short of its swing.

These changes were tried and dropped:

- Middle-channel stubs on Metal2 cut the substrate share by 1 fF, but they raised c_p to c_n and collector-to-emitter coupling by more, so the net went to 15.4 to 15.9 fF.
- Collector crossing tracks on Metal5 gave 16.0 fF, through the vdd spine and the gate lines on that layer.
- Middle buses 2.2, 2.6 or 2.8 um from the rows, in place of 2.4 um, gave 15.19, 15.21 and 15.46 fF.
- Moving the TIA pairs 0.4 um nearer the quads saved 0.03 fF.

A single cluster drawn alone (quad or TIA pair, with its buses) extracts 3.5 fF on each collector net. Three clusters load each collector, so about 10.5 fF of the 15 fF is set by the cell and the cluster. The route between them carries the rest: 4.6 fF of wire, vias and coupling. Meeting 15 fF needs a different placement, such as the TIA pair between a quad's two clusters, and not another route. The row stays on the pending list at 15.14 fF.

The third drawing passes DRC and LVS, and the planted via fault is caught (signoff run signoff/aq_core.toml). conv at typical on the macro with this extraction gives 8.22 dB on I and Q, an I/Q phase of 90.17°, and 118.2 mW (the whole-run figures are in README.md). study_emitter_node on this extraction gives these figures:

- At slow_cold, 27 C and 2.375 V: a base swing of 0.183 V (b_ip) to 0.195 V (b_qp).
- At fast_cold: a both-off share of 18.8 %.

The base_swing item therefore stands as before.
