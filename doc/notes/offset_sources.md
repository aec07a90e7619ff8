# Sources of the untrimmed offset

The offset DAC reaches 1.81 sigma of the untrimmed output offset on the tt process and 1.32 sigma on ss, against the 3 sigma that the design needs (section 2). This note takes that offset apart by device group on the extracted core. It also gives the offset that one device adds, and how the offset moves with temperature, so that the levers can be chosen from measured shares.

## 1 Method

Bench `offset_sources` of studies/offset.toml reads the untrimmed output offset of both channels exactly as offset_coverage does, through the trim bench's own sample (27 C, 2.5 V, LO on at +3 dBm, RF off, offset codes 0, gain codes 8, 0.09 ns from the operating point and then six LO periods). It then reads the offset again with the area mismatch of one group of npn13G2 removed. The kit draws the area of every npn13G2 instance as agauss(1, 0.1), so a device's mismatch is removed by an `alter` of its instance area to 1. The groups are listed in the following table.

| Group | Devices | Found by |
|---|---|---|
| quad I switches | 16 | nets of each switch role in the extracted aq_core |
| quad Q switches | 16 | nets of each switch role in the extracted aq_core |
| TIA input pairs | 16 | nets t, c and tail of each side in the extracted aq_core |
| TIA tails | 2 | xqt of aq_tia_core, in xtia_i and xtia_q |
| buffer npn13G2 | 12 | every npn13G2 of aq_buffer, in xbuf_i and xbuf_q |
| aq_bias npn13G2 | 17 | every npn13G2 of aq_bias, the quad tails and the PTAT core included |
| every npn13G2 | 79 | all of the above |

The bench fails if any switch or pair device is missing, if a core npn13G2 belongs to neither, or if any probe is not in the simulated circuit. What the last group leaves is the mismatch of the MOS devices and the rppd, the DACs included. The MOS and rppd mismatch was not taken apart further.

Three facts of ngspice shape the bench. An `alter` does not outlive the `reset` that each offset read starts with, since the reset rebuilds every instance from its own draw (an area altered from 1.0216 to 1 read 1.0216 again after `setseed` and `reset`). The alters are therefore made again after every reset. A `save` is also lost at the reset and is issued again after it. The kit's nominal npn13G2 passes no area at all, so its area reads 0 before the first analysis and the model takes 1. After every reset the bench reads the first and last device of each group and checks that each still holds its draw. After the alters it checks that every altered device reads its new value and every other witness its draw. Each step's areas are written to areas_by_step.txt in the run folder, and the areas of all 79 devices to areas.txt.

The same sample is then read at −20 C and 85 C with the codes held at 0, both whole and with the quad I, quad Q and TIA pair mismatch removed in turn. A sample costs sixteen offset reads, about 95 s of ngspice. A run of --samples N is held to a few seeds by the environment variable OFFSET_SOURCES_SEEDS. signoff counts the other samples as failed runs, because they read no netlist.

Without --samples the bench runs the nominal circuit. It reads the change of both offsets when the area of one instance is set to 1.1, which is +1 sigma. The instance is the first pp switch of quad I (X108 of the extraction) at LO powers of 0, +3 and +6 dBm, and at +3 dBm also the first pp switch of quad Q and the first p-side device of the I pair. The peak base swing of b_ip and b_in is read over the same six LO periods. The same reads at +3 dBm are repeated on a copy of the netlist in the run folder whose quad tail emitter resistors (xrtip to xrtqn) are 1.61 times longer, 1.90 um in place of 1.18 um on the design of sections 2 to 6, which gave a 3 mA tail there. The tail current is read back from xqtip at the end of each run.

The runs behind this note are listed in the following table. Every run simulates the capacitance extraction of the drawn aq_core.

| Run | Bench | Corner | Samples |
|---|---|---|---|
| Baseline, tt | offset_coverage | typical | seeds 1 to 40 |
| Baseline, ss | offset_coverage | slow_cold | seeds 1 to 40 |
| Groups, tt | offset_sources | typical | seeds 38, 10, 39 and 4 |
| Groups, ss | offset_sources | slow_cold | seeds 38, 10, 22 and 39 |
| Sensitivity, tt | offset_sources | typical | none (nominal) |
| Sensitivity, ss | offset_sources | slow_cold | none (nominal) |

Both bench runs fix 27 C and 2.5 V themselves, so the corner sets only the process. The four seeds of each process are those with the largest offset on either channel in the baseline run. A seed draws the same npn13G2 areas on both processes (sample 38 gives 1.02160 on X108 at typical and at slow_cold), which is why three seeds are shared.

## 2 Baseline

The baseline of the current design is given in the following table (offset_coverage, typical and slow_cold, 40 samples each, 80 channels, extracted aq_core). The reach is the smaller one-sided reach from code 0 over the 8 channels of the first four samples.

| Process | Sigma | Mean | Largest | Reach | Reach over sigma |
|---|---|---|---|---|---|
| tt | 23.67 mV | +4.59 mV | −62.39 mV | 42.83 mV | 1.81 |
| ss | 31.11 mV | +4.76 mV | −75.00 mV | 41.14 mV | 1.32 |

These agree with the last run recorded in doc/notes/offset_coverage.md, section 5.

## 3 Offset by group

The offsets of the tt samples with each group's mismatch removed are given in the following table, in mV (offset_sources, typical, seeds 38, 10, 39 and 4, extracted aq_core). Each column after the first gives the offset with that group at area 1.

| Channel | Offset | Quad I | Quad Q | TIA pairs | TIA tails | Buffers | aq_bias | Every npn13G2 |
|---|---|---|---|---|---|---|---|---|
| 38 I | −62.39 | −33.25 | −38.51 | −48.17 | −61.55 | −62.72 | −60.46 | +4.82 |
| 38 Q | +42.88 | +56.23 | −10.35 | +40.82 | +42.72 | +45.89 | +42.41 | +4.18 |
| 10 I | −5.35 | −6.31 | +8.25 | −10.63 | −5.23 | −1.87 | −4.81 | +5.61 |
| 10 Q | +53.21 | +52.83 | +20.89 | +42.11 | +53.41 | +49.73 | +51.96 | +5.73 |
| 39 I | +27.17 | −11.62 | +37.89 | +25.92 | +27.07 | +29.40 | +20.97 | +0.53 |
| 39 Q | +48.73 | +33.74 | +23.02 | +38.02 | +48.45 | +47.17 | +46.35 | −3.59 |
| 4 I | +48.36 | +35.62 | +36.28 | +32.93 | +48.46 | +44.61 | +50.02 | +4.79 |
| 4 Q | −22.59 | −27.68 | +2.73 | −22.68 | −22.56 | −19.13 | −26.08 | +0.78 |

The same reads on the ss process are given in the following table, in mV (offset_sources, slow_cold, seeds 38, 10, 22 and 39, extracted aq_core).

| Channel | Offset | Quad I | Quad Q | TIA pairs | TIA tails | Buffers | aq_bias | Every npn13G2 |
|---|---|---|---|---|---|---|---|---|
| 38 I | −75.00 | −32.39 | −52.72 | −59.69 | −73.97 | −75.45 | −72.92 | +4.84 |
| 38 Q | +67.11 | +79.59 | −9.70 | +64.78 | +66.86 | +70.28 | +65.60 | +4.15 |
| 10 I | −3.31 | −4.93 | +9.18 | −8.97 | −3.15 | +0.46 | −3.20 | +5.70 |
| 10 Q | +67.17 | +66.81 | +22.01 | +55.33 | +67.43 | +63.34 | +65.80 | +5.75 |
| 22 I | +3.37 | +27.51 | −13.11 | −6.92 | +3.27 | +8.36 | +5.01 | +5.94 |
| 22 Q | −62.91 | −56.87 | −9.16 | −54.72 | −64.00 | −64.27 | −67.99 | +3.25 |
| 39 I | +43.09 | −11.35 | +52.96 | +41.61 | +42.93 | +45.48 | +35.03 | +0.26 |
| 39 Q | +59.13 | +45.28 | +22.35 | +47.53 | +58.77 | +57.39 | +56.39 | −4.11 |

The share of a group is the offset that its removal takes away over the offset. The rms share over the eight channels of a process, √(Σ removed² / Σ offset²), is given in the following table. The own quad is quad I for the I channel and quad Q for the Q channel, and the other quad is the opposite one.

| Group | rms share, tt | rms share, ss |
|---|---|---|
| Own quad | 73 % | 86 % |
| Other quad | 32 % | 24 % |
| TIA input pairs | 22 % | 17 % |
| Buffer npn13G2 | 7 % | 6 % |
| aq_bias npn13G2 | 7 % | 7 % |
| TIA tails | 1 % | 1 % |
| Every npn13G2 | 99 % | 101 % |

With every npn13G2 at area 1, between −4.1 and +5.9 mV remain, against a nominal offset of +1.85 mV (tt) and +1.69 mV (ss) at +3 dBm (section 4). The MOS and rppd mismatch, the DACs included, therefore adds no more than about 6 mV to any channel read. The parts of the single groups add up to the part of all npn13G2 within −3.0 to +9.0 mV, so the groups act nearly independently.

The other quad is the finding that the schematic study of doc/notes/quad_offset.md, section 2, did not show. On channel 38 I at ss, quad Q's mismatch makes −22.3 mV of the −75.0 mV, next to −42.6 mV from quad I. The I and Q quads share rfp and rfn through the 19 fF series capacitors of aq_match, so the LO current that a mismatched quad leaves at its emitter nodes can reach the other quad's emitters and be mixed to DC there. This path is the likely one. It was not traced.

## 4 Offset per instance

The offsets of the nominal circuit and their change for one instance at +10 % area are given in the following table (offset_sources, typical and slow_cold, nominal, extracted aq_core). The own shift is the change of the I offset and the cross shift the change of the Q offset, both for the quad I instance.

| Process | LO | Tail | Base swing, b_ip / b_in | Nominal I offset | Own shift | Cross shift |
|---|---|---|---|---|---|---|
| tt | 0 dBm | 4.02 mA | 0.140 / 0.144 V | +1.66 mV | +6.42 mV | +1.49 mV |
| tt | +3 dBm | 4.06 mA | 0.214 / 0.219 V | +1.85 mV | +4.61 mV | +1.96 mV |
| tt | +6 dBm | 4.10 mA | 0.322 / 0.330 V | +2.12 mV | +2.48 mV | +2.51 mV |
| tt | +3 dBm | 3.01 mA | 0.226 / 0.231 V | +1.90 mV | +2.67 mV | +1.68 mV |
| ss | 0 dBm | 3.98 mA | 0.128 / 0.131 V | +1.55 mV | +8.41 mV | +1.28 mV |
| ss | +3 dBm | 4.01 mA | 0.192 / 0.196 V | +1.69 mV | +6.60 mV | +1.84 mV |
| ss | +6 dBm | 4.04 mA | 0.288 / 0.294 V | +1.90 mV | +4.58 mV | +2.44 mV |
| ss | +3 dBm | 2.97 mA | 0.202 / 0.206 V | +1.74 mV | +4.15 mV | +1.59 mV |

At +3 dBm and 4 mA the quad Q instance moved the Q offset by +4.53 mV (tt) and +6.54 mV (ss), and the I offset by −1.99 and −1.86 mV. The cross path is therefore of the same size both ways. The I pair instance moved the I offset by −2.43 mV (tt) and −2.60 mV (ss) and the Q offset by less than 0.01 mV.

The own shift falls as the base swing grows, while the cross shift grows with it. At +6 dBm on tt the two are equal. The 3 mA tail cuts the own shift by 42 % (tt) and 37 % (ss) for 26 % less current, and the cross shift by 13 to 14 %. Its base swing is also slightly larger. The gain at 3 mA was not simulated.

With all sixteen instances of each quad alike, the two quads give one channel a sigma of √(16 (own² + cross²)), which is 20.1 mV on tt and 27.4 mV on ss at +3 dBm and 4 mA. This leaves 12.5 and 14.7 mV of the measured sigma for the pairs (about 7 mV from eight instances at 2.4 to 2.6 mV) and the rest. The group shares of section 3 point to a smaller rest, so one instance reads a little low for the whole quad and the projections of section 6 are conservative.

## 5 Temperature

The DAC unit is PTAT, so its step grows as T, by a ratio of 0.843 at −20 C and 1.193 at 85 C from 27 C. The parts of each group's offset at −20 and 85 C over their part at 27 C are given in the following table, for every part larger than 5 mV (offset_sources, typical and slow_cold, same seeds, codes at 0, extracted aq_core).

| Part | Parts read, tt / ss | Ratio at −20 C, tt | Ratio at 85 C, tt | Ratio at −20 C, ss | Ratio at 85 C, ss |
|---|---|---|---|---|---|
| Own quad | 7 / 7 | 0.873 to 0.938 | 1.071 to 1.145 | 0.927 to 0.953 | 1.053 to 1.083 |
| Other quad | 7 / 7 | 1.112 to 1.129 | 0.848 to 0.861 | 1.135 to 1.147 | 0.823 to 0.831 |
| TIA input pairs | 5 / 6 | 0.939 to 0.942 | 1.068 to 1.074 | 0.949 to 0.951 | 1.059 to 1.063 |

The own quad and the pairs rise with temperature, more slowly than V_T. The other quad falls with it. A channel whose own and other parts add is therefore nearly flat. Channel 38 I reads −74.43, −75.00 and −75.39 mV at −20, 27 and 85 C on ss, while channel 38 Q, where the two parts oppose, reads +60.69, +67.11 and +74.62 mV. A code found exactly at 27 C on channel 38 I would leave −11.2 mV at −20 C and +14.1 mV at 85 C with a step that grows as T. The step at the output grew by 11.6 % from 27 to 85 C in the dac bench of the first DAC cut (doc/notes/dac_first_cut.md, section 3), since the TIA's gain falls with temperature. With that growth the same channel would keep about 8 mV at 85 C. These residuals are arithmetic on the reads above, not trim runs.

## 6 Levers

The measured shares point to the levers in the following table. Each projection keeps the part of the measured sigma outside the quads (12.5 mV on tt, 14.7 mV on ss, section 4) and scales the quads' part by the per-instance shifts of section 4. The reach is that of section 2, and a sixth DAC bit is counted as twice that reach at the same step. These are estimates from the runs above. None of these changes was simulated on the sample set.

| Change | Sigma, tt | Reach over sigma, tt | Sigma, ss | Reach over sigma, ss | Reach over sigma, ss, with a sixth bit |
|---|---|---|---|---|---|
| None (measured) | 23.7 mV | 1.81 | 31.1 mV | 1.32 | 2.64 |
| LO at +6 dBm | 18.9 mV | 2.27 | 25.4 mV | 1.62 | 3.24 |
| Tails at 3 mA | 17.8 mV | 2.41 | 23.0 mV | 1.79 | 3.57 |
| Eight instances a switch | 18.9 mV | 2.26 | 24.3 mV | 1.69 | 3.38 |
| Eight instances and 3 mA | 15.4 mV | 2.78 | 19.3 mV | 2.13 | 4.26 |
| No quad mismatch at all | 12.5 mV | 3.41 | 14.7 mV | 2.81 | 5.62 |

No single lever reaches 3 sigma on either process. On ss, even a quad free of mismatch would leave 2.81 under this estimate, so the range of the DAC must grow as well, or the pairs and the rest must shrink.

The conclusions drawn from the shares are these.

1. The quads carry most of the offset, and per instance the other channel's quad adds 28 % (ss) to 43 % (tt) of the own quad's shift at +3 dBm. The cross part grows with LO power and falls with temperature. A lever on the quads that leaves the cross path alone therefore gains less than the own shift suggests, and the cross part also spoils the PTAT tracking of the held code. The coupling of the two quads through the shared RF nodes should be studied first.
2. The tail current is the strongest single lever measured. 3 mA cuts the per-instance shift by about 40 % and raises the base swing a little, but its cost in conversion gain was not simulated.
3. More LO swing helps less than doc/notes/quad_offset.md led one to expect, because the cross shift grows with it. +6 dBm is also above the +3 dBm port figure.
4. Eight instances a switch halve the quads' variance, at the cost in capacitance and gain listed in doc/notes/offset_coverage.md, section 5.
5. The TIA pairs are the second source, at 17 to 22 % rms share and 2.4 to 2.6 mV per instance. Eight instances a side would halve their variance, but each adds its C_BC across Rf, where it sets the bandwidth.
6. The reach spreads between samples. Code +15 moved the output by 42.8 to 53.1 mV (tt) and 41.1 to 51.2 mV (ss) over the first four samples, while the two channels of one sample differed by less than 2 mV. The spread therefore comes from the shared unit reference in aq_bias, not from the units of each DAC. Holding the reach at its mean of the eight channels (48.3 mV tt, 46.4 mV ss) would raise every reach over sigma above by about 13 %. Which device of the reference sets it was not measured.
7. The buffers, aq_bias's npn13G2, the TIA tails and the MOS and rppd mismatch each hold 7 % rms share or less and are not worth a lever on their own.

The cost of the sixth bit and the margin against offset_after_trim over temperature must be weighed together. A larger reach trims larger offsets at 27 C, and section 5 shows that channel 38 I on ss, whose own and cross parts add, would keep 8 to 14 mV at 85 C, against the 10 mV limit.

## 7 CPU time

The runs of this note took about 34 CPU-minutes. The two baseline runs took 9.7, the two sample runs of offset_sources 12.4 and its two nominal runs 1.9. Earlier versions of the bench took another 10. These were two sample runs without the group reads at −20 and 85 C, whose figures at 27 C equal those of section 3, and the nominal runs before the tail resistor was set for 3.0 mA. A last nominal run and one sample (seed 2, typical) of the bench as it stands took 2.6 more and gave the same figures.

## 8 Coupling through the RF nodes

The other quad's part of section 3 was traced on a copy of the design in which quad Q's two series capacitors feed their own port nodes, each pair with its own 27 pH shunt and 50 ohm to ground, so that the two quads share no RF node. One quad I instance at +10 % area then moves the Q offset by +0.002 mV where the shared network gives +1.84 mV, while the own shift moves from +2.24 to +3.22 mV (offset_sources, typical, nominal, +3 dBm, 2.7 mA tails, LO networks of the first cut, extracted aq_core, the copy's aq_match changed and nothing else). The cross path therefore runs wholly through rfp and rfn. A mismatched switch leaves LO current at its emitter node, whose feedthrough through the switches' junction capacitances grows with the base swing, and the RF network carries it to the other quad's emitters, where it lies near the phase of that quad's LO and is mixed to DC. The RF network must pass 241 GHz to both quads, 0.4 % from the LO, so no filter can stop this path. A link between e_ip and e_qp, as tried in doc/notes/emitter_node.md, section 10, gives the same current a shorter way at 240 GHz and raised the offset.

## 9 On the built design

The levers were applied in the steps recorded in doc/notes/offset_coverage.md, section 6. The per-instance shifts as they moved are given in the following table (offset_sources, typical and slow_cold, nominal, +3 dBm, extracted aq_core). Each row names its design.

| Design | Tail | Own shift, tt / ss | Cross shift, tt / ss | Root sum of squares, tt / ss | I pair instance, tt / ss |
|---|---|---|---|---|---|
| section 4, first cut of the front end | 4.06 / 4.01 mA | 4.61 / 6.60 mV | 1.96 / 1.84 mV | 5.01 / 6.85 mV | −2.43 / −2.60 mV |
| 3 mA tails, bleeds for 0.55 V | 3.04 / 3.00 mA | 2.83 / 4.47 mV | 1.90 / 1.82 mV | 3.41 / 4.83 mV | −2.10 / −2.25 mV |
| 2.7 mA tails | 2.66 / 2.63 mA | 2.24 / 3.75 mV | 1.84 / 1.78 mV | 2.90 / 4.15 mV | −1.92 / −2.06 mV |
| 2.7 mA, LO networks retuned | 2.66 / 2.63 mA | 1.43 / 3.14 mV | 2.05 / 1.94 mV | 2.50 / 3.69 mV | −1.98 / −2.12 mV |
| as built: 2.5 mA, 4.2 um RF capacitors, Rf 514 ohm | 2.52 / 2.50 mA | 1.09 / 2.78 mV | 2.76 / 2.31 mV | 2.97 / 3.62 mV | −1.99 / −2.13 mV |

The tail current cut the own shift by half, and the cross shift held near 2 mV through every step, so on the built design the other quad gives tt more of the offset than its own quad does. The RF capacitors of the built design raised the cross shift on tt with the gain (doc/notes/emitter_node.md, section 10.2). A tail below 2.5 mA was run at 2.4 mA on the design of attempt 1 of doc/notes/offset_coverage.md, section 6: the root sum of squares fell by 4 % (tt) and 6 % (ss), the gain at typical fell by 0.11 dB, and emitter_ratio at slow_hot fell to 1.085 against the limit of 1 (p1db, slow_hot, extracted aq_core), so 2.5 mA was kept.
