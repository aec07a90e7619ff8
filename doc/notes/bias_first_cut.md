# Bias block, first cut

## 1 Design

aq_bias turns the 100 µA of iref into every bias line of the macro. iref enters an hv NMOS diode, a 1:1 NMOS mirror feeds an hv PMOS diode, and ten PMOS copies source 1 mA into the reference branch of vb_tail. The reference branch is an npn13G2 of Nx = 1 over 150 ohm of rppd, the density of every tail in the macro (1 mA per unit of Nx, 0.15 V of degeneration). An npn13G2 beta helper drives vb_tail from the reference collector, because the line carries the base current of about 50 mA of tails. A cascode npn13G2, whose base is on vb_lo, holds the reference V_CE near the V_CE of the tails it sets.

The four quad tails are npn13G2 Nx = 4 over 37.5 ohm. Every tail resistor in the block keeps l = 1.18 µm and scales its width with Nx, so the end resistance of rppd (about 35 ohm·µm an end, measured at typical) scales with the body. Each emitter node also has a 20 kohm bleed to vss, which adds 47 µA to the tail current and sets the node while the tails are off (Bias block, power-up, section 3).

vb_lo is a plain rppd divider at 0.727 of vdd with a Thevenin resistance of 360 ohm. It needs no iref, so the same element is the high-value hold that the review asks for and the low DC impedance that the LO shunt inductors need. Its drop moves with vdd (0.66 V at 2.375 V, 0.72 V at 2.625 V) instead of tracking an I·R drop, which costs at most ±0.03 V of switch V_BC.

vb_dac comes from a PTAT core (ΔV_BE of an 8:1 npn13G2 pair over 7.3 kohm of rppd, 7.4 µA at 27 C) through a PMOS copy into two DAC unit devices. The DAC note covers the unit.

## 2 Operating point

The figures below come from bench `study_bias` (configuration `studies/bias.toml`) on the schematic, with the quad switches, the TIA and follower tails and both offset DACs as stand-in loads. The tail pin current includes the 47 µA bleed. The TIA and follower stand-in tails use the density rule (37.5 ohm and 30 ohm).

| Quantity | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Quad tail pin current | 4.008 mA | 3.933 mA | 3.971 mA | 4.057 mA | 4.078 mA |
| TIA tail stand-in (Nx = 4) | 4.014 mA | 3.968 mA | 3.992 mA | 4.045 mA | 4.044 mA |
| Follower tail stand-in (Nx = 5) | 5.023 mA | 4.965 mA | 4.994 mA | 5.062 mA | 5.061 mA |
| Quad tail V_CE | 0.78 V | 0.63 V | 0.69 V | 0.87 V | 0.95 V |
| vb_tail | 1.026 V | 1.087 V | 1.009 V | 1.038 V | 0.954 V |
| vb_lo | 1.808 V | 1.715 V | 1.701 V | 1.904 V | 1.901 V |
| vdd − vb_lo | 0.692 V | 0.660 V | 0.674 V | 0.721 V | 0.724 V |
| vb_dac | 0.757 V | 0.807 V | 0.780 V | 0.724 V | 0.704 V |
| PMOS mirror V_SD | 0.65 V | 0.41 V | 0.57 V | 0.73 V | 0.91 V |
| aq_bias supply current | 2.86 mA | 2.67 mA | 2.76 mA | 3.08 mA | 3.07 mA |

The switch base current (about 26 µA) drops vb_lo by 10 mV at typical. The tail V_CE at slow_cold is 0.63 V against the 0.35 V floor. The supply current of the block is the 1 mA reference, 0.1 mA of mirror, 1.4 mA of vb_lo divider, about 0.3 mA of helper and 22 µA of PTAT core. The tail currents themselves are drawn through the quads and the other blocks.

## 3 CPU time

Each `study_bias` run is one operating point and takes 1.7 to 2.6 s of CPU, measured as the user time of the whole run.
