# Crossed corners

## 1 Corners

The locked corners pair slow devices with slow passives, cold with low supply and hot with high supply. The configuration `studies/crossed.toml` crosses them within the ranges of the specification. slow_cold (ss at −20 C) is a locked corner already and is not repeated.

| Corner | Devices (MOS, npn13G2) | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| fast_hot_low | ff, bcs | bcs | 2.375 V | 85 C |
| typical_rc_wcs | tt, typical | wcs | 2.5 V | 27 C |
| typical_rc_bcs | tt, typical | bcs | 2.5 V | 27 C |
| slow_rc_typical | ss, wcs | typical | 2.375 V | 85 C |
| fast_rc_typical | ff, bcs | typical | 2.625 V | −20 C |
| slow_rc_bcs | ss, wcs | bcs | 2.375 V | 85 C |
| fast_rc_wcs | ff, bcs | wcs | 2.625 V | −20 C |

The last two cross both device and passive corners against each other, at the supply and temperature where the locked corner of those devices binds gain (slow_hot) and loop stability (fast_cold).

## 2 Results

Each block's shortest bench was run once at each crossed corner with `signoff sim studies/crossed.toml BENCH --corner X`, on the schematic of every block, before the core was drawn and before the LO inductors and Rf were changed (doc/notes/emitter_node.md, section 8, and doc/notes/quad_offset.md, section 5): conv for the front end, the quads and the buffers, tia_loop and gain_step for the TIA and its ladder, dac for the offset DAC, bias_loop and startup for aq_bias. The worst figure of each row is given below.

| Corner | conv gain | tia_loop margin | gain_step | dac step | bias_loop margin | startup ratio, V_CE |
|---|---|---|---|---|---|---|
| fast_hot_low | 8.40 dB | 119.5° | 0.127 dB | 3.71 mV | 89.6° | 1.000, 1.16 V |
| typical_rc_wcs | 10.48 dB | 108.4° | 0.130 dB | 3.35 mV | 91.8° | 1.000, 1.26 V |
| typical_rc_bcs | 7.74 dB | 117.1° | 0.128 dB | 3.15 mV | 90.6° | 1.000, 1.26 V |
| slow_rc_typical | 5.67 dB | 122.7° | 0.117 dB | 3.39 mV | 91.5° | 1.000, 1.20 V |
| fast_rc_typical | 12.03 dB | 103.6° | 0.140 dB | 3.12 mV | 91.7° | 1.000, 1.31 V |
| slow_rc_bcs | 4.12 dB | 128.7° | 0.116 dB | 3.26 mV | 90.9° | 1.000, 1.20 V |
| fast_rc_wcs | 13.22 dB | 100.2° | 0.140 dB | 3.20 mV | 92.3° | 1.000, 1.31 V |

Every block works at every crossing, and every row other than the conversion gain holds its limit with margin. The I/Q phase stayed within 0.02° of 90° on the schematic.

## 3 Failure

Slow devices with fast passives (slow_rc_bcs) cost the conversion gain. The schematic gives 4.12 dB, and the same corner with the extracted core, the 10 pH LO inductors and Rf at 478 ohm gives 2.84 dB against the 4 dB of the gain row (conv, slow_rc_bcs, extracted aq_core). Z_T, the TIA loads and the buffer's collector resistor are all rppd, so the gain follows the sheet resistance squared: typical devices move from 10.48 dB with wcs resistors to 7.74 dB with bcs ones. The slow devices take another 3.6 dB at 85 C and 2.375 V.

No fix was made. Raising Z_T by the 1.2 dB that the corner needs on the extraction raises the quads' offset at the output by the same ratio, and the offset DAC range already covers the untrimmed offset with little margin (doc/notes/offset_coverage.md). The case is listed in signoff/pending as crossed_slow_rc_bcs_gain with its figure. The locked corners stay as they are.

## 4 Rerun on the built design

After the offset was cut by design and Rf raised to 514 ohm (doc/notes/offset_coverage.md, section 6), conv was run at every crossing (`signoff sim studies/crossed.toml conv`, extracted aq_core). The gain and the I/Q phase are given in the following table.

| Corner | gain_db | iq_phase_deg |
|---|---|---|
| fast_hot_low | 8.68 dB | 89.57° |
| typical_rc_wcs | 10.27 dB | 89.70° |
| typical_rc_bcs | 8.15 dB | 89.69° |
| slow_rc_typical | 6.10 dB | 89.71° |
| fast_rc_typical | 11.98 dB | 89.58° |
| slow_rc_bcs | 4.92 dB | 89.70° |
| fast_rc_wcs | 12.92 dB | 89.59° |

slow_rc_bcs keeps 0.92 dB over the 4 dB of the gain row, so the case of section 3 is closed. Typical devices still move by 2.1 dB between wcs and bcs passives, because the loop gain stays below 4. The other benches of section 2 were not rerun at the crossings.
