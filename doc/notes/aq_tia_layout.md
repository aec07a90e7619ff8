# Drawn TIA resistors and tail

## 1 Design

aq_tia is one flat cell drawn by layout/aq_tia.py with gdstk, from the kit's KLayout PCells listed in layout/aq_tia.pcells. `make layout-aq_tia` writes build/gds/aq_tia.gds. It holds the parts of one channel's TIA that are not in aq_core: the input bleeds, the collector loads, the feedback resistors Rf and the tail with its emitter resistor. The cell measures 54.1 by 12.0 um (648.7 um2), and its picture is doc/aq_tia_layout.png.

Every matched resistor is split into two halves in parallel, and the four halves of a pair are placed in one row in the order p, n, n, p, so that both sides share one centroid and a linear gradient cancels. Each row ends in a 1 um dummy at the same poly space, tied to vdd at both heads, so that the outer p halves see the same neighbours as the inner n halves. The bleed and load rows hang from one Metal2 vdd rail over their top heads. Each Rf half sits directly below its load half, 0.3 um of poly space away, so the load's bottom head and the Rf top head form one Metal1 block, which is the output node of that column. The tail npn13G2 and its emitter resistor sit at the left, apart from the matched rows.

The halves keep the schematic values. The kit's rppd model adds a fixed width to every strip, so two halves of half the width read up to 0.55 % low, and each half is drawn 10 to 20 nm longer to make up for it. The values below are from ngspice at typical (tt, 27 C).

| Resistor | Single device | Value | Drawn halves | Value |
|---|---|---|---|---|
| bleed, xrbp and xrbn | w 10 um, l 8.30 um | 222.55 ohm | 2 × (w 5 um, l 8.31 um) | 222.55 ohm |
| load, xrcp and xrcn | w 4 um, l 4.00 um | 276.74 ohm | 2 × (w 2 um, l 4.01 um) | 276.61 ohm |
| Rf, xrfp and xrfn | w 2 um, l 3.71 um | 514.46 ohm | 2 × (w 1 um, l 3.73 um) | 514.19 ohm |
| tail emitter, xrt | w 10 um, l 1.18 um | 37.66 ohm | not split | 37.66 ohm |

circuits/aq_tia.sp lists the halves as xrbp_a and xrbp_b and so on, and the comments beside them give the totals. The tail xqt is the kit's npn13G2 PCell with Nx = 4, drawn as one device as in the schematic.

## 2 Nets

The cell's nets are placed as follows. Every port and the inner net te are labelled on metal in the top cell.

| Net | Layer | Where |
|---|---|---|
| vdd | Metal2 | 1.2 um rail over the top heads of the bleed and load rows, dummies included |
| in_p, fb_p | Metal1 | strap 0.8 um below the n heads, joining the inner ends of the two p heads |
| in_n, fb_n | Metal1 | bridge between the two inner n heads |
| out_p | Metal2 | strap between the two p output blocks, over the n blocks |
| out_n | Metal1 | bridge between the two inner load heads |
| tail, vb_tail | Metal1 | collector and base strips of xqt, run out to the right edge of the tail |
| te | Metal2 | emitter plate of xqt down onto the top head of xrt |
| vss | Metal1 | bottom head of xrt to one ptap1 |

The rail carries 9 mA, the two bleeds' 2.5 mA and the two loads' 2 mA, and the macro should feed it from above at both ends. The tail's 4 mA leaves through vss at the ptap1.

## 3 DRC and LVS

`signoff run signoff/aq_tia.toml` gives zero errors in the kit's KLayout deck and an LVS match of 14 devices and 10 ports, and ends SIGNOFF PASS. The six dummies have both ends on vdd, so netgen drops them. The planted fault out_via_missing (tests/faults/tia_out_via_missing.patch) removes the vias of the right-hand out_p block, and LVS catches it in the same run.

The extracted netlist names the devices as given below.

| Schematic | Extracted | Note |
|---|---|---|
| xqt | Xqt | name kept, so probes of xqt work on the extraction |
| xrbp_a, xrbp_b | X12, X15 | renamed, vdd to in_p |
| xrbn_a, xrbn_b | X13, X14 | renamed, vdd to in_n |
| xrcp_a, xrcp_b | X0, X7 | renamed, vdd to out_p |
| xrcn_a, xrcn_b | X11, X18 | renamed, vdd to out_n |
| xrfp_a, xrfp_b | X4, X16 | renamed, out_p to fb_p |
| xrfn_a, xrfn_b | X1, X2 | renamed, out_n to fb_n |
| xrt | X3 | renamed |
| dummies | X5, X6, X8, X9, X10, X17 | vdd to vdd |

## 4 Extracted wiring

The extracted capacitance of each net is given below (signoff extract, Magic, capacitance only, read with `python3 layout/wiring.py build/extracted/aq_tia.spice --nets ...`). Each figure counts every capacitor that touches the net, to ground or to another net.

| Net | Capacitance |
|---|---|
| in_p, in_n | 3.209, 1.955 fF |
| out_p, out_n | 1.851, 1.199 fF |
| fb_p, fb_n | 1.260, 0.598 fF |
| tail, vb_tail | 1.448, 1.629 fF |
| te (inner) | 4.544 fF |

The p nets are larger than the n nets, because only the p halves of a row need a strap. Of in_p, 2.24 fF is to the substrate, 0.49 fF to in_n and 0.40 fF to the bodies of its own two halves. The difference of 1.25 fF between in_p and in_n is a few percent of each input node once aq_core and the route are added.

## 5 Own row

The row tia_wiring holds the largest of in_p, in_n, out_p and out_n to 8 fF. It is one command bench with no corners, since the extraction is the same netlist at every corner, and the run of section 3 gave the figures below.

| Corner | tia_wiring |
|---|---|
| typical | 3.209 fF |
| slow | 3.209 fF |
| fast | 3.209 fF |

## 6 Failures and fixes

The first DRC run of the tail failed on the kit's own npn13G2 Nx = 4 PCell, with 12 CntB.h1 errors (Metal1 enclosure of the collector and base contact bars) and 4 nSDB.e errors (base contacts inside nSD:block). The PCell was not at fault. The deck exempts an HBT that it recognises by the "npn13G2" text and the "E" text over the emitter pin (layer 63/0), and the PCell loader of layout/shapes.py removes every label of a PCell cell. The script puts both texts back into the npn13G2 cell where the PCell drew them, and the device then passes with no change to its shapes.

The first drawing ran the in_p and fb_p straps at 0.25 um below the n heads. That gave 1.65 fF between in_p and in_n and 4.16 fF on in_p. At 0.5, 0.8 and 1.2 um the coupling was 0.78, 0.49 and 0.35 fF and in_p was 3.38, 3.21 and 3.19 fF, so 0.8 um was kept. Moving the in_p strap to Metal2 saved a further 0.11 fF and was not kept.

The split halves first kept the schematic's lengths, and Rf read 511.6 ohm against 514.5 ohm because of the width bias of section 1. The longer halves of section 1 fix it.
