# Drawn baseband in the macro

## 1 Design

The TIA's resistors and tail (aq_tia), the offset DAC (aq_offset_dac) and the buffer (aq_buffer) are drawn, each by its own gdstk script, and each has its own configuration of kind analog with DRC, LVS and one own row (doc/notes/aq_tia_layout.md, aq_offset_dac_layout.md and aq_buffer_layout.md). signoff/atavist_quad.toml gives all four drawn cells their layout keys, so every locked row runs on the Magic capacitance extractions of aq_core, aq_tia, aq_offset_dac and aq_buffer. aq_bias carries DC only and aq_match holds the inductor models, so both stay schematic.

aq_tia is now a leaf cell holding one channel's bleeds, loads, tail and Rf, with the loop-break ports fb_p and fb_n. The macro joins them to the TIA inputs, and the loop testbench opens them there.

## 2 Routes between blocks

The blocks lost their wire estimates, since their extractions carry their own wiring. The routes between blocks keep theirs, in the subcircuit aq_routes of circuits/atavist_quad.sp, which the macro and every testbench built from blocks instantiate once a channel. The values are the earlier estimates of the same nets, summed over the blocks that each route joins.

| Net | Joins | Estimate |
|---|---|---|
| c_p, c_n | core collectors, TIA bleeds, DAC outputs | 9 fF |
| t_p, t_n | TIA pair collectors, TIA loads, buffer inputs | 8 fF |
| tail | TIA pair emitters, TIA tail | 3 fF |
| if_p, if_n | buffer outputs, pins | 8 fF |

## 3 Figures before and after the drawing

The figures below compare the macro with the three blocks on their schematics (extracted core, `signoff sim` of each bench at each corner, before the layout keys were added) against the sign-off run on the four extractions (`make signoff`). The DAC step and the gain-trim step do not move by more than 0.0004 dB or 0.0001 mV. The IF bandwidth falls by 3.8 to 5.1 %, mostly from the DAC's 8 fF on each TIA input against its earlier 4 fF estimate, and the loop margin by about 1 degree.

| Corner | IF bandwidth | TIA loop margin | DAC step | Largest gain-trim step |
|---|---|---|---|---|
| typical | 14.87 → 14.17 GHz | 91.5 → 90.4° | 3.756 → 3.756 mV | 0.1346 → 0.1344 dB |
| slow_cold | 13.88 → 13.24 GHz | 89.6 → 88.6° | 3.628 → 3.628 mV | 0.1302 → 0.1300 dB |
| slow_hot | 12.31 → 11.73 GHz | 96.1 → 95.1° | 3.620 → 3.620 mV | 0.1214 → 0.1211 dB |
| fast_cold | 18.31 → 17.38 GHz | 87.6 → 86.4° | 3.898 → 3.898 mV | 0.1447 → 0.1445 dB |
| fast_hot | 15.83 → 15.03 GHz | 95.5 → 94.4° | 3.826 → 3.826 mV | 0.1363 → 0.1362 dB |

The conversion gain is 9.30 dB at typical, 7.10 dB at slow_hot and 10.87 dB at fast_cold on the extractions, the figures of the run before the drawing to within 0.01 dB.

## 4 Operating point with the KLU solver

The KLU solver halved the time of conv on the extractions (108.6 s against 172.5 s with the sparse solver, the same figures to the printed digit), so it was tried for every bench. The whole sign-off run then lost the operating point at fast_cold in conv, ifbw, p1db and the model, and on one trim sample at typical. KLU reported a singular matrix in the PTAT core (xbias.pe2) and in the tail mirrors at the first Newton step, and both gmin stepping methods failed after it. A larger pivot threshold (pivrel = 1e-2) and operating-point hints cured the conv deck at fast_cold, but a trim step at typical still failed, where the sparse solver converges from the same state.

The sparse solver is therefore kept. The time that the drawn DAC cost is won back by reducing its extraction instead (doc/notes/aq_offset_dac_layout.md, section 7). The hints stay, because they cut each operating point of the macro from about 3 s to about 1 s (conv at fast_cold, run by hand): benches/macro_nodesets.inc holds the levels of the block testbenches one level down, and `make probes` writes the self-heating nodes of the drawn npn13G2 from the extracted netlists, since the extraction renames parallel devices. In the block testbenches, where the drawn cells sit at the deck's top level, signoff rewrites those names as if they were nets of the flattened cell, and ngspice ignores them. This is listed in signoff/pending as a tool item.

## 5 The planted DAC fault

dac_unit_doubled patched the DAC's schematic to double every unit's width. Once the DAC was drawn, the patched schematic no longer matched the layout, signoff refused the DAC's netlist as no extraction of the cell, and dac_lsb gave no value, which signoff does not count as caught. The fault now removes the second device of the vb_dac diode in aq_bias. The diode then holds four unit fingers against the eight that the DAC cells mirror, so every unit current doubles, and dac_lsb and model_dac_lsb fail at every corner.

## 6 Probes on the extractions

The stress probes name nets, and every inner net of the drawn cells that they read (te of the TIA, col, ktp, ktn, tep and ten of the buffer, s0 to s4 and ref of the DAC) is labelled in its layout. atavist/stress.py fails where a probed net of a drawn cell is missing from its extraction, and ngspice fails a run on a probe of a missing node. The model bench finds the I TIA's Rf devices for its noise check by their nets in the simulated netlist, since the extraction renumbers the two halves of each Rf.
