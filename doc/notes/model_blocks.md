# Model parameters from block runs of their own

## 1 Failure

The model bench read the quads' IF collector current from the whole-macro transient, multiplied it by Z_T from the AC block run, and compared the product with the output of that same transient. Its 0.013 to 0.023 dB of agreement showed that Z_T holds with the LO on, not that the model predicts the macro. Its compression was also fitted to the outputs of that transient.

## 2 Fix

Every parameter now comes from a block run that is not the run against which the model is judged (atavist/model_bench.py). The runs are listed below in the order the bench makes them.

| Run | Circuit | Gives |
|---|---|---|
| quads | aq_bias, aq_match, aq_core, both aq_tia and aq_offset_dac, route estimates, no buffers (benches/model_quads.inc); one transient at −30 and −9 dBm | g and phi of each channel from the 1 GHz component of its differential collector current, and the quads' own k3 on the RF drive |
| blocks | the macro from its blocks with the LO idle and test currents at the TIA inputs (benches/model_blocks.inc), every node hinted at its own operating point | Z(f), the gain codes and the offset codes from AC and DC runs, then the baseband's k3 from a transient with 1 GHz test currents of the quads' peak currents at −30, −15 and −9 dBm |
| noise | the same, with the quads parked by DC sources | the output noise at the IF |
| macro | the whole macro (benches/macro_fixture.sp) at −30 dBm, 0.55 ns | the transistor figures that the model is judged against, and nothing else |

With the quads giving i = g a (1 − k3q a²) and the baseband giving v = Z i (1 − k3b i²), the output is v = Z g a (1 − (k3q + k3b g²) a²) to third order, so the model's single k3 is k3q + k3b g², with g the mean of I and Q. At typical the quads give 0.138 /V² and the TIA and buffer 0.738 /V², so the baseband sets most of the compression.

The quads and blocks decks run their blocks from vdd, without aq_power. The header's drop (17 mV at typical, 24 mV at slow_hot) is therefore left out of the model's parameters and appears only in the macro run, where it moved the gain by 0.006 dB at typical and 0.011 dB at slow_hot (design note "Power-down and the safe wake", section 4), well inside model_agreement.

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

## 4 CPU time

The bench runs once at each of the five corners, and its two transients at 0.1 ps dominate its cost, so it was cut by simulating less where the figures allow. The changes are listed below (atavist/model_bench.py).

- The quads' transient holds −30 and −9 dBm alone. Their IF current is a cubic in the drive, since the cubic through the two ends gives the −15 dBm current at typical to 3.4e-5, and k3q from the two steps is 0.1381 /V² against 0.1382 from three. The baseband keeps its three test currents, the one at −15 dBm taken from the quads' cubic, because its own compression is not a cubic and two points would move P1dB by about 0.05 dB.
- The small-signal steps of the quads and of the macro settle for 0.3 ns in place of 0.4 ns.
- The current of the −9 dBm step is fitted over 0.4 ns without its IF harmonics, so its reading depends on the part of the IF cycle that the window spans. The step's RF phase is advanced so that the window opens 0.25 ns into an IF period of the unshifted drive, as the window at 1.25 ns of the three-step run did. Without this, the step after the shorter first step read the Q current 0.064 dB high at typical, and the model's P1dB moved by 0.15 dB.
- The baseband transient has no LO, so it takes a 10 ps step in place of 2 ps and is fitted without the LO tones. Its outputs moved by 1e-4 dB or less at typical.
- Every operating point of the blocks deck fell back to dynamic gmin stepping at slow_hot, 5.2 s each against 0.5 to 0.8 s when every node is hinted at the deck's own first operating point. At typical the partial hints converge directly in 0.2 s, and the full set would cost 0.5 to 0.7 s, so the deck is loaded again with the full set only where its first operating point needed stepping.

A 0.2 ps step limit on the macro transient was also tried. It moved the gain by 0.034 dB and took 94.5 s against 83.4 s, so the transients with the LO keep 0.1 ps.

The settle was chosen from runs held at −30 dBm, 1.25 ns of the quads and the macro at typical and 0.8 ns of the macro at slow_hot. The table gives the reading of a 0.25 ns window against that of the window opening at 0.4 ns, I/Q in dB, with the last column over windows opening from 0.45 to 0.6 ns (0.55 ns at slow_hot).

| Run | Opens at 0.2 ns | 0.25 ns | 0.3 ns | 0.45 ns and later |
|---|---|---|---|---|
| Quads' current, typical | 0.000 / −0.013 | +0.001 / −0.008 | +0.001 / −0.003 | −0.002 to −0.001 / −0.007 to −0.001 |
| Macro gain, typical | −0.013 / −0.023 | +0.002 / −0.014 | +0.005 / −0.008 | −0.006 to +0.002 / +0.009 to +0.020 |
| Macro gain, slow_hot | −0.016 / −0.021 | −0.002 / −0.015 | +0.002 / −0.010 | −0.001 to +0.001 / +0.007 to +0.015 |

The reading at 0.3 ns is within 0.01 dB of that at 0.4 ns, and the reading later in the run wanders by up to 0.02 dB, so the 0.4 ns settle was no closer to a final value.

The earlier bench (commit 20d027e) and this one were run with `signoff sim signoff/atavist_quad.toml model` at typical and slow_hot (slow_hot through a copy of the configuration under another name, so that both corners could run at once), on the capacitance extractions of aq_core, aq_tia and aq_buffer and the merged extraction of aq_offset_dac, with aq_match and aq_bias on their schematics. Both ran ngspice 45 with one thread on the shared 8-core machine, where the same run varies by about 10 % in CPU time. The printed figures are given below.

| Figure | typical, earlier | typical, now | slow_hot, earlier | slow_hot, now |
|---|---|---|---|---|
| gain_error_db | 0.0226 | 0.0277 | 0.0276 | 0.0353 |
| model_gain_i_db | 9.3273 | 9.3285 | 7.1161 | 7.1169 |
| model_gain_q_db | 9.3079 | 9.3047 | 7.1144 | 7.1124 |
| transistor_gain_i_db | 9.3258 | 9.3304 | 7.0961 | 7.0979 |
| transistor_gain_q_db | 9.2852 | 9.2770 | 7.0868 | 7.0771 |
| model_bw_ghz | 15.103 | 15.103 | 12.528 | 12.528 |
| model_p1db_dbm | −8.095 | −8.097 | −5.633 | −5.628 |
| nf_ssb_db | 13.158 | 13.161 | 15.946 | 15.948 |
| dac_lsb_mv | 3.7563 | 3.7563 | 3.6203 | 3.6203 |
| model_iq_phase_deg | −89.700 | −89.744 | −89.697 | −89.704 |
| transistor_iq_phase_deg | −89.698 | −89.787 | −89.707 | −89.732 |
| zt_fit_error_db | 0.0316 | 0.0316 | 0.0904 | 0.0904 |
| rf_noise_share | 0.04816 | 0.04816 | 0.04778 | 0.04778 |

The gain error grew by 0.005 and 0.008 dB of its 0.5 dB limit, mostly because the macro's Q gain reads 0.008 and 0.010 dB lower after the shorter settle. P1dB moved by 0.005 dB at most, and the noise figure by 0.003 dB.

The ngspice CPU time of each part, as the bench prints it, is given in the following table in seconds.

| Part | typical, earlier | typical, now | slow_hot, earlier | slow_hot, now |
|---|---|---|---|---|
| quads | 183.2 | 113.0 | 197.5 | 114.3 |
| blocks, first operating point | | 1.0 | | 6.2 |
| transimpedance | 1.3 | 0.7 | 11.4 | 1.9 |
| gain codes | 7.0 | 8.2 | 177.9 | 19.5 |
| offset codes | 2.5 | 2.8 | 32.9 | 3.8 |
| baseband | 18.9 | 4.4 | 24.2 | 4.6 |
| noise | 1.2 | 1.0 | 1.3 | 1.4 |
| macro | 83.4 | 67.0 | 91.7 | 78.7 |
| all (rusage) | 297.9 | 198.6 | 537.2 | 230.8 |

The bench costs 33 % less at typical and 57 % less at slow_hot. The model_dac bench (`--dac`), run on the same decks outside signoff, took 3.1 s before and 3.6 s now at typical, and 30.2 s before and 10.3 s now at slow_hot, with the same DAC step, and it still reads 7.34 mV at typical with tests/faults/dac_unit_doubled.patch applied.

The other three corners were run in the same way, the earlier bench on the header and netlists that signoff wrote for the new one. Their figures and CPU times are given below, earlier / now.

| Figure | slow_cold | fast_cold | fast_hot |
|---|---|---|---|
| gain_error_db | 0.0185 / 0.0233 | 0.0047 / 0.0116 | 0.0167 / 0.0253 |
| model_gain_i_db | 9.3465 / 9.3465 | 10.9103 / 10.9159 | 8.7999 / 8.8034 |
| model_gain_q_db | 9.3298 / 9.3234 | 10.8681 / 10.8645 | 8.7696 / 8.7694 |
| transistor_gain_i_db | 9.3440 / 9.3468 | 10.9150 / 10.9263 | 8.7958 / 8.8023 |
| transistor_gain_q_db | 9.3113 / 9.3001 | 10.8651 / 10.8529 | 8.7529 / 8.7442 |
| model_bw_ghz | 14.071 / 14.071 | 18.422 / 18.422 | 15.976 / 15.976 |
| model_p1db_dbm | −7.129 / −7.109 | −10.177 / −10.187 | −8.567 / −8.587 |
| nf_ssb_db | 13.201 / 13.206 | 11.068 / 11.071 | 13.462 / 13.462 |
| dac_lsb_mv | 3.6284 / 3.6284 | 3.8975 / 3.8975 | 3.8259 / 3.8259 |
| ngspice CPU, s | 362.2 / 260.2 | 341.6 / 239.4 | 318.9 / 212.5 |

P1dB moves by up to 0.02 dB at these corners. The quads' k3 rests on a compression of about 0.1 dB at −9 dBm, so a change of 0.005 dB in the −30 dBm reading after the shorter settle moves it by about 5 %. Over the five corners the bench took 1,857.8 s before and 1,141.5 s now, 39 % less.
