# Model parameters from block runs of their own

## 1 Failure

The model bench read the quads' IF collector current from the whole-macro transient, multiplied it by Z_T from the AC block run, and compared the product with the output of that same transient. Its 0.013 to 0.023 dB of agreement showed that Z_T holds with the LO on, not that the model predicts the macro. Its compression was also fitted to the outputs of that transient.

## 2 Fix

Every parameter now comes from a block run that is not the run against which the model is judged (atavist/model_bench.py). The runs are listed below in the order the bench makes them.

| Run | Circuit | Gives |
|---|---|---|
| quads | aq_bias, aq_match, aq_core, both aq_tia and aq_offset_dac, route estimates, no buffers (benches/model_quads.inc); one transient at −30, −15 and −9 dBm | g and phi of each channel from the 1 GHz component of its differential collector current, and the quads' own k3 on the RF drive |
| blocks | the macro from its blocks with the LO idle and test currents at the TIA inputs (benches/model_blocks.inc) | Z(f), the gain codes and the offset codes from AC and DC runs, then the baseband's k3 from a transient with 1 GHz test currents of the quads' three peak currents |
| noise | the same, with the quads parked by DC sources | the output noise at the IF |
| macro | the whole macro (benches/macro_fixture.sp) at −30 dBm, 0.65 ns | the transistor figures that the model is judged against, and nothing else |

With the quads giving i = g a (1 − k3q a²) and the baseband giving v = Z i (1 − k3b i²), the output is v = Z g a (1 − (k3q + k3b g²) a²) to third order, so the model's single k3 is k3q + k3b g², with g the mean of I and Q. At typical the quads give 0.138 /V² and the TIA and buffer 0.738 /V², so the baseband sets most of the compression.

## 3 Results

The model against the transistor benches of the same sign-off run (`make signoff`, extracted layouts) is given below. The gain is judged against the bench's own whole-macro run, and the bandwidth and P1dB against ifbw and p1db.

| Corner | model_agreement | Bandwidth, model / ifbw | P1dB, model / p1db |
|---|---|---|---|
| typical | 0.023 dB | 15.10 / 14.17 GHz (+6.6 %) | −8.10 / −8.31 dBm (+0.21 dB) |
| slow_cold | 0.019 dB | 14.07 / 13.24 GHz (+6.3 %) | −7.13 / −7.86 dBm (+0.73 dB) |
| slow_hot | 0.028 dB | 12.53 / 11.73 GHz (+6.8 %) | −5.63 / −6.25 dBm (+0.62 dB) |
| fast_cold | 0.005 dB | 18.42 / 17.38 GHz (+6.0 %) | −10.18 / −9.72 dBm (−0.46 dB) |
| fast_hot | 0.017 dB | 15.98 / 15.03 GHz (+6.3 %) | −8.57 / −8.57 dBm (0.00 dB) |

model_agreement is met at every corner with a model that predicts. The aim of 5 % on the bandwidth and 0.5 dB on P1dB is missed, and the misses are listed in signoff/pending:

- The bandwidth is 6.0 to 6.8 % high at every corner. The model's Z(f) is the baseband's alone, while ifbw moves the RF tone from 241 to 288 GHz to sweep the IF, so the front end's own response over that band adds to the roll-off. An AC run with the quads parked instead of idle gave 15.28 GHz at typical, further off, so the quads' collector state is not the cause.
- P1dB is 0.62 and 0.73 dB optimistic at slow_hot and slow_cold, against 1.05 dB at slow_cold before. The cubic is fitted to drives up to −9 dBm, and the slow corners compress near −6 to −8 dBm, where higher orders than the cubic act.

The power steps were not moved to fit the transistor figures.
