# Quad offset against the DAC range

## 1 Failure

The first trim run (bench `trim`, typical, 2 samples, schematic, switches of two npn13G2 Nx = 2, Rf of 1.04 kohm) left 28 mV and 31 mV of output offset after trim, against the 10 mV limit. In each sample one channel had an untrimmed offset near −75 mV, beyond the DAC's ±51 mV, so its code saturated at +15.

## 2 Cause

The offset of sample 1 was taken apart by setting the area of one group of npn13G2 back to 1 at a time and rereading the output offset with the LO on and the RF off (0.3 ns transient, typical, the sample's own draw otherwise). The quads carry almost all of it.

| Area mismatch removed from | I offset | Q offset |
|---|---|---|
| none (the sample) | −75.3 mV | +28.7 mV |
| aq_bias, 17 devices | −75.3 mV | +28.2 mV |
| aq_quads, 16 devices | −11.5 mV | −5.3 mV |
| I TIA pair, 8 devices | −72.5 mV | +28.7 mV |
| I buffer, 6 devices | −72.1 mV | +28.7 mV |

On the nominal circuit, +10 % of area on one switch instance of quad I moved the I offset by +16.5 mV and the Q offset by +8.7 mV. This is about twice what the shift of the LO crossing alone predicts (2·I·ΔV_BE/(π·V_pk)), because the instance's emitter resistance and junction capacitances scale with its area too and the switch is asymmetric at 240 GHz. The kit draws every instance's area with a 10 % sigma whatever its Nx, so with eight instances a quad the offset sigma was about √8 × 16.5 ≈ 47 mV.

## 3 Fix

Two changes, each checked on the nominal circuit at typical:

| Change | Effect |
|---|---|
| Each switch from four npn13G2 Nx = 1 instead of two Nx = 2 | one instance at +10 % moves the I offset by 8.4 mV, so the sigma falls to about √16 × 8.4 ≈ 34 mV; conversion gain unchanged (conv, typical, 13.35 dB) |
| Rf from 1.04 kohm to 620 ohm, ladder and DAC unit rescaled | Z_T from 483 to 326 ohm (tia_loop, typical), so the offset in mV falls by the same 0.67 while the DAC step stays at 3.3 mV (dac, typical); the gain falls to 9.9 dB (conv, typical) |

The second change works because the quads' offset is a current, whose size at the output scales with Z_T, while the DAC range is fixed in mV by its 4 mV step. The sigma expected at the output is therefore about 23 mV against a DAC range of ±53 mV at typical.

## 4 Second failure and fix

The whole sign-off run after the first fix met offset_after_trim at every corner but one: sample 4 at slow_cold kept 11.2 mV (trim, slow_cold, sample 4, schematic). Its I channel had an untrimmed offset of +62.8 mV at 27 C on the ss process, where the DAC step is 3.0 mV, so its code saturated at −16 and about 9 mV stayed uncorrected. The offset at ss is larger than at typical (+47.4 mV for the same sample) because Z_T is higher there.

The quads' offset also falls with the LO swing at the bases. On the nominal circuit, one switch instance at +10 % area moved the I offset by 7.3, 5.8 and 4.1 mV with the LO at +1, +3 and +5 dBm. The LO shunt inductors were therefore cut from 30 to 16 pH, which raises the base swing from 0.171 to 0.216 V at +3 dBm (study_emitter_node, typical), and Rf was cut again from 620 to 530 ohm (Z_T 291 ohm, tia_loop, typical). The both-off share of the LO period rises to 4.7 % at typical and 18.9 % at fast_cold (study_emitter_node, schematic), under the 20 % at which the plan adds a return at the emitter nodes. The conversion gain is 9.2 dB at typical and 6.9 dB at slow_hot (conv, schematic).

With these changes sample 4 has +50.0 mV at 27 C on the ss process, its code is −15, and the offset after trim is 3.3 mV at slow_cold and 5.0 mV at slow_hot (trim, schematic). The remaining corners are in the results table of README.md.

## 5 Third failure and fix

With the core drawn and every bench on its extraction, the LO shunt inductors had to come down to 10 pH for the base swing (doc/notes/emitter_node.md, section 8), and each mismatch sample draws anew because extraction numbers the switches. The trim then missed at slow_cold, sample 4: 10.94 mV after trim (trim, slow_cold, 4 samples, extracted aq_core). Its I channel has +57.2 mV of untrimmed offset at 27 C on the ss process, past the −51.8 mV that code −16 reaches, so the code saturated and 5.4 mV stayed at 27 C. At −20 C the PTAT unit is 16 % smaller while this offset is not, and the residual grew to 10.9 mV.

Rf was cut from 530 to 478 ohm (Z_T from 291 to 267 ohm at code 8, tia_loop, typical, extracted core), and the PTAT resistor from l = 16.25 to 14.96 um, which raises the DAC unit by the same 8.5 % and holds its step at the output (dac: 3.24 mV at typical, 3.78 mV at fast_hot). The quads' offset at the output falls by the ratio of Z_T while the reach in mV stays. The gain falls by 0.7 dB (conv, typical, extracted core: 8.94 to 8.22 dB).

With this change the four samples at slow_cold keep 2.3 to 7.4 mV after trim, the worst being sample 4 (trim, slow_cold, extracted core). This is the third recorded attempt on offset_after_trim. The coverage over mismatch is still short of 3 sigma (doc/notes/offset_coverage.md), so a seed other than the four of CI can still saturate.

## 6 Margin

The range of the DAC was about ±51 mV at typical and ±46 mV on the ss process at 27 C on the schematic, while the largest untrimmed offset of the twenty samples of the first whole run was about 50 mV, a margin of about one code. The longer mismatch run is the make target offset-coverage, whose figures are in doc/notes/offset_coverage.md.

## 7 Trim on a second draw

The offset trim of the built design (doc/notes/offset_coverage.md, section 6) was run on eight samples of a second draw, which neither CI nor the coverage runs use, at the three corners where the earlier design failed on such a draw (trim, typical, slow_cold and slow_hot, `--samples 8 --seed 2`, extracted aq_core, 9.4 minutes on 6 cores, 54 CPU-minutes). The codes are found at 27 C and 2.5 V on each process and held at the corner, as in CI.

| Sample | Untrimmed I / Q at 27 C, ss | Offset codes, ss | After trim, slow_cold | After trim, slow_hot | Untrimmed I / Q at 27 C, tt | After trim, typical |
|---|---|---|---|---|---|---|
| 1 | −4.85 / −29.16 mV | +1 / +8 | 3.98 mV | 4.81 mV | +1.64 / −20.91 mV | 1.87 mV |
| 2 | +27.54 / +15.15 mV | −8 / −4 | 2.64 mV | 1.62 mV | +23.14 / +17.11 mV | 1.47 mV |
| 3 | −8.56 / +11.84 mV | +2 / −3 | 1.84 mV | 4.35 mV | −8.86 / +5.70 mV | 1.82 mV |
| 4 | +17.87 / +15.18 mV | −5 / −4 | 3.68 mV | 2.14 mV | +11.99 / +13.46 mV | 1.86 mV |
| 5 | +13.59 / +10.32 mV | −4 / −3 | 1.38 mV | 2.81 mV | +11.61 / +16.28 mV | 0.86 mV |
| 6 | +12.86 / −17.13 mV | −4 / +5 | 7.17 mV | 5.31 mV | +10.34 / −4.40 mV | 0.54 mV |
| 7 | +37.35 / +20.80 mV | −10 / −6 | 5.82 mV | 6.54 mV | +23.64 / +29.23 mV | 1.64 mV |
| 8 | +17.99 / +9.81 mV | −5 / −2 | 3.36 mV | 1.35 mV | +12.32 / +11.83 mV | 0.43 mV |

No code saturated, and every run keeps its offset under the 10 mV of offset_after_trim, against 5 of 24 runs missed by the earlier design on a draw of the same kind. The I/Q imbalance after trim is at most 0.082 dB. The residual at the hot and cold corners comes from the offset's own change with temperature and supply while the codes are held. Sample 6 Q moves from −17.13 mV at 27 C and 2.5 V to −10.92 mV at slow_cold and −23.06 mV at slow_hot before trim, faster than V_T, while other channels hardly move (sample 6 I: +12.86, +12.89 and +11.61 mV). The unit of the built DAC grows by about 8 % from −20 to 85 C (doc/notes/dac_reach.md, section 5), between these laws.
