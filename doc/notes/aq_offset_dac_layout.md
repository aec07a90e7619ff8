# Drawn offset DAC

## 1 Design

aq_offset_dac is one flat cell drawn by layout/aq_offset_dac.py with gdstk. It places sg13_hv_nmos and rppd shapes that the kit's KLayout PCells draw once (layout/aq_offset_dac.pcells), and ptap1 substrate ties. `make layout-aq_offset_dac` writes build/gds/aq_offset_dac.gds, and the picture is doc/aq_offset_dac_layout.png. The cell measures 56.0 by 27.5 um (1539 um²).

The 31 sink units (w = 3 um, l = 1 um each) sit in two rows of 18 at a 2 um pitch. Row A is row B turned by 180 degrees, so both rows bring their drains into one channel between them, where Metal2 tracks carry the five cell sources s0 to s4. Gates and sources leave on the outer sides, to a Metal2 vb_dac track and a Metal1 vss rail over the ptap1 ties of each row. The two vb_dac tracks and the two rails are joined on Metal3 at the left end. The five steering pairs stand to the right of the channel with their tops in line, so that the source tracks run straight on to them, and their drains rise to the p and n tracks above. Each steering gate drops on Metal2 to its bit label (d0 to d4) or to the ref track on Metal3. The reference divider lies under the array as a serpentine of 11 straight rppd bars.

The blocks of the cell are placed as follows.

| Part | Place (um) | Reason |
|---|---|---|
| sink row B | 18 units, y 0 to 3 | upright, drains up into the channel |
| sink row A | 18 units, y 6.4 to 9.4 | row B turned round, drains down into the channel |
| source channel | s4 to s0 at y 3.5 to 5.9, 0.6 um pitch | shared by both rows and the pairs |
| p and n tracks | y 6.9 and 7.9, over the pairs only | 1 um from s0 and from each other |
| steering pairs | x 38 to 53.5, tops at y 3 | cell 4 nearest the array, cell 0 outermost |
| divider | x 16.9 to 36.1, y −15 to −4 | under the array, clear of the thick-oxide area |

## 2 Matching

Each row holds 16 inner slots and a dummy unit at each end. The inner slots of row B carry the pattern below, and row A carries the same pattern seen from its own end, with an inner dummy in place of cell 0. Every unit therefore has its partner at its mirror image through the array centre, and every cell of two or more units has its centroid at the centre. Cell 0 and the inner dummy share the two middle slots, half a pitch off the centre in x and y.

| Slot | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| row B | 4 | 3 | 4 | 2 | 4 | 3 | 4 | 1 | 0 | 4 | 3 | 4 | 2 | 4 | 3 | 4 |

Cell 4 takes every second slot, and cells 0 to 3 fill the slots between, so the units that trade at the code −1 to 0 step are interleaved over the whole array. The five dummies have gate, source and drain on vss. LVS drops them as shorted dummies: the extraction holds 57 devices, and the match is made on 17 (15 MOS and 2 resistors) after the dummies are dropped and the parallel units and series bars are merged.

The two devices of each steering pair stand side by side in the same orientation, source on the left and drain on the right, with the bit device first. Cell 4 is wired crossed as in the schematic, so its bit device drives n and its reference device drives p.

Each rppd resistor of the schematic is drawn as straight bars in series, 5 bars of 17 um for xrrt (85 um) and 6 bars of 18 um for xrrb (108 um). The extra heads add about 1.3 % to the divider resistance and move ref by less than 0.01 % (0.55937 of vdd on the extraction against 0.55941 on the schematic, tt, 27 C, 2.5 V).

## 3 Ports and extracted wiring

Every port and inner net is labelled on metal in the top cell. The extracted wiring capacitance of each net is given below (signoff extract, Magic, capacitance only, `python3 layout/wiring.py` on build/extracted/aq_offset_dac.spice). Each figure counts every capacitor that touches the net, to ground or to another net.

| Net | Kind | Capacitance |
|---|---|---|
| p | output, TIA input | 8.02 fF |
| n | output, TIA input | 8.32 fF |
| d4, d3, d2, d1, d0 | bit inputs | 1.56, 1.61, 1.66, 1.69, 1.70 fF |
| vb_dac | unit bias | 32.2 fF |
| vdd | supply | 0.17 fF |
| vss | ground | 78.0 fF |
| ref | inner, steering reference | 10.2 fF |
| s4, s3, s2, s1, s0 | inner, cell sources | 20.4, 16.5, 12.5, 9.8, 7.6 fF |

Of the p and n figures, 1.03 fF is coupling between the two outputs and about 3 fF is coupling to the cell sources. Much of the latter is the drain and source strips of the wide steering devices, 0.67 um apart inside each device.

The extraction numbers its devices X0 to X56, so no schematic name survives. Probes of inner nets use the labelled nets (v(xdac.s3), v(xdac.ref)).

## 4 DRC and LVS

`signoff run signoff/aq_offset_dac.toml` gives zero violations in the kit's KLayout deck and an LVS match of 17 devices and 10 ports. The planted fault dac_unit_misplaced (tests/faults/dac_unit_misplaced.patch) takes the drain of the first cell 2 unit of row B to the s3 track. LVS catches it: xu2 extracts as W = 9 um against 12 um in the schematic and xu3 as 27 um against 24 um.

The schematic needed no change. The kit's netgen setup merges parallel sg13_hv_nmos by adding their widths and drops ng, so the 2^k drawn units of a cell match the schematic's single device of 2^k fingers. The simulations of the extracted cell see each drawn unit as its own device with its own mismatch draw.

## 5 Differential nonlinearity

The testbench benches/dac_cell.sp runs the extracted DAC alone. It holds p and n at vdd − 0.55 V with voltage sources, feeds vb_dac from a 59.2 uA bench current into a diode of two sg13_hv_nmos devices drawn as in aq_bias (8 unit fingers, 7.4 uA a unit), and steps the two's-complement code from −16 to +15 with one operating point per code (alter and op in the .control loop). With I(s) the differential current I(p) − I(n) at code s, the deck computes the following figures.

| Figure | Definition |
|---|---|
| lsb_ua | (I(+15) − I(−16)) / 31, in uA |
| dnl_max_lsb | largest of abs(step / LSB − 1) over the 31 steps |
| dnl_worst_code | the upper code of the worst step, so 0 is the step from −1 to 0 |

The dac_dnl row holds dnl_max_lsb to 0.5 LSB on 16 fixed-seed mismatch samples at each corner. The last run of `signoff run signoff/aq_offset_dac.toml` gave the figures below. The column without mismatch is the same deck on the corner's plain models.

| Corner | Worst sample | Mean of 16 | LSB range | Without mismatch |
|---|---|---|---|---|
| typical | 0.343 LSB (sample 6, code 8) | 0.196 LSB | 14.62 to 15.35 uA | 0.030 LSB (code 0) |
| slow | 0.378 LSB (sample 5, code 0) | 0.211 LSB | 14.24 to 15.02 uA | 0.049 LSB (code 0) |
| fast | 0.314 LSB (sample 6, code 8) | 0.177 LSB | 14.93 to 15.61 uA | 0.018 LSB (code 0) |

The worst step of a sample was the MSB step (code 0) in 26 of the 48 samples and the cell 3 step (codes 8 and −8) in 14. The part without mismatch comes from the finite output resistance of the sinks: a cell steered through its bit device (gate at vdd) holds its source higher than one steered through the reference, so a cell sinks slightly more while its bit is set. The schematic gives the same 0.049 LSB at slow, so the layout adds no systematic error of its own.

The measurement was checked by hand on typical sample 4 of an earlier run, from its 32 printed currents: I(−16) = −232.52 uA and I(+15) = 231.88 uA give an LSB of 14.981 uA, and the step from −1 to 0 (−5.577 to 4.940 uA) is 10.517 uA, or a DNL of −0.298 LSB, which the deck printed as 0.298 at code 0.

## 6 Design failures

The following failures were met while drawing, with their causes and fixes.

| Failure | Cause | Fix |
|---|---|---|
| M2.b at the p and n tracks | both labels at the middle of their tracks, 0.2 um apart | p labelled at the left end and n at the right |
| Metal3 off the 5 nm grid | the ref label at a computed midpoint | label placed at a fixed point |
| dac_dnl run at typical only | samples run on the typical corner unless the row lists its corners | corners listed on the row |
| 9.1 fF on p | p and n tracks 0.6 um from s0 and from each other | tracks moved to 1 um spacing, 8.0 fF |

The first placement put the divider as upright bars beside the steering pairs and took 1955 um². Turning the bars and placing them under the array brought the cell to 1539 um² and moved the vss return from a Metal3 loop to one Metal1 drop.

## 7 The DAC in the macro's runs

In the macro's own runs the drawn DAC first doubled the time of every transient. conv at typical took 235 s of ngspice against 124 s with the DAC, TIA and buffer on their schematics, and 121 s with only the DAC on its schematic (ngspice 45, sparse solver, one thread, same machine and deck). Two parts of the extraction caused it. The 31 units and 5 dummies reach ngspice as 46 PSP devices where the schematic holds 15, which raised the matrix load time by about 70 %. The 11 divider bars each give their body a node of its own that only capacitors touch (55 capacitors, 27 fF, mostly to vss, which the kit's rppd model already holds as the body capacitance), and these nodes more than doubled the factor time.

The macro's configurations therefore simulate a reduced copy of Magic's extraction, written by `make probes` with `python3 -m atavist.parallel` and named as the cell's `extracted` netlist in signoff/atavist_quad.toml. The reduction does the following:

- The units of each cell become one device of the summed width and finger count, with the junction areas and perimeters summed on each side, since the kit draws MOS mismatch with 1/sqrt(W L) and the merged device draws as its units do together.
- The shorted dummies are left out.
- Each floating body node is taken out by the star-mesh transform, which keeps the circuit seen from every other node. The 72 couplings that the transform makes between nets that had none are each below 0.55 aF, and are left out.

signoff checks that the reduced netlist matches the schematic and holds at least half of Magic's capacitance. It holds 99.2 fF against Magic's 121.0 fF, and every net keeps its own capacitance except for the floating bodies' share. With it, the 0.3 ns check deck of conv at typical took 65.3 s against 57.5 s with the three blocks on their schematics, and its supply power agreed within 0.4 uW. signoff/aq_offset_dac.toml keeps Magic's extraction as it is, so dac_dnl sees each unit's own mismatch draw.
