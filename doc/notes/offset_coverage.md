# Offset coverage of the DAC over mismatch

## 1 Method

The offset DAC must cancel the untrimmed output offset of nearly every channel, so its reach from code 0 is compared with the spread of that offset over mismatch. `make offset-coverage` runs the bench offset_coverage of studies/offset.toml with 40 fixed-seed samples on the typical, slow_cold and fast_cold corners, which carry the tt, ss and ff processes. Each sample is read at 27 C and 2.5 V whatever the corner's own temperature and supply, with the LO on, the RF off, codes 0 and gains 8, as the trim bench reads its offsets (0.09 ns from the operating point, then six LO periods). The first four samples also read the output at codes +15 and −16. The sigma is taken about zero over both channels, because an offset of either sign must be trimmed from code 0.

## 2 Results

The results on the schematic are given in the following table (make offset-coverage, schematic, 40 samples a process, 80 channels).

| Process | Sigma | Mean | Largest | Reach, code +15 | Reach, code −16 | Smaller reach over sigma | Channels past the mean reach |
|---|---|---|---|---|---|---|---|
| tt | 20.0 mV | +4.3 mV | +57.6 mV | at least 42.9 mV | at least 42.9 mV | 2.14 | 2 past 42.9 mV |
| ss | 27.5 mV | +5.4 mV | +82.5 mV | 41.1 to 51.7 mV | 44.4 to 54.9 mV | 1.50 | 6 |
| ff | 13.8 mV | +2.9 mV | +33.1 mV | 44.6 to 55.4 mV | 48.1 to 58.8 mV | 3.23 | 0 |

The reach at tt was recorded as its smallest value only. Samples 1 and 2 of each process agree with the untrimmed offsets that the trim bench prints for the same seeds.

The reach covers less than 3 sigma on tt and ss. On ss about one channel in thirteen lies past the DAC's reach, and a channel more than about 8 mV past it also misses offset_after_trim (10 mV), since the offset grows further with V_T at the hot corners when the code is held from 27 C. The four seeds that CI runs all lie inside the reach on every process, so CI alone would not show this.

## 3 Design options

The options seen are listed below with their cost. None is applied here.

| Option | Effect on the coverage | Cost |
|---|---|---|
| Larger LO swing at the switch bases | the quad offset fell from 5.8 to 4.1 mV per 10 % of instance area from +3 to +5 dBm LO (doc/notes/quad_offset.md) | LO drive above the +3 dBm port figure, or less shunt inductance, where the both-off share at fast_cold is already 18.9 % of 20 % |
| Eight instances a switch in place of four | the quads carry most of the offset, so about 1/√2 of the sigma | twice the quad capacitance at the emitter and collector nodes, lower current density per instance, less gain at 240 GHz |
| Larger DAC unit | range grows with the unit | dac_lsb must stay at most 4 mV and is 3.86 mV at fast_hot, so the unit can grow by less than 4 % |
| One more DAC bit (signed 6 bits) | twice the range at the same step | a sixth offset code port on each channel and twice the DAC units |
| Lower Z_T | the offset is a current, so it falls with Z_T while the DAC step stays fixed in mV | gain falls with Z_T; slow_hot is at 6.9 dB against 4 dB |

The target must be rerun once the core is drawn, because the extraction redraws each sample's mismatch.

## 4 Rerun on the extracted core

The target was rerun with aq_core's layout in every studies configuration, so each sample simulates the capacitance extraction of the drawn core, with the LO shunt inductors at 10 pH (doc/notes/emitter_node.md, section 8). Extraction numbers the switches in another order, so every sample draws its mismatch anew and the samples are not those of section 2. The first rerun, with Rf still at 530 ohm, gave a sigma of 25.6, 33.7 and 17.5 mV and a reach over sigma of 1.68, 1.22 and 2.56 on tt, ss and ff. Rf was then cut to 478 ohm with the DAC unit raised to hold its step (doc/notes/quad_offset.md, section 5), and the results of the target after that change are given in the following table (make offset-coverage, extracted aq_core, 40 samples a process, 80 channels, 35 CPU-minutes on 8 cores).

| Process | Sigma | Mean | Largest | Reach, code +15 | Reach, code −16 | Smaller reach over sigma | Channels past the mean reach |
|---|---|---|---|---|---|---|---|
| tt | 23.7 mV | +4.4 mV | −62.2 mV | 42.8 to 53.1 mV | 46.3 to 56.0 mV | 1.81 | 2 |
| ss | 31.1 mV | +4.6 mV | −74.9 mV | 41.1 to 51.2 mV | 44.5 to 54.0 mV | 1.32 | 11 |
| ff | 16.2 mV | +4.0 mV | −46.1 mV | 44.5 to 54.9 mV | 48.1 to 58.0 mV | 2.74 | 0 |

The spread is about a fifth larger than on the schematic. The drawn base nets carry 15 fF each where the schematic estimated 2 fF, so the LO swing at the bases is lower (0.18 to 0.19 V at ss and 27 C, against 0.20 V), and the quads' offset per unit of switch mismatch rises as the swing falls. On ss, sample 4 of the four that CI runs lies just past the reach (+53.6 mV on I against −51.6 mV at code −16), and the trim bench keeps 7.4 mV after trim there at slow_cold.

## 5 Trade

The coverage stays below 3 sigma on every process. The ways to widen it, and the row that each would cost, are listed below. None was applied, and the shortfall is listed in signoff/pending as offset_coverage.

| Way | Row it costs |
|---|---|
| More LO swing (less shunt inductance) | below 10 pH the both-off share at fast_cold passes 20 %, where the emitter nodes stop following the LO and the gain rows at every corner are at risk |
| Eight switch instances in place of four | about 1/√2 of the quads' part of the sigma, but twice the emitter and collector capacitance, a redrawn core, and about 2 dB of gain at slow_hot by the quad-cell study; collector_wiring is already missed |
| Larger DAC unit | dac_lsb (4 mV) is 3.78 mV at fast_hot |
| A sixth DAC bit | the specification's signed 5-bit DAC |
| Lower Z_T | the gain row, already missed at the crossed corner of ss devices with bcs passives (doc/notes/crossed_corners.md) |

The target was run again on the extraction of the third core drawing (doc/notes/core_layout.md, section 5), with the same seeds. It gave a sigma of 23.68 mV (tt), 31.11 mV (ss) and 16.29 mV (ff), and a reach over sigma of 1.81, 1.32 and 2.73. These are the spreads in tables/spreads.json that the model's EVM instances draw from (doc/datasheet.rst, section 8).

## 6 Coverage by design

The shortfall of section 5 was taken apart by source (doc/notes/offset_sources.md), and the levers were then chosen on the measured shares. Every run below is `make offset-coverage`'s bench (offset_coverage of studies/offset.toml, 40 samples a process, 80 channels, extracted aq_core of the third drawing), run with the same seeds. Each design change that adds or removes a device with mismatch shifts the draw of the devices after it, so the samples of two rows are not the same chips.

| Step | Change | Sigma, tt / ss / ff | Reach, tt / ss / ff | Reach over sigma, tt / ss / ff | Gain, typical |
|---|---|---|---|---|---|
| before | section 5 | 23.68 / 31.11 / 16.29 mV | 42.8 / 41.1 / 44.5 mV | 1.81 / 1.32 / 2.73 | 8.22 dB |
| attempt 1 | quad tails 4 to 2.7 mA, LO networks retuned and vb_lo 0.1 V lower, PTAT core at a current ratio of 8 (ln 64), unit resistor a quarter rppd and three quarters rsil, four followers a side in each buffer | 14.49 / 19.36 / 12.02 mV | 52.6 / 49.8 / 55.7 mV | 3.63 / 2.57 / 4.64 | 9.08 dB |
| attempt 2 | a third of the DAC unit from iref, so that the step tracks Z_T over the passives | 13.45 / 18.40 / 11.28 mV | 54.2 / 53.4 / 55.1 mV | 4.03 / 2.90 / 4.88 | 9.08 dB |
| attempt 3 | quad tails 2.5 mA, RF series capacitors retuned from 3.5 to 4.2 um | 14.57 / 17.21 / 14.84 mV | 55.0 / 54.2 / 55.9 mV | 3.77 / 3.15 / 3.77 | 9.54 dB |
| as built | two followers a side again, Rf from 478 to 514 ohm for the gain | 14.40 / 16.78 / 14.78 mV | 55.4 / 54.2 / 56.7 mV | 3.84 / 3.23 / 3.84 | 9.30 dB |

The gain is conv's gain_db at typical on the same netlist. The buffer of attempt 1 bought 0.6 dB of gain for 50 mW, but the offset and the DAC step are both read at the IF output, so gain from the buffer costs coverage exactly as gain from Z_T does. The built design takes the same gain from Rf at 104 mW in place of 154 mW.

The built design was also run on a second draw (`--seed 2`) at ss, the process with the least margin. Its 80 channels give a sigma of 16.30 mV about zero, a mean of +4.66 mV and a largest offset of +50.8 mV, all inside the 54.2 mV reach of the first draw, so the reach over sigma is 3.33 on that draw. The reach itself is read only on the first four samples of the first draw. The first draw's 3.23 is therefore not the luck of one set of seeds.

The target was run again on the design as it now stands, with the TIA, DAC and buffer drawn (all four extractions, the DAC's reduced netlist) and with power-down, whose devices come first in the netlist, so every sample draws anew. The results are given below (offset_coverage of studies/offset.toml, 40 samples a process, the same seeds, run one process at a time).

| Process | Sigma | Mean | Largest | Reach, least of 8 channels | Reach over sigma |
|---|---|---|---|---|---|
| tt | 14.73 mV | +3.96 mV | −39.48 mV | 53.56 mV | 3.64 |
| ss | 16.91 mV | +3.43 mV | −43.13 mV | 52.65 mV | 3.11 |
| ff | 15.55 mV | +4.49 mV | +40.84 mV | 54.64 mV | 3.51 |

Every process keeps more than 3 sigma. The reach is 1 to 2 mV less than on the schematic baseband. tables/spreads.json and the EVM of the datasheet, section 8.2, still come from the run of the table above, which was not repeated.

The rppd-referenced iref-good detector added devices to aq_power, so every sample drew anew once more. The target's bench was run again on that netlist (the same bench, seeds and extractions, the three processes run side by side), with the results below. tables/spreads.json was not rewritten from it.

| Process | Sigma | Mean | Largest | Reach, least of 8 channels | Reach over sigma |
|---|---|---|---|---|---|
| tt | 14.83 mV | +4.14 mV | +39.29 mV | 54.12 mV | 3.65 |
| ss | 17.28 mV | +3.91 mV | +39.85 mV | 53.05 mV | 3.07 |
| ff | 15.03 mV | +4.37 mV | +39.21 mV | 55.37 mV | 3.68 |

Every channel of that draw lies inside the reach at 27 C and 2.5 V. The sample that missed offset_after_trim in the sign-off run on that netlist (seed 4, Q, 11.89 mV at fast_cold) reads +9.74 mV here on ff. It missed through its drift over temperature after the code is held (doc/notes/iref_detector.md, section 5), which the quad tails over rsil now hold (doc/notes/offset_drift.md). That change keeps this draw. The target's bench was run again on it (the same bench, seeds and extractions, one process after another, 16.6 CPU-minutes in all on 8 cores), with the results below. tables/spreads.json was not rewritten from it.

| Process | Sigma | Mean | Largest | Reach, least of 8 channels | Reach over sigma |
|---|---|---|---|---|---|
| tt | 14.77 mV | +4.14 mV | +38.94 mV | 54.12 mV | 3.66 |
| ss | 16.61 mV | +3.86 mV | +37.77 mV | 53.06 mV | 3.19 |
| ff | 15.12 mV | +4.42 mV | +39.82 mV | 55.36 mV | 3.66 |

Every channel lies inside the reach at 27 C and 2.5 V.

With a sigma of 16.8 mV and a reach of 54.2 mV on ss, a channel must lie 3.2 sigma out to pass the reach, about one in 700. The offset after trim over temperature with the codes held is judged in three places: by offset_after_trim and offset_move at every corner, by the trim bench on a second draw (doc/notes/quad_offset.md, section 7), and over 40 samples a process by `make offset-drift` (doc/notes/offset_drift.md).
