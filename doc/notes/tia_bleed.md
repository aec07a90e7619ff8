# TIA input bleed: resistor against PMOS source

## 1 Decision

Each TIA input is fed by a 137 ohm rppd from vdd (w = 10 um, l = 5 um), which carries the quads' 4 mA in 0.55 V. The degenerated sg13_hv_pmos source of the plan was sized and rejected, because its drain capacitance puts a pole below the 8 GHz IF bandwidth row.

## 2 PMOS source as sized

The PMOS must carry 3.8 mA with 0.40 V across it, after 0.15 V of source degeneration (40 ohm), in the 0.55 V left between vdd and the TIA input. At V_SG = 1.0 V the table gives 5.6 uA/um at V_DS = 1 V (tables/hv_pmos.csv, L = 0.45 um), and less at 0.4 V, so about 1000 um is needed. One device was simulated with its drain held at 1.95 V and an AC source on the drain, at typical on the schematic (deck below). The results are given in the following table.

| Gate voltage | Drain current | V_SD | Drain capacitance at 1 GHz | Output conductance |
|---|---|---|---|---|
| 1.40 V | 3.30 mA | 0.42 V | 0.50 pF | 1.14 mS |
| 1.35 V | 3.76 mA | 0.40 V | 0.50 pF | 1.14 mS |
| 1.30 V | 4.24 mA | 0.38 V | 0.54 pF | 1.38 mS |

With the TIA's input resistance near 54 ohm (tia_loop, typical, schematic) and about 100 fF of quad, pair and wiring capacitance beside it, 0.5 pF places the input pole near 5 GHz. The source also shunts the input with about 880 ohm, so the feedback division that it was meant to remove is not fully removed either. Note also that aq_bias has no port for a PMOS bleed gate line.

```
hv pmos bleed capacitance probe
vsup vdd 0 {vdd}
vin d 0 dc 1.95 ac 1
vg g 0 dc 1.35
rs vdd s 40
xm d g s vdd sg13_hv_pmos w=1000u l=0.45u ng=100 as=270p ad=270p ps=1020u pd=1020u
.control
op
print i(vin)
ac lin 3 1e9 4e9
let y = -i(vin)
let c = imag(y)/(2*pi*frequency)
let g = real(y)
print c[0] g[0]
.endc
.end
```

## 3 Consequence of the resistor bleed

The 137 ohm bleed divides the feedback by about 0.13, so the loop gain is 1.1 to 1.5 across the corners and Z_T depends on the core gain. Rf was raised to 1.04 kohm to bring Z_T back to 484 ohm per side at code 8. The loop and bandwidth are described in the TIA loop note.
