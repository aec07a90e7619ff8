# TIA loop, transimpedance and bandwidth

## 1 Design

Each channel's TIA is one differential pair with resistive collector loads and shunt feedback. The quads sink 4 mA from each input, and an rppd bleed supplies it (see the bleed note). The sizes are given in the following table.

| Element | Size | Reason |
|---|---|---|
| Bleed, a side | rppd 10 x 5 um, 137 ohm | 4 mA in 0.55 V |
| Collector load, a side | rppd 4 x 4 um, 277 ohm | 0.55 V at 2 mA, output level with the input |
| Pair, a side | 4 x npn13G2 Nx = 1 | 0.5 mA per Nx, C_bc 7 fF a side |
| Tail | npn13G2 Nx = 4, rppd 37.5 ohm | 4 mA at 1 mA per Nx |
| Rf, a side | rppd 2 x 7.8 um, 1.04 kohm | Z_T 484 ohm at code 8 |
| Gain ladder | 15 units of 43.7 kohm a side | see the gain ladder note |
| Capacitor across Rf | none | see section 4 |

aq_tia is aq_tia_core with fb_p and fb_n tied to the inputs. tia_loop breaks the loop at those two nets with Middlebrook's voltage and current injection and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). The combination was checked on a one-transconductor loop whose return ratio is known (1.818), and it gave that value. The quad side is a bench stand-in of 4 mA, 50 fF and 20 kohm at each input, and aq_buffer drives 100 ohm. vb_tail comes from a bench replica (1 mA in an Nx = 1 npn13G2 over 150 ohm).

## 2 Results

The figures of tia_loop at code 8 on the schematic are given below. Z_T and Z_in are per side at 1 GHz. The bandwidth is the -3 dB point of the buffer output against its 1 GHz value, with the 50 fF quad capacitance at each input. The margin was read from loop_dm.txt, and the common-mode loop never reaches unity gain (peak 0.009).

| Corner | Z_T | Z_T at buffer output | Z_in | DC loop gain | Core gain | Bandwidth | DM margin |
|---|---|---|---|---|---|---|---|
| typical | 484 ohm | 404 ohm | 54 ohm | 1.22 | 8.8 | 11.7 GHz | 143 deg |
| slow_cold | 548 ohm | 455 ohm | 57 ohm | 1.31 | 9.5 | 10.7 GHz | 138 deg |
| slow_hot | 511 ohm | 412 ohm | 63 ohm | 1.09 | 8.0 | 9.6 GHz | 156 deg |
| fast_cold | 456 ohm | 392 ohm | 45 ohm | 1.37 | 9.7 | 14.2 GHz | 134 deg |
| fast_hot | 418 ohm | 348 ohm | 52 ohm | 1.10 | 7.8 | 12.6 GHz | 154 deg |

The loop gain is highest at code 0, where the ladder lowers the feedback resistance. At fast_cold code 0 gives a DC loop gain of 1.52 and 124 degrees, and code 15 gives 1.22 and 142 degrees. The response rises by at most 0.73 dB above its 1 GHz value (fast_cold, code 0), because the ladder's conductance falls with frequency.

The DC levels and currents at typical are given below (tia_loop, typical, schematic).

| Quantity | Value |
|---|---|
| TIA input | 1.951 V (1.778 V slow_cold, 2.129 V fast_cold) |
| TIA output | 1.942 V |
| Buffer output | 1.089 V |
| Pair V_CE | 0.84 V (0.77 V fast_hot to 0.89 V slow_cold) |
| TIA tail V_CE | 0.95 V (0.72 V slow_cold) |
| Supply current of one channel | 22.1 mA, of which 8 mA is the quads' current through the bleeds |
| Buffer gain into 100 ohm | 0.83 |

## 3 Pair size and tail current

The pair was first built from Nx = 2 instances with a 10 fF capacitor across Rf (800 ohm). It gave 8.7 GHz at typical and 7.1 GHz at slow_hot (bandwidth taken against the 10 MHz value in these early runs). Without the capacitor the same pair gave 12.3 and 9.8 GHz, and with Nx = 1 instances 16.8 and 13.4 GHz at Z_T 409 ohm. The pair's C_bc sits across Rf, so it sets the bandwidth together with any capacitor there. A 6 mA tail with 183 ohm loads lowered the core gain from 8.2 to 7.6, because the heavily degenerated Nx = 1 devices (about 31 ohm each, from the table's gm at 0.5 mA) gain little from more current. The pair stays at Nx = 1 and 4 mA, and Rf was raised to 1.04 kohm for Z_T.

## 4 Open points

The core gain with Rf loading is 8.0 at slow_hot, short of the 10 that the plan budgets. With the rppd bleed the loop gain is near 1.2 whatever the core gain, so Z_T follows the rppd corner instead (418 to 548 ohm). More core gain needs more drop in the collector loads, which the buffer's V_CE and the pair's V_BC at full swing do not leave.

No capacitor is placed across Rf, although the plan has one. The margin is above 120 degrees at every corner and code without it, and a capacitor would cost bandwidth directly.

The bandwidth at slow_hot is 9.6 GHz against the 8 GHz row, with the worst-case 50 fF quad capacitance. The ladder takes about a quarter of it (15.7 GHz at typical with Rf alone at 1.0 kohm, 11.7 GHz with the ladder at code 8).

## 6 Later change of Rf

Rf was later cut from 1.04 kohm to 620 ohm and then to 530 ohm (rppd 2 x 3.85 um), because the quads' offset at the output scales with Z_T while the DAC range is fixed in mV (doc/notes/quad_offset.md). The ladder was rescaled with it. The figures of tia_loop at code 8 from the whole sign-off run on the schematic are given below.

| Corner | Z_T | Z_T at buffer output | Z_in | DC loop gain | Core gain | Bandwidth | Margin |
|---|---|---|---|---|---|---|---|
| typical | 291 ohm | 243 ohm | 40 ohm | 1.80 | 7.1 | 15.9 GHz | 112 deg |
| slow_cold | 327 ohm | 271 ohm | 42 ohm | 1.93 | 7.6 | 15.1 GHz | 109 deg |
| slow_hot | 308 ohm | 249 ohm | 47 ohm | 1.62 | 6.4 | 13.4 GHz | 119 deg |
| fast_cold | 274 ohm | 235 ohm | 34 ohm | 2.00 | 7.8 | 19.0 GHz | 106 deg |
| fast_hot | 254 ohm | 211 ohm | 39 ohm | 1.62 | 6.3 | 16.7 GHz | 118 deg |

The core gain with Rf loading stays under the plan's 10 at slow_hot. The loop gain is low by choice, since the rppd bleed divides the feedback, and Z_T then follows the rppd corner.

## 7 Bench on the macro's own blocks

tia_loop now runs on the blocks of the macro itself: aq_bias fed with 100 µA from vdd, aq_match with the RF and LO ports idle through their 50 ohm source resistors, aq_core, both offset DACs at code 0, both TIAs and both buffers into 100 ohm. The I channel uses aq_tia_core, and the ladder's input side (lad_ip, lad_in of aq_core) sits on the same broken nets as fb_p and fb_n, so the break opens both feedback paths. The loop is checked at gain codes 0, 8 and 15 in one run by altering the code sources. With the voltage and current injection at 0 V, the current injection is also the closed-loop test current at the TIA inputs, so Z_T and Z_in come from that analysis. Z_in now includes the quads' collectors, which the earlier stand-in subtracted.

The figures below are from the sign-off configuration on the schematic. Z_T and Z_in are per side at 1 GHz.

| Corner | Code | DC loop gain | DM margin | Z_T | Z_in | Z_T at buffer output |
|---|---|---|---|---|---|---|
| typical | 0 | 1.97 | 112.4 deg | 262 ohm | 39.0 ohm | 218 ohm |
| typical | 8 | 1.85 | 114.0 deg | 291 ohm | 40.5 ohm | 242 ohm |
| typical | 15 | 1.73 | 114.3 deg | 321 ohm | 42.3 ohm | 268 ohm |
| fast_cold | 0 | 2.19 | 107.6 deg | 244 ohm | 32.4 ohm | 210 ohm |
| fast_cold | 8 | 2.06 | 108.7 deg | 273 ohm | 34.0 ohm | 235 ohm |
| fast_cold | 15 | 1.92 | 108.3 deg | 304 ohm | 35.7 ohm | 261 ohm |

The common-mode loop never reaches unity gain (peak 0.011 to 0.017 at typical and fast_cold), so it counts as 180 degrees. The least margin over codes and loops is the differential loop at code 0 at every corner: 112.4 deg at typical, 109.4 deg at slow_cold, 118.0 deg at slow_hot, 107.6 deg at fast_cold and 118.1 deg at fast_hot. The loop gain now falls as the code rises, as it must when the ladder's conductance leaves the feedback.

The figures that moved against the bench with stand-ins are listed below.

| Figure | Stand-in bench | Bench on the blocks |
|---|---|---|
| tia_stability, least margin (fast_cold) | 106.5 deg | 107.6 deg, code 0 |
| DC loop gain at code 8 (typical) | 1.80 | 1.85 |
| Z_T at code 8 (typical) | 291 ohm | 291 ohm |
| Z_in at code 8 (typical) | 40 ohm | 40.5 ohm, with the quads |
| gain_trim_step (fast_cold) | 0.139 dB | 0.139 dB |
| dac_lsb (fast_hot) | 3.86 mV | 3.79 mV |

The quads' collectors add little to the TIA input beside the pair, the bleeds and the DAC, so the margin moved by about one degree. The DAC step fell by 2 % at fast_hot, and its cause was not isolated. The other corners of gain_trim_step are 0.129 dB (typical), 0.126 dB (slow_cold), 0.118 dB (slow_hot) and 0.130 dB (fast_hot), and of dac_lsb 3.25, 2.73, 3.51 and 3.04 mV (typical, slow_cold, slow_hot, fast_cold).

Each analysis of these benches recomputes the operating point, and at the slow and hot corners Newton did not converge from zero, so each one fell back to gmin stepping (about 2.5 s each, 40 to 56 s a run). The cause is the self-heating node of the kit's npn13G2, whose temperature rise of 4 to 11 K starts at 0 K. benches/block_nodesets.inc gives every block bench its node levels and a rise of 5 K on every self-heating node, and Newton then converges directly at every corner. One run of tia_loop, gain_step, dac and bias_loop now takes 3.5 to 16 s of CPU (user time of `signoff sim`), 119 s over the five corners for all four.

Rf was later cut from 530 to 478 ohm for the offset range (doc/notes/quad_offset.md, section 5), and the core is now simulated from its extraction. In the whole sign-off run on the extracted core the least margin is 102.4 deg (fast_cold, differential loop, code 0), and 102.5 deg on the third drawing of the core, and at typical the DC loop gain is 2.05, 1.94 and 1.84 and Z_T is 243, 267 and 293 ohm at codes 0, 8 and 15.
