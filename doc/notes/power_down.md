# Power-down and the safe wake

## 1 Design

The macro is powered down by collapsing its internal supply. aq_power holds a 16 mm sg13_hv_pmos header from vdd to vddi, and every other block runs from vddi. While the header is open, a 10 µm NMOS holds vddi at vss, so every node of the signal path and the bias sits near vss and no collector is left at vdd with its current off. The header closes only while pd is low and an iref-good detector sees the reference current near its working value. The detector sinks a tenth of iref (an 8/2 µm copy of the input device of aq_bias) from a 260 kohm rppd pull-up, the material of the TIA bleeds and loads, and a long-channel inverter near vdd/2 reads the drop. It releases the macro at 42 to 59 µA of iref and drops it at 36 to 50 µA over the corners, with hysteresis from a further eightieth of iref while the header is on, and its release level follows vdd and the resistors' corner as the tails' need for drop across the loads does (design note "iref-good detector", sections 3 and 5). pd opens the detector's sink, so that no current flows while the macro is powered down, and a capacitor from the detector's output to vdd holds it at "absent" through a fast supply ramp. The datasheet's rule that iref must lead vdd is therefore dropped.

The wake is slowed so that the bias follows the supply. When the header is released, a copy of iref (100 µA) pulls its gate down against a 2.4 pF cap_cmim from the gate to vddi and the header's own gate-drain capacitance, so vddi rises at about 10 mV/ns, and the gate then falls on to vss. The mirrors' gate line then tracks vddi, and the tails never see the full supply while their current is off. That was the state that study_power_up found with a late iref. Power-down itself is fast. A 40 µm PMOS returns the gate to vdd and the pull-down empties vddi, which was at vss 0.2 µs after pd rose in the slow_cold run. The same path releases a late iref, since the detector drives the same gate logic as pd.

The header's width was set from bench study_header (configuration studies/bias.toml), which runs 100 µm of the header at each corner with the corner's supply as gate drive. The table below gives its results.

| Corner | On resistance | 16 mm header | Off leakage of 16 mm |
|---|---|---|---|
| typical | 6.77 kohm µm | 0.42 ohm | 1.0 nA |
| slow_cold | 7.82 kohm µm | 0.49 ohm | 0.002 nA |
| slow_hot | 9.43 kohm µm | 0.59 ohm | 18 nA |
| fast_cold | 5.00 kohm µm | 0.31 ohm | 3.9 nA |
| fast_hot | 6.17 kohm µm | 0.39 ohm | 188 nA |

At slow_hot the macro draws 41.0 mA (conv, extracted layouts), so the header drops 24 mV there.

## 2 States

The states of the macro are given in the following table.

| pd | iref | Header | vddi | Current into vdd |
|---|---|---|---|---|
| low | present | closed | vdd less the header's drop (17 mV at typical, 24 mV at slow_hot) | 41.5 mA at typical |
| low | absent | open | vss | leakage only |
| low | under the release level | open | vss | up to a tenth of iref through the detector |
| high | either | open | vss | leakage only |

## 3 Results

Two benches judge the mode at every corner on the extracted core, TIA, DAC and buffer. pd_states solves three operating points: pd high with iref present, pd high with iref absent, and pd low with iref absent. iref comes from its own supply there, so the current into vdd leaves out the 100 µA of the bench's reference. powerdown first runs six LO periods with the macro powered down, iref present and the LO at +3 dBm a pair. It then runs 6 µs with the LO off, in which vdd ramps in 100 ns, iref arrives 200 ns after vdd is up, pd is asserted at 3 µs and released at 3.5 µs. The generated stress probes read both runs. The wake time runs from the fall of pd to the last moment at which any of the ten tails is more than 1 % from its level over the last 0.2 µs, or either IF common mode more than 10 mV from its level.

The runs of the present design are given below (signoff sim, one corner at a time, extracted layouts). The wake_time limit of 750 ns was set at the first measured run's fast_hot figure, 626 ns, plus 20 %. The wake has since grown by about 30 ns at every corner, because the detector now starts at "absent" when pd falls.

| Corner | pd_current, worst state | V_CE max | MOS max | Wake time |
|---|---|---|---|---|
| typical | 0.001 µA | 1.37 V | 2.55 V | 610 ns |
| slow_cold | 0.0001 µA | 1.46 V | 2.43 V | 571 ns |
| slow_hot | 0.018 µA | 1.32 V | 2.42 V | 604 ns |
| fast_cold | 0.004 µA | 1.42 V | 2.68 V | 607 ns |
| fast_hot | 0.189 µA | 1.32 V | 2.67 V | 657 ns |

Powered down, the current into vdd is the header's off leakage in every state. With the LO on and the macro powered down, no npn13G2 sees more than 3 mV of V_CE. The last signal to settle is an IF common mode, which follows vddi as the header's gate goes on to vss.

The highest V_CE is that of the vb_tail reference's cascode (xqcas), 1.46 V at slow_cold, as vddi passes 2 V during a wake. At fast_hot, the corner at which a late iref used to give the largest stress, the beta helper reaches 1.32 V and the TIA and buffer tails reach 1.15 V over the whole run, against 2.25 to 2.29 V in study_power_up before power-down. These device figures come from the first measured runs with the group probes of study_power_up added, and were not repeated on the present detector.

A third bench, iref_sweep, holds vdd up with pd low and passes iref slowly through the band between absent and present, as a held sweep and as 10 µs ramps up and down. Its row iref_vce_max and its figures are given in the design note "iref-good detector".

## 4 Headroom

The header's drop moves the locked rows very little. The table below compares the sign-off run before power-down with runs of conv and p1db on this design (both extracted layouts).

| Row | Corner | Before | After |
|---|---|---|---|
| gain_typical | typical | 9.297 dB | 9.291 dB |
| gain | slow_hot | 7.095 dB | 7.084 dB |
| p1db | fast_cold | −9.717 dBm | −9.717 dBm |
| rf_return | slow_hot | −10.77 dB | −10.76 dB |
| power | typical | 103.9 mW | 103.8 mW |

The planted fault bias_on_in_pd joins aq_bias to vdd in place of vddi. pd_states then reads 5351 µA at typical with iref present and 2659 µA without it, and pd_current fails (signoff sim on a patched copy, with the present detector).
