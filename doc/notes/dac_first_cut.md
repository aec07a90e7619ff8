# Offset DAC, first cut

## 1 Design

aq_offset_dac has five binary cells of 1, 2, 4, 8 and 16 units. Each unit is its own sg13_hv_nmos sink (W/L = 3/1 µm, gm/ID near 10) on vb_dac, and each cell steers its sinks through an sg13_hv_nmos pair (L = 0.45 µm, 1 µm of width per unit). One gate of the pair is the code bit and the other is a reference at 0.56 of vdd from an rppd divider inside the block (100 kohm, 25 µA). The reference sits a little above half of vdd so that a cell steered by it still leaves 0.42 V across its sinks at slow_cold. Cells 0 to 3 sink from p while their bit is at vdd, and cell 4 is wired crossed, so the two's-complement code s sinks (2s + 1) units more from p than from n. A positive code raises if_ip − if_in.

The unit is PTAT. aq_bias derives it from ΔV_BE of an 8:1 npn13G2 pair over 7.3 kohm of rppd, and the vb_dac diode is two unit devices, so one unit is half the core current (about 3.7 µA at typical, or 3.9 µA when it is read from the full-scale swing, which includes the sinks' output resistance). The rppd of the core and the rppd of Rf move together, so most of the ±10 % rppd spread cancels in the step referred to the output (the slow and fast corners at one temperature differ by 8 to 12 %, section 2). The held code tracks the V_T-proportional part of the untrimmed offset. The price is the range at 85 C, where the step grows by 12 %, so the typical step is set to 3.3 mV and not 3.6 mV.

## 2 Step at the output

Bench `dac` (configuration `studies/bias.toml`) runs the TIA of one channel (aq_tia at gain code 8), the DAC, aq_buffer into 100 ohm differential and aq_bias with 100 µA into iref, all on the schematic. Bench current sinks of 4 mA stand in for the quads at each TIA input, and the quad tail pins of aq_bias are parked at 0.93 V. Every code from −16 to 15 is swept at DC and written to `dac.txt` in the run folder as `code vdiff_v`. The step figure of the specification is computed from that file, and the bench prints only its own summary below.

| Corner | Unit current (full scale / 62) | Mean step | Largest step | Smallest step |
|---|---|---|---|---|
| typical | 3.92 µA | 3.29 mV | 3.30 mV | 3.20 mV |
| slow_cold | 2.93 µA | 2.77 mV | 2.78 mV | 2.66 mV |
| slow_hot | 4.14 µA | 3.52 mV | 3.54 mV | 3.45 mV |
| fast_cold | 3.77 µA | 3.10 mV | 3.12 mV | 2.99 mV |
| fast_hot | 5.27 µA | 3.81 mV | 3.82 mV | 3.74 mV |

The smallest step is the step from −1 to 0, where every cell changes state. Its sinks move between the two steering gates and their V_DS changes by about 1.2 V, which costs 3 % of a step. At typical the output spans −51.1 mV to +50.9 mV, about ±3 σ of the 17 mV untrimmed offset estimated in the architecture, section 4.5. fast_hot binds the limit of 4 mV, with 0.18 mV to spare.

## 3 Drift from 27 C to 85 C

The figures below are from bench `dac` at the typical process and supply, on the schematic.

| Temperature | Unit current | Mean step |
|---|---|---|
| −20 C | 3.31 µA | 2.93 mV |
| 27 C | 3.92 µA | 3.29 mV |
| 85 C | 4.65 µA | 3.67 mV |

The unit rises by 18.8 % from 27 C to 85 C, against 19.3 % for V_T. The step rises by 11.6 % because the gain from the TIA input to the output falls by 6 % over the same span. A unit held constant from iref would make the step fall by about 6 %, while an offset proportional to V_T rises by 19 %.

## 4 CPU time

Two DC sweeps outward from code 0 take 1.7 to 4.8 s of CPU a run, measured as the user time of the whole run. One operating point a code took up to 43 s at fast_hot, and a single sweep starting at code −16 failed to converge at fast_cold.

## Later changes

Each cell's sink became one sg13_hv_nmos of 2^k fingers of the 3 um unit, since the kit scales MOS mismatch with 1/sqrt(W L). A first try with one wide finger per cell gave the MSB cell 3 % more current per um and a step of 0.08 mV at code −1 to 0 (dac, typical, schematic); unit-width fingers removed it. The PTAT resistor was then resized with the TIA's Z_T to w = 1 um, l = 16.25 um. The figures of the dac bench from the whole sign-off run on the schematic are 3.31 mV at typical, 2.78 mV at slow_cold, 3.57 mV at slow_hot, 3.10 mV at fast_cold and 3.86 mV at fast_hot.

The PTAT core then took an 8:1 collector current ratio and the vb_dac diode eight unit fingers, which cut the unit's spread over mismatch from 6.0 % to 3.3 % (study_dac_reach, typical, 100 samples) and raised the step to 3.35 mV at typical and 3.88 mV at fast_hot (dac, extracted aq_core). The figures are in doc/notes/dac_reach.md.
