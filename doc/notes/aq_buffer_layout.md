# Drawn IF buffer

## 1 Design

aq_buffer is one flat cell drawn by layout/aq_buffer.py with gdstk, from the kit's KLayout PCells listed in layout/aq_buffer.pcells. `make layout-aq_buffer` writes build/gds/aq_buffer.gds. The schematic, circuits/aq_buffer.sp, is the LVS reference and is unchanged: four npn13G2 Nx = 4 followers, two a side, on one 45 ohm rppd collector resistor, and two npn13G2 Nx = 5 tails with 30 ohm rppd in each emitter and collector.

The followers form one row in the order xqp1, xqn1, xqn2, xqp2, so the p and n sides share one centroid. They are flipped, with their bases towards the input buses at the top and their collectors towards the col bus below. The shared collector resistor xrc sits centred between the followers and the tails. Each end of its collector strip is tied to the col bus between one p and one n follower, so the two halves of the row are fed alike and are mirror images. The two tails cannot be split into a common centroid, so xqtp and xqtn sit side by side as mirror images about the centre line, with xrkp and xrkn above them and xrtp and xrtn below.

The cell's nets are placed as follows.

| Net | Layer | Where |
|---|---|---|
| in_p, in_n | Metal3 | buses 2.7 um apart above the followers, both 38.6 um long |
| col | Metal3 | bus under the followers, tied to both ends of xrc |
| vdd | Metal3 | track on the far strip of xrc |
| out_p, out_n | Metal4, Metal3 | a vertical from each follower emitter to a track below xrc, both tracks as long as the row's outer followers need, then down to xrkp or xrkn |
| ktp, ktn | Metal1 | five straps from the xrk strip to the tail collector strip |
| vb_tail | Metal3 | bus under the tails |
| tep, ten | Metal2 | five straps from the tail emitter strip to the xrt strip |
| vss | Metal1 | both xrt strips and one ptap1 |

Every port and every inner net (col, ktp, ktn, tep, ten) is labelled on metal in the top cell. The cell measures 49.0 by 33.2 um (1628.8 um2), and its picture is doc/aq_buffer_layout.png.

## 2 Devices

The followers and tails are the kit's npn13G2 PCell drawn with Nx = 4 and Nx = 5, so every transistor is one device as in the schematic. The extracted netlist names them as given below.

| Schematic | Extracted | Note |
|---|---|---|
| xqtp, xqtn | Xqtp, Xqtn | names kept |
| xqp1, xqp2 | X8, X9 | parallel pair, renamed |
| xqn1, xqn2 | X6, X7 | parallel pair, renamed |
| xrkp, xrc, xrtp, xrkn, xrtn | X0, X1, X2, X3, X4 | renamed |

Probes of the tails (`@q.xbuf.xqtp.qnpn13g2[ic]`) work on the extraction. Probes of a single follower do not, and the follower V_CE is read from the labelled nets (col minus out_p or out_n).

## 3 DRC and LVS

`signoff run signoff/aq_buffer.toml` gives zero errors in the kit's KLayout deck and an LVS match of 11 devices and 7 ports (SIGNOFF PASS).

## 4 Extracted wiring

The extracted capacitance of the port and inner nets is given below (signoff extract, Magic, capacitance only, `python3 layout/wiring.py build/extracted/aq_buffer.spice --nets ...`). Each figure counts every capacitor that touches the net, to ground or to another net.

| Net | Capacitance |
|---|---|
| in_p, in_n | 6.04, 5.03 fF |
| out_p, out_n | 13.96, 14.12 fF |
| vb_tail | 6.22 fF |
| vdd | 6.00 fF |
| vss | 51.78 fF |
| col | 14.22 fF |
| ktp, ktn | 4.17, 4.17 fF |
| tep, ten | 5.72, 5.72 fF |

The input pair couples by 0.73 fF and the output pair by 2.42 fF. in_p stays 1.0 fF above in_n because its stubs are longer. The rppd bodies extract as floating nets of their own (net_n10_n8_61 for xrc, for example), so their 0.9 to 5.9 fF to the substrate is on no terminal net.

## 5 Gain

The buffer_gain row is the differential gain at 1 GHz from the open-circuit voltage of two 277 ohm sources (the TIA's collector loads) at vdd − 0.55 V into 100 ohm (benches/buffer_cell.sp). vb_tail comes from the reference of aq_bias, 1 mA in an npn13G2 Nx = 1 over 150 ohm, through an ideal buffer in place of the beta helper. The base current that the followers draw through the 277 ohm sources is counted against the gain. The deck also prints the tail currents and the 3 dB bandwidth.

The schematic figures (`signoff sim signoff/aq_buffer.toml buffer_cell --corner X --schematic`) set the limit. The worst is −1.71 dB at slow, so the row requires at least −2.0 dB.

| Corner | Gain, schematic | Gain, extracted | Tails | Bandwidth, schematic | Bandwidth, extracted |
|---|---|---|---|---|---|
| typical | −1.661 dB | −1.663 dB | 4.99 mA | 25.6 GHz | 21.4 GHz |
| slow | −1.713 dB | −1.716 dB | 4.94 mA | 24.0 GHz | 20.2 GHz |
| fast | −1.655 dB | −1.658 dB | 5.06 mA | 27.5 GHz | 22.6 GHz |

The extracted figures are from `signoff run signoff/aq_buffer.toml`. The extraction costs 0.003 dB of gain and about 4 GHz of bandwidth, mostly through the input nets behind 277 ohm.

## 6 Failures met

**Nx PCell in DRC.** The kit's npn13G2 PCell with Nx = 4 first failed DRC with 4 nSDB.e errors (base contacts inside the nSD block) and 12 CntB.h1 errors (Metal1 enclosure of the collector and base contact bars). The deck waives both only inside a device that it recognises by the "npn13G2" and "E" texts on layer 63/0, and the shared PCell reader drops every label. The script puts those two texts back into each copied transistor cell, and both Nx = 4 and Nx = 5 then pass.

**Input balance.** The first drawing ran in_n only over the two n followers and gave 6.28 fF on in_p and 4.46 fF on in_n. Running in_n as far as in_p, 0.8 um from it, balanced the pair at 7.83 and 7.34 fF, but the pair then coupled by 3.34 fF and the bandwidth fell from 21.1 to 18.2 GHz at typical. With 2.7 um between the buses the coupling is 0.73 fF, the nets carry 6.04 and 5.03 fF, and the bandwidth is 21.4 GHz.

**Layout picture.** `make layout-png-aq_buffer` runs the layout-% rule with the stem png-aq_buffer, because make does not chain the layout-png-% rule through its prerequisite. The picture was written with the rule's own command, `AQ_GDS=build/gds/aq_buffer.gds AQ_PNG=doc/aq_buffer_layout.png klayout -zz -r layout/png.py`, after `make layout-aq_buffer`.
