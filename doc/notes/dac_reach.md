# Offset DAC reach over mismatch and corners

## 1 Design

The DAC unit comes from the PTAT core of aq_bias. The core's x8 branch (xqp2a to xqp2h) and its single npn13G2 xqp1 now run at an 8:1 collector current ratio as well as their 8:1 emitter ratio, so ΔV_BE is V_T ln 64 (113.6 mV at typical) in place of V_T ln 8. xmpb carries 8 and xmpc 4 times the x8 branch current, xrptat grew from l = 14.96 to 29.92 µm (7.7 kohm), and the vb_dac diode is eight fingers of the DAC unit (two devices like the sink of cell 2) where it was two. One unit is half the x8 branch current, 7.37 µA at typical. The macro keeps its 79 npn13G2 and 67 MOS, and the temperature law of the unit is unchanged (section 3).

The reach that matters is the smallest over mismatch at 27 C and 2.5 V on the ss process, where the untrimmed offset is widest. It is set by two things: the spread of the unit from sample to sample, and the step at ss against the step at fast_hot, which must stay under the 4 mV of dac_lsb.

## 2 Spread over mismatch

The shares below come from the study bench study_dac_reach (studies/dac_reach.toml, typical, schematic of aq_bias and aq_offset_dac), which reads the unit as the full-scale current over 62. Each row keeps the mismatch of one group and sets mm_ok = 0 on every other instance of both blocks. The first 40 of the same fixed-seed samples are used before and after, since the instance list did not change.

| Group | Unit sigma, first cut | Unit sigma, now |
|---|---|---|
| xqp1, one Nx = 1 instance | 4.55 % | 2.57 % |
| xqp2a to xqp2h | 1.75 % | 0.87 % |
| vb_dac diode xmda, xmdb | 2.38 % | 1.16 % |
| DAC sinks xu0 to xu4 | 0.69 % | 0.68 % |
| xmpa | 0.70 % | 0.59 % |
| xmpc | 0.47 % | 0.25 % |
| xrptat | 0.43 % | 0.32 % |
| xmpb | 0.23 % | 0.05 % |
| every device | 6.57 % | 3.63 % |
| every device, 100 samples | 5.96 % | 3.31 % |

The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx, and that error reaches ΔV_BE divided by the ln of the ratio, so xqp1 alone gave two thirds of the variance. The level-shift npn xqls and the start-up devices add nothing. The TIA, buffer and core add 1.2 % to the step (dac, typical, 40 samples, extracted aq_core, every aq_bias and aq_offset_dac instance at mm_ok = 0).

Other ways were measured on study_dac_reach (typical, 100 samples each, every device with mismatch, each variant its own draw), as given in the following table.

| Variant | npn13G2 added | Unit sigma |
|---|---|---|
| first cut | 0 | 5.96 % |
| diode of eight fingers only | 0 | 5.61 % |
| 2 against 16 instances, diode of eight | 9 | 3.97 % |
| 4 against 32 instances, diode of eight | 27 | 2.95 % |
| 1 against 8, 4:1 current, diode of eight | 0 | 3.77 % |
| 2 against 16, 4:1 current, diode of eight | 9 | 2.69 % |
| 1 against 8, 8:1 current, diode of eight (built) | 0 | 3.31 % |

The built variant adds no device to the whole-macro transients of CI. The 2 against 16 variant with a 4:1 current ratio would cut the sigma by another fifth for nine more npn13G2 in every one of them.

The step at the output over mismatch, before and after, is given below (dac, 40 samples, extracted aq_core, each at 27 C and 2.5 V). Reach +15 is the output change from code 0 to +15, and reach −16 the change to −16.

| Process | Step sigma | Reach +15, mean and sigma | Smallest of 40 | Reach −16, mean and sigma | Smallest of 40 |
|---|---|---|---|---|---|
| tt, first cut | 6.6 % | 48.4 mV, 3.17 mV | 42.3 mV | 51.6 mV, 3.45 mV | 45.7 mV |
| tt, now | 3.7 % | 50.1 mV, 1.86 mV | 46.8 mV | 53.5 mV, 2.05 mV | 50.4 mV |
| ss, first cut | 6.7 % | 46.7 mV, 3.10 mV | 40.8 mV | 49.8 mV, 3.36 mV | 44.0 mV |
| ss, now | 3.8 % | 48.6 mV, 1.84 mV | 45.3 mV | 51.9 mV, 2.03 mV | 48.8 mV |

At 3 sigma below the mean the ss reach is now 43.1 mV (+15) and 45.8 mV (−16), against 37.4 and 39.7 mV before. Against the 31.1 mV sigma of the untrimmed offset on ss (doc/notes/offset_coverage.md) that is 1.39 where it was 1.20. The dac bench reads the output at DC with the LO off, and make offset-coverage, which reads it with the LO on, was not rerun.

## 3 Step over the corners

The step of the nominal circuit is given in the following table (dac, extracted aq_core).

| Corner | First cut | Now |
|---|---|---|
| typical | 3.244 mV | 3.351 mV |
| slow_cold | 2.721 mV | 2.823 mV |
| slow_hot | 3.500 mV | 3.625 mV |
| fast_cold | 3.026 mV | 3.112 mV |
| fast_hot | 3.775 mV | 3.882 mV |
| ss at 27 C and 2.5 V | 3.132 mV | 3.247 mV |
| ff at 27 C and 2.5 V | 3.356 mV | 3.452 mV |

fast_hot binds dac_lsb, and the unit was raised until it reached 3.88 mV. The ratio of the step at fast_hot to the step at ss, 27 C and 2.5 V is taken apart below (dac, extracted aq_core, and study_dac_reach for the reference current and the unit over it).

| Part | First cut | Now |
|---|---|---|
| temperature, 27 to 85 C (ff, 2.625 V) | 1.114 | 1.114 |
| supply, 2.5 to 2.625 V (ff, 27 C) | 1.010 | 1.010 |
| process, ff over ss (27 C, 2.5 V) | 1.071 | 1.063 |
| of which the reference current (xmpc) | 1.221 | 1.211 |
| of which the unit over the reference | 1.019 | 1.019 |
| of which Z_T and the buffer | 0.861 | 0.861 |
| product | 1.206 | 1.196 |

The temperature part is the PTAT law and was kept. The reference current at −20 C and 85 C over its value at 27 C is 0.842 and 1.192 before and 0.843 and 1.192 now (study_dac_reach, typical, 2.5 V). The supply part lies in the DAC itself: from 2.5 to 2.625 V the reference current moves by 0.07 % and the unit over it by 0.9 % (study_dac_reach, ss, 27 C), because the sinks' V_DS follows the steering reference at 0.56 of vdd. The unit over the reference moves with process for the same reason, as the diode's V_DS is its own V_GS. Z_T follows about three quarters of the rppd spread that sets the reference current, so in the first cut the reference outran it by 5 % from ss to ff. The 8:1 current ratio took back 0.8 % of that, since xqp1 at 117 µA drops more across its emitter and base resistance on the hbt wcs corner and ΔV_BE is 1 % higher at ss (114.07 against 112.98 mV, study_dac_reach, 27 C, 2.5 V). The ss step at 27 C rose by 3.7 % and the fast_hot step by 2.8 %.

## 4 Cost and checks

The supply current rises by 0.13 mA (bias_loop.supply_ma from 48.49 to 48.70 mA at fast_hot and from 46.16 to 46.28 mA at slow_cold). The start-up and bias loop figures of the nominal circuit are given below (startup, bias_loop, extracted aq_core).

| Figure | slow_cold | fast_hot | Limit |
|---|---|---|---|
| startup.ptat_ratio | 1.000 | 1.000 | 0.95 to 1.05 |
| startup.vce_max_v | 1.346 V | 1.309 V | at most 1.6 V |
| bias_loop.phase_margin_deg | 92.7 | 89.6 | at least 45 |

The device count is unchanged, but a 0.15 ns cut of the conv deck ran from 20 % faster to 35 % slower than the first cut in single runs, with the same iteration and time-point counts and the same device load time. Over six runs (typical, slow_hot and fast_cold nominal, typical samples 1 to 3) the transient took 39.4 s against 37.0 s. The difference lies in factoring the matrix, whose pivot order follows the element values, so it is expected to change sign between corners and samples in CI as it did here.

## 5 A step that tracks Z_T

Sections 1 to 4 left the step's spread over the corners to the PTAT law, which gives fast_hot 1.19 times the step of ss at 27 C. The untrimmed offset does not follow V_T: the own quad's part grows by 5 to 15 % from 27 to 85 C, the other quad's part falls by 14 to 18 %, and the pairs' part grows by 6 to 7 % (doc/notes/offset_sources.md, section 5). A held code therefore gains nothing from a PTAT unit, while the 19 % of temperature growth comes straight off the reach at 27 C, because the step at the hottest corner is what dac_lsb bounds. The unit was changed in two recorded steps, each run on the design of its own step (dac, nominal, extracted aq_core).

| Step | Unit | typical | slow_cold | slow_hot | fast_cold | fast_hot | ss, 27 C, 2.5 V | ss, 27 C, over the worst |
|---|---|---|---|---|---|---|---|---|
| section 3 | delta V_BE over rppd | 3.351 mV | 2.823 mV | 3.625 mV | 3.112 mV | 3.882 mV | 3.247 mV | 0.836 |
| 1 | delta V_BE over a quarter rppd and three quarters rsil | 3.615 mV | 3.301 mV | 3.462 mV | 3.780 mV | 3.901 mV | 3.434 mV | 0.880 |
| 2 | two thirds as in step 1, a third from iref | 3.771 mV | 3.652 mV | 3.685 mV | 3.862 mV | 3.841 mV | 3.728 mV | 0.965 |
| as built | step 2 with Rf at 514 ohm and two followers a side | 3.758 mV | 3.630 mV | 3.622 mV | 3.900 mV | 3.828 mV | 3.689 mV | 0.946 |

rsil's +3100 ppm/K takes most of the PTAT law out of the unit, and its corner spread (6.02 to 7.98 ohm a square against rppd's 234 to 286) follows Z_T's spread over the passives more closely than rppd alone. All rsil was tried first and gave fast_cold 4.29 mV against 3.45 mV at slow_hot at the same typical step (dac, extracted aq_core, 7.7 kohm of rsil, the tails of attempt 1 of doc/notes/offset_coverage.md, section 6), since rsil's spread outruns Z_T's, so a quarter of the resistance stayed rppd. iref is the bench's reference, which follows neither the passives nor temperature, so the third of the unit taken from it makes the step follow Z_T, which is highest on the wcs passives, where the untrimmed offset is widest too. xmpi takes that third, 18 µA at typical, from the gate line of iref's x10 mirror, and xmpc the other two thirds from the PTAT core. Since vb_dac now carries current before the PTAT core runs, the start-up sense xmsof reads the core's own copy (xmps into the diode xmds) in place of vb_dac. startup gives ptat_ratio 1.000 and at most 1.43 V of V_CE at every corner with this change (startup, all five corners, extracted aq_core).

The unit of the built design is 6.02 µA at slow_cold and 6.47 µA at slow_hot, 7.43 and 8.03 µA at fast_cold and fast_hot, so it grows by about 8 % from −20 to 85 C, a fifth of the PTAT law. The step moves by less than that over temperature, because Z_T falls as the devices heat. fast_cold binds dac_lsb at 3.90 mV, and the step at ss, 27 C and 2.5 V is 3.69 mV, against 3.25 mV in section 3. The effect on the reach over mismatch is given in doc/notes/offset_coverage.md, section 6: the least reach of the first four samples on ss went from 41.1 to 54.2 mV, 15 steps less about 2 %.
