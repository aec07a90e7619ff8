# Bias block, power-up

## 1 Testbench

Bench `study_power_up` (configuration `studies/bias.toml`) runs the whole macro on the schematic with vdd ramped from 0 V to the corner supply in 100 ns and iref stepped on in 10 ns at 300 ns, 200 ns after vdd is up. LO and RF ports idle through their 50 ohm source resistors, every code pin is at 0 V, and the IF pairs drive 100 ohm. The transient steps at most 0.1 ns, since no LO runs. The bench prints the peak V_CE of every group of npn13G2 over the whole run and the supply current.

## 2 Results

The figures below are peaks over 0 to 600 ns, from the runs at fast_hot (2.625 V, 85 C) and slow_cold (2.375 V, −20 C).

| Devices | fast_hot | slow_cold |
|---|---|---|
| Quad tails (aq_bias) | 1.26 V | 0.95 V |
| vb_tail reference (aq_bias) | 1.30 V | 1.18 V |
| Beta helper (aq_bias) | 2.25 V | 2.36 V |
| PTAT core, x8 branch (aq_bias) | 1.10 V | 1.10 V |
| Quad switches | 1.37 V | 1.44 V |
| TIA input pairs | 0.79 V | 0.90 V |
| TIA tails | 2.28 V | 1.91 V |
| Buffer followers | 0.89 V | 1.02 V |
| Buffer tails | 2.29 V | 1.93 V |
| Supply current before iref | 2.38 mA | 1.62 mA |
| Supply current, settled | 48.2 mA | 46.0 mA |

The PTAT core starts at both corners and vb_dac settles at its operating-point value (0.704 V and 0.807 V). Every device whose collector hangs on vdd through a resistor sees nearly the full supply until iref arrives: the beta helper, the TIA tails and the buffer tails. Their bases are then held at vss through a resistor (vb_tail through 4 kohm, the helper base through 100 kohm), so this is the resistor-terminated case and not the open-base case. The datasheet then required iref before vdd passes 1.6 V, and with that order none of these peaks occurs. Power-down later took that rule out (design note "Power-down and the safe wake"). Once iref is present, every npn13G2 in the macro stays under 1.6 V.

The runs took 43 s of CPU at fast_hot and 30 s at slow_cold.

## 3 Failures found and fixed

Three faults were found with this bench and a smaller copy holding aq_bias alone.

| Fault | Cause | Fix |
|---|---|---|
| PTAT core stalled near 1 nA at slow_cold (vb_dac 0.46 V instead of 0.81 V after 1.2 µs) | The start-up device had its gate on vb_tail. Once pb rose to 0.6 V its V_GS fell below threshold, while the core's loop gain at nA currents regenerates over tens of µs. | A weak PMOS pull-up (W/L = 0.5/10 µm) holds the start-up gate high, and a copy of the DAC unit device on vb_dac pulls it to 13 mV once the core runs. |
| Quad tails reached 1.62 V V_CE at fast_hot before iref | The emitter nodes floated one leakage-level V_BE (0.28 V) below vb_lo. | A 20 kohm bleed from each emitter node to vss holds it one V_BE below vb_lo. The peak fell to 1.26 V. |
| vb_tail reference reached 1.67 V V_CE at slow_cold when iref stepped on | col_ref rose ahead of vb_tail, and with no reference current the 600 ohm collector resistor dropped nothing. | The resistor became a cascode npn13G2 on vb_lo. The peak fell to 1.18 V, and the static reference V_CE (0.78 V at typical) now sits near the tail V_CE. |
