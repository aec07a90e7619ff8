# Bias block, beta-helper loop

## 1 Design

The tail base line vb_tail carries the base current of about 50 mA of tails, so aq_bias drives it from the reference collector through a beta helper (xqhlp, an npn13G2 follower). The loop runs from vb_tail through the reference device xqref and the cascode xqcas to col_ref, and back through the helper to vb_tail. The reference collector is a high-impedance node, and 2 pF on col_ref sets the dominant pole against about 1 pF of tail bases on the line. The helper's emitter leaves the cell as its own port, vb_tail_drive, which the top level joins to vb_tail, so that the loop can be broken there without touching the cell's contents.

## 2 Testbench

Bench `bias_loop` builds the macro from its blocks exactly as circuits/atavist_quad.sp does, with the helper's emitter apart from vb_tail. The line is loaded by every real tail: the four quad tails in aq_bias, both TIA tails and the four buffer tails. iref is 100 µA from vdd, the RF and LO ports idle through their 50 ohm source resistors, the gain codes are at 8 and the offset codes at 0. The loop is broken between the helper's emitter and the line, with Middlebrook's voltage and current injection, and the return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2) from 10 kHz to 100 GHz. A loop that never reaches unity gain would be counted as 180 degrees with a note.

## 3 Results

The figures below are from bench `bias_loop` of the sign-off configuration on the schematic.

| Corner | vb_tail | Helper current | DC loop gain | Phase margin |
|---|---|---|---|---|
| typical | 1.026 V | 0.330 mA | 146 | 91.2 deg |
| slow_cold | 1.087 V | 0.331 mA | 90 | 92.7 deg |
| slow_hot | 1.009 V | 0.408 mA | 103 | 92.0 deg |
| fast_cold | 1.038 V | 0.318 mA | 175 | 91.1 deg |
| fast_hot | 0.954 V | 0.320 mA | 177 | 89.6 deg |

At typical the loop crosses unity near 300 MHz. Between about 5 MHz and 50 MHz the phase holds near -70 deg rather than -90 deg, which points to a pole-zero pair below the crossing. The line pole lies well above the crossing, so the margin stays near 90 deg at every corner against the 45 deg of the specification.

## 4 CPU time

One run is an operating point and two AC sweeps, 3.5 to 4.3 s of CPU (user time of `signoff sim`).
