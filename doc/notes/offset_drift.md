# Offset drift: the untrimmed offset moves with temperature after the codes are held

## 1 Failing case

The specification trims the offset at 27 C and nominal supply on each process and holds the codes. In the fresh-clone CI run on the draw of the present iref-good detector (commit b24e0eb), sample 4 kept 11.89 mV on Q after trim at fast_cold against offset_after_trim's 10 mV. Its code was found on the ff process at 27 C and 2.5 V, where the untrimmed Q offset is +9.74 mV. The untrimmed offset then moved to +19.96 mV at fast_cold and +0.08 mV at fast_hot.

Two benches now show the fault.

- **The trim bench prints offset_move.** This is the larger move of the untrimmed offset (codes 0, gain codes 8) from 27 C and 2.5 V with RF off, to the corner with the −30 dBm tone of the run before trim. The own row offset_move holds it at 8 mV or less at every corner and sample. 8 mV is offset_after_trim's 10 mV less half of a 4 mV LSB, which is what the trim at 27 C may leave.
- **`make offset-drift` runs bench offset_drift of studies/offset.toml over a population.** It takes the 40 seeds a process of offset-coverage on typical, slow_cold and fast_cold. It reads each sample as the trim bench reads its offsets (LO on, RF off, gain codes 8). It then finds the offset codes at 27 C and 2.5 V with the trim module's search and reads at −20 C and 85 C at the corner's supply (2.5, 2.375 and 2.625 V):
  - the untrimmed offset;
  - the offset with the codes held.

  The gain codes stay at 8. The offset codes are found there, and a gain code scales only what the offset trim leaves.

The population on the design before the repair gave the following (offset_drift, 40 samples, extracted layouts). It reads both channels, so 80 channels a process and 160 reads after trim.

| Process | Move to −20 C, rms | Largest move to −20 C | Move to 85 C, rms | Largest move to 85 C | Largest after trim | Reads past 10 mV |
|---|---|---|---|---|---|---|
| tt (2.5 V) | 3.30 mV | −9.84 mV | 3.65 mV | +10.81 mV | −11.66 mV | 2 of 160 |
| ff (2.625 V) | 3.65 mV | −10.78 mV | 3.96 mV | +11.96 mV | +13.16 mV | 2 of 160 |

The ss process was not run on that design. On both processes the worst channel is sample 40's (I on ff, I on tt), not one of the four samples of CI, so CI's four seeds a process showed the fault only through sample 4 on ff.

## 2 Which mismatch and which mechanism

All runs in this section used exploration decks outside the repository. They were built from the run folders of `signoff sim studies/offset.toml offset_coverage` on the nominal ff and ss netlists, with the extracted layouts. The offsets were read as the trim bench reads them. The supply was 2.5 V at 27 C and the corner's supply at −20 and 85 C.

**One instance: own channel and other channel.** One quad Q instance at +10 % area moved the Q offset by +1.43, +0.63 and −0.26 mV at −20, 27 and 85 C. It moved the I offset by 3.65, 3.20 and 2.76 mV. Every instance of a switch gives the same shift, because the four sit on the same nets. The own channel's part is the small one, and it changes sign near 70 C. The other channel's part falls by 24 % over the range. With 16 instances a quad at 10 % sigma, the changes of both parts give about 3.7 mV rms of move a channel to −20 C and 4.0 mV to 85 C. The population runs of section 1 agree with this.

**One switch, split by device parameter.** The kit draws one area factor for each npn13G2 instance, and the model scales every current and capacitance with it and divides every resistance by it. A copy of the kit's npn13G2 was made with each of those groups scaled on its own. It was put in place of the four instances of quad I's pp switch (the nominal offset subtracted). The same switch at +10 % area gives −2.67 mV on I and +11.94 mV on Q at 27 C. The parts below, each run on its own, add up to that within 0.6 mV.

| Part at +10 % | I (own), −20 / 27 / 85 C | Q (other), −20 / 27 / 85 C |
|---|---|---|
| whole area | −5.88 / −2.67 / +0.84 mV | +13.61 / +11.94 / +10.30 mV |
| saturation, base and knee currents | +13.18 / +14.00 / +15.00 mV | +0.17 / +0.19 / +0.22 mV |
| base-emitter junction capacitance cje | −31.00 / −27.44 / −23.70 mV | +7.27 / +6.19 / +5.08 mV |
| other capacitances (cjc, cjep, cjcp, cbeo, cbco) | −4.29 / −3.97 / −3.59 mV | +0.33 / +0.19 / +0.06 mV |
| base resistances | +7.66 / +7.54 / +7.26 mV | +3.92 / +3.74 / +3.55 mV |
| emitter resistance | +8.82 / +7.20 / +5.82 mV | +1.34 / +1.11 / +0.91 mV |
| collector resistances and thermal resistance | −0.77 / −0.53 / −0.43 mV | +0.16 / +0.16 / +0.15 mV |

The mechanism is therefore this:

- **cje dominates.** The switch's base-emitter depletion capacitance scales with the instance's area. At 240 GHz its charging current at each commutation is a large part of the tail current.
- **Against the V_BE terms.** On the own channel, the cje term (about −27 mV a switch at +10 %) nearly cancels the terms of the saturation current and the emitter and base resistances (about +29 mV). The cje term weakens with temperature, while the others hold or fall less, so the small sum moves.
- **Other channel.** The cje current leaves the emitter node at the LO frequency, in quadrature with the own LO. It reaches the other quad through the shared RF nodes, and the other quad mixes it to DC as it mixes the RF. So the other channel's part follows the conversion gain, which falls by about 2 dB from −20 to 85 C.

A shift of V_BE alone (dtemp of +1.5 K on the same switch) gave +5.70, +5.41 and +5.08 mV on I and 0.15 mV on Q. A mismatch of the static kind alone would therefore hold its trim.

**The quads and the rest.** With the quads alone at −20 C (dtemp −47 K on the 32 switches at 27 C), the switch's shift moved by −2.45 mV on I and +0.79 mV on Q. With everything but the quads at −20 C, it moved by −0.64 mV and +0.75 mV. These two add up to the whole move of −3.23 and +1.58 mV. The own-channel move is thus the switches' own. The other-channel move is half the switches and half the rest (the TIA's gain).

## 3 Levers

These are the changes of the same switch's shift from 27 C to −20 C and to 85 C, given as the length of the vector of the changes on I and Q (nominal ff, exploration decks, extracted layouts), with the gain at 27 C.

| Change | To −20 C | To 85 C | Gain at 27 C | Gain at 85 C |
|---|---|---|---|---|
| none | 3.62 mV | 3.87 mV | 9.94 dB | 8.80 dB |
| quad tails 2.0 / 3.0 mA | 3.54 / 3.66 mV | 3.71 / 4.00 mV | 9.43 / 10.31 dB | 8.26 / 9.18 dB |
| vb_lo 50 mV lower / higher | 3.62 / 3.63 mV | 3.87 / 3.89 mV | 9.94 dB | 8.80 dB |
| RF series capacitors 3.5 / 5 um | 3.63 / 3.77 mV | 3.88 / 4.03 mV | 9.02 / 9.86 dB | 7.84 / 8.73 dB |
| LO series capacitors 5 um | 3.64 mV | 3.89 mV | 9.94 dB | 8.80 dB |
| RF shunt inductor 22 pH | 3.18 mV | 3.43 mV | 9.75 dB | 8.60 dB |
| LO at 0 / +6 dBm | 2.17 / 4.71 mV | 3.74 / 4.98 mV | | |
| quad tail current falling by 0.2 / 0.4 / 0.6 % per K (ideal source) | 3.10 / 2.79 / 2.86 mV | 3.14 / 2.97 / 3.40 mV | 9.94 dB | 8.40 / 7.91 / 7.30 dB |
| quad tail emitter resistors in rsil | 2.86 mV | 3.08 mV | 10.07 dB | 8.54 dB |
| the same on ss (before: 2.89 and 3.07 mV) | 1.57 mV | 1.80 mV | 8.28 dB | 6.60 dB |

Only a tail current that falls with temperature acts on the own-channel move. A current that falls by 0.6 % per K cancels it on ff, and the rsil emitter resistors cancel it on ss. Such a current raises the other channel's move, because the conversion gain then falls faster with temperature. The DAC's step cannot follow that gain over temperature: dac_lsb allows 4 mV, and fast_cold is at 3.90 mV already.

## 4 Attempt 1: quad tails over rsil

The four quad tail emitter resistors of aq_bias went from 65 ohm of rppd (+170 ppm/K) to 65 ohm of rsil (+3100 ppm/K). The reference branch keeps rppd, so the tails fall by about 0.23 % per K about their 2.5 mA at 27 C (2.92, 2.58 and 2.30 mA at −20, 27 and 85 C on ff, 2.62, 2.36 and 2.09 mA on ss, nominal, operating point). aq_bias is a schematic cell, so no drawn cell, layout or view changed.

The single-corner runs of the macro on this change gave the following (signoff sim, extracted layouts).

| Bench | Corner | Result |
|---|---|---|
| conv | typical | 9.27 dB, 103.8 mW, rf_return −12.55 dB |
| conv | slow_hot | 6.59 dB (7.08 dB before), rf_return −10.56 dB |
| conv | fast_cold | 11.28 dB |
| p1db | slow_hot | −5.89 dBm, emitter_headroom 1.14 (1.36 before) |

The population on this design gave the following (offset_drift, 40 samples a process, the same seeds, extracted layouts; 71 to 86 CPU-minutes a process on 8 cores).

| Process | Move to −20 C, rms | Largest move to −20 C | Move to 85 C, rms | Largest move to 85 C | Largest after trim | Reads past 10 mV |
|---|---|---|---|---|---|---|
| tt (2.5 V) | 2.27 mV | +7.21 mV | 2.50 mV | −7.15 mV | +8.84 mV | 0 of 160 |
| ss (2.375 V) | 1.88 mV | +6.33 mV | 2.08 mV | −7.08 mV | +6.90 mV | 0 of 160 |
| ff (2.625 V) | 2.90 mV | +7.47 mV | 3.13 mV | −7.83 mV | −8.35 mV | 0 of 160 |

- **Every read met.** All 480 reads after trim (two channels, two ends, 40 samples, three processes) lie within 10 mV.
- **Same draw.** The swap from rppd to rsil draws the same number of random parameters, so the samples are the same chips as before; sample 4's first switch has area 1.14724 on both designs.
- **The trim at 27 C holds.** No code saturated, and the residual at 27 C is at most 2.12 mV. `make offset-coverage`'s bench, run again on this design, gives a sigma of 14.77, 16.61 and 15.12 mV on tt, ss and ff (14.83, 17.28 and 15.03 mV before) against a reach of at least 54.12, 53.06 and 55.36 mV. That is 3.66, 3.19 and 3.66 sigma, with every channel inside the reach (doc/notes/offset_coverage.md, section 6).
- **CI's samples are well inside.** Samples 1 to 4 of each process, the seeds of CI, move by at most 6.84 mV (ff, sample 4, Q at 85 C) and keep at most 6.96 mV after trim.

The fresh-clone CI run on this design (commit 79d6032, README.md, section 6) met every row that gates. The trim rows and the rows that moved are given below, with the run before it.

| Row | Before (b24e0eb) | Now (79d6032) |
|---|---|---|
| offset_after_trim | 11.89 mV (fast_cold, sample 4) | 6.65 mV (fast_cold, sample 4) |
| offset_move | not yet a row | 6.50 mV (fast_cold, sample 4) |
| gain | 7.08 dB (slow_hot) | 6.59 dB (slow_hot) |
| p1db | −9.72 dBm (fast_cold) | −10.29 dBm (fast_cold) |
| emitter_headroom | 1.36 (slow_hot) | 1.14 (slow_hot) |
| rf_return | −10.76 dB (slow_hot) | −10.56 dB (slow_hot) |
| imbalance_after_trim | 0.093 dB | 0.115 dB |

The changes have these causes:

- **P1dB at fast_cold.** The tails carry more current at −20 C, which raises the conversion gain (11.28 dB), so the output compresses at a lower input.
- **Gain and headroom at slow_hot.** Both fall with the tails at 85 C.

conv at the crossings at 85 C gave 4.65 dB at slow_rc_bcs (4.92 dB on the design before), 5.71 dB at slow_rc_typical and 8.41 dB at fast_hot_low. study_lo_power at the five corners keeps at least 4.54 dB (slow_hot, −3 dBm) from −3 to +6 dBm.

This is the first recorded attempt on the drift, and it meets the population. The move on ff still has the largest spread, because the tails fall by less than the 0.6 % per K that cancels the own part there (section 3). A larger fall would take more from the gain and the emitter headroom at slow_hot.

## 5 Operating points at 85 C

Seven samples of the populations found no operating point at 85 C in their first runs. In each, the transient's operating point ended in NaN after gmin and source stepping.

| Process | Samples | Emitter resistors | Fixed by |
|---|---|---|---|
| ff, 2.625 V | 25 and 30 | rsil | hints of the tail emitter nodes (0.16 V) |
| ss, 2.375 V | 7, 21, 27, 32 and 33 | rsil; sample 7 fails on rppd too | hints of aq_power's powered state as well |

The ss case is therefore older than the change. The population on the design before had not reached those seeds. benches/macro_nodesets.inc now carries both hints, which every signal deck and the trim bench include. The seven samples were run again with them, and their figures are in the table of section 4. The other samples ran with the hints of their time, which change only where the solver starts.
