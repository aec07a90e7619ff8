# Quad cell study

## 1 Testbench

The testbench `benches/study_quad_cell.sp` (configuration `studies/front.toml`, bench `study_quad_cell`) holds one complete quad: two emitter nodes, four switches, two bench tails and a copy of the LO network of aq_match. Both emitter nodes are kept so that each base carries the load of two switches, as in the macro. The RF enters through 100 ohm differential and the series capacitors of aq_match. Each switch is two instances of Nx = nsw/2. The tails are npn13G2 Nx = 4 over 37.5 ohm, and their base line comes from a bench replica fed by an ideal current, so the tail current holds at each corner. The collectors are held at vdd − 0.55 V by bench sources.

Two readings are taken for each size and tail current:

- AC at 241 GHz with the two base lines split by ±0.18 V, so one switch of each node is held on. Z_e is (v(e_p) − v(e_n)) / (i_e,p − i_e,n), and the share is the differential collector current over the differential emitter current.
- A switching transient with the LO at +3 dBm and a −30 dBm tone at 241 GHz, stepped at 0.1 ps and read by DFT over 0.2 to 1.2 ns, one whole IF period. Z_e is taken at 241 GHz and the transfer is the 1 GHz differential collector current over the 241 GHz differential emitter current. An ideal switching quad gives 2/π = 0.637.

The LO series capacitor is 4 × 4 um for Nx = 4, as in aq_match, and 2 × 2 um for Nx = 2, so that both sizes see a base swing near 0.18 V peak at the same LO power.

## 2 Results

The figures below come from the schematic, bench `study_quad_cell`, at the corner named.

| Switch Nx | Tail | Corner | AC Re Z_e | AC Im Z_e | AC share | Switching Re Z_e | Switching Im Z_e | Transfer | Base swing |
|---|---|---|---|---|---|---|---|---|---|
| 2 | 3.5 mA | typical | 22.8 ohm | −10.9 ohm | 0.676 | 20.9 ohm | −10.2 ohm | 0.451 | 0.203 V |
| 2 | 5 mA | typical | 22.3 ohm | −9.1 ohm | 0.706 | 19.7 ohm | −6.6 ohm | 0.425 | 0.179 V |
| 4 | 3.5 mA | typical | 15.6 ohm | −6.1 ohm | 0.689 | 14.8 ohm | −7.0 ohm | 0.474 | 0.188 V |
| 4 | 5 mA | typical | 15.0 ohm | −4.4 ohm | 0.740 | 13.8 ohm | −4.5 ohm | 0.485 | 0.176 V |
| 2 | 3.5 mA | slow_hot | 22.3 ohm | −14.5 ohm | 0.489 | 21.1 ohm | −11.3 ohm | 0.322 | 0.195 V |
| 2 | 5 mA | slow_hot | 22.0 ohm | −12.9 ohm | 0.504 | 20.3 ohm | −7.7 ohm | 0.264 | 0.179 V |
| 4 | 3.5 mA | slow_hot | 16.0 ohm | −8.5 ohm | 0.517 | 14.9 ohm | −7.6 ohm | 0.361 | 0.179 V |
| 4 | 5 mA | slow_hot | 15.9 ohm | −6.9 ohm | 0.565 | 14.4 ohm | −5.3 ohm | 0.360 | 0.168 V |

The AC and switching readings of Re Z_e agree within 12 %, which also checks the scale of the DFT. Re Z_e is 14 to 23 ohm, below the 25 to 33 ohm that the card estimate gave, and it hardly moves between typical and slow_hot. The share falls by about a quarter from typical to slow_hot, where fT is lower.

## 3 Decision

With a matched port the conversion gain scales as transfer² / Re Z_e. This figure of merit is given below relative to Nx = 2 at 3.5 mA.

| Switch Nx | Tail | typical | slow_hot |
|---|---|---|---|
| 2 | 3.5 mA | 0 dB | 0 dB |
| 2 | 5 mA | −0.3 dB | −1.5 dB |
| 4 | 3.5 mA | +1.9 dB | +2.5 dB |
| 4 | 5 mA | +2.4 dB | +2.7 dB |

Nx = 4 switches are chosen, each built from two Nx = 2 instances. The match from 100 ohm down to about 15 ohm is estimated to cost about 0.1 dB more than a match to 21 ohm with an inductor Q of 15, far less than the 2 dB gained. The tail stays at 4 mA, the present value of aq_bias. At slow_hot, which binds the gain row, 5 mA gains only 0.15 dB over 3.5 mA, and the emitter node run at 5 mA gave no gain at slow_hot either (emitter node note, section 2).

## 4 CPU time

The bench runs four AC points and four transients of 1.2 ns. The transient times below are from the ngspice log of each run.

| Corner | Transients | Wall time of the run |
|---|---|---|
| typical | 1.86, 1.72, 1.77, 1.82 s | about 9 s |
| slow_hot | 2.34, 2.83, 2.44, 1.52 s | about 11 s |
