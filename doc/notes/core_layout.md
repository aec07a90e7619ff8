# Drawn core

## 1 Design

aq_core is one flat cell drawn by layout/aq_core.py with gdstk. It places the kit's npn13G2 cell from sg13g2_pr.gds, and rppd and sg13_hv_pmos shapes that the kit's KLayout PCells draw once (layout/pcells.py). `make layout` writes build/gds/aq_core.gds, and `make layout-png` writes doc/aq_core_layout.png.

Each emitter node's eight switches form a cluster of two rows by four, in which the two switches that share the node alternate. The four clusters sit round the RF feed, the I clusters on one diagonal and the Q clusters on the other. Collectors run in the channel between a cluster's rows and bases in its two outer channels, on Metal3. The nets that join a quad's two clusters cross in eight Metal3 tracks along the centre line, reached by Metal4 verticals whose offsets add up to the same length for every net. The TIA pairs sit above (I) and below (Q) the block, with the ladders beside them. The Q half is the I half mirrored across the centre line, except for the verticals on the right, which are interleaved.

## 2 Results

The extracted capacitance of each net is given below (signoff extract, Magic, capacitance only). Each figure counts every capacitor that touches the net, to ground or to another net.

| Net | Capacitance |
|---|---|
| e_ip, e_in, e_qp, e_qn | 9.55, 9.46, 9.46, 9.56 fF |
| b_ip, b_in | 18.47, 18.45 fF |
| b_qp, b_qn | 17.62, 17.70 fF |
| c_ip, c_in | 16.99, 16.44 fF |
| c_qp, c_qn | 16.93, 16.33 fF |

The collector_wiring row of signoff/aq_core.toml holds the largest collector net to 15 fF, and it is not met. About 1.9 fF of each base net and 1.5 fF of each collector net is coupling between the two nets of a pair.

The conversion bench on the macro with this extraction gives the figures below (conv, typical, extracted aq_core, the other blocks on their schematics).

| Figure | Schematic | Extracted core |
|---|---|---|
| gain_db | 9.24 dB | 8.31 dB |
| gain_q_db | | 8.36 dB |
| iq_phase_deg | 90.00° | 87.82° |
| power_mw | 118.2 mW | 118.2 mW |

## 3 Collector load

The first drawing put the TIA pairs' bases in their two outer channels, and each collector net extracted 21 fF. Putting those bases in the pairs' middle channel, which is one bus in place of two, brought it to 18.5 fF. Metal3 and Metal4 wires of 0.2 um and 1 um track pitch in the crossing channel brought it to 17.0 fF. Most of the rest sits in the three clusters that each collector net touches, about 3.9 fF each with its stubs and buses.
