# atavist-quad

atavist-quad is a 240 GHz mixer-first quadrature downconversion macro on IHP SG13G2 for the receive baseband of a sub-THz point-to-point radio. The RF port feeds the emitters of two double-balanced npn13G2 switching quads, one for I and one for Q, with no transconductance stage. The quadrature LO hard-switches the quads, and each quad's collector current goes straight into a differential shunt-feedback TIA that holds all the gain. An emitter-follower buffer drives each IF pair into 100 ohm. A signed 5-bit current-steering DAC at each TIA input trims the output offset, and a 4-bit conductance ladder across each TIA's feedback resistor trims the I/Q gain. Every current is a ratio of one bench reference current.

A pd input powers the macro down. A header switch then opens the internal supply, which is held at ground, and an iref-good detector holds the macro down until the reference current is near its working value, so the supply and the reference may come up in either order. While pd is low, the reference must not fall to zero in less than 1 µs (doc/datasheet.rst, section 4.1).

The whole macro is hand-written SPICE on the kit's devices. Four of its blocks are drawn, each by its own gdstk script: the core (both quads, both TIA input pairs and both gain ladders, cell aq_core), the TIA's resistors and tail (aq_tia), the offset DAC (aq_offset_dac) and the buffer (aq_buffer). Each passes the kit's KLayout DRC and netgen LVS, and every bench simulates their Magic capacitance extractions. The bias block (aq_bias) and the power-down block (aq_power) carry DC alone and the RF and LO networks (aq_match) hold the project's inductor model, so these stay schematic, and the routes between blocks carry estimated wire loads.

## 1 Block diagram

The Q channel is the same as the I channel and shares the RF network. aq_core, aq_tia, aq_offset_dac and aq_buffer are drawn cells.

```
                  +-------------------- aq_match --------------------+
  rfp, rfn -----> | 27 pH across the port, 27 fF series to each     | --> e_ip, e_in, e_qp, e_qn
  lo_ip, lo_in -> | emitter node; 55 fF series and 8 pH to vb_lo    | --> b_ip, b_in
  lo_qp, lo_qn -> | at each base                                     | --> b_qp, b_qn
                  +--------------------------------------------------+

                 +------------------------- aq_core -------------------------+
  e_i, b_i ----> | quad I --c_ip, c_in--> TIA pair I    ladder I (lad_ip/in) | --> t_ip, t_in
  e_q, b_q ----> | quad Q --c_qp, c_qn--> TIA pair Q    ladder Q (lad_qp/qn) | --> t_qp, t_qn
                 +-----------------------------------------------------------+

  c_ip, c_in, t_ip, t_in --> [aq_tia I: bleeds, loads, tail, Rf] --> [aq_buffer I] --> if_ip, if_in
  c_qp, c_qn, t_qp, t_qn --> [aq_tia Q: bleeds, loads, tail, Rf] --> [aq_buffer Q] --> if_qp, if_qn
  [aq_offset_dac I, Q]   unit currents (two thirds PTAT, a third iref) steered into c_ip/c_in, c_qp/c_qn

  [aq_bias]  iref --> 2.5 mA tails (at 27 C, falling with T) at e_ip, e_in, e_qp, e_qn; vb_tail (beta helper on vb_tail_drive)
                      for the TIA and buffer tails; vb_dac for the DAC units; vb_lo for the switch bases

  [aq_power] vdd --> 16 mm header --> vddi, the supply of every other block
             pd, iref --> iref-good detector and header gate drive (slow wake, vddi held at vss when down)
```

Each ladder's input side (lad_*), the far end of each Rf (fb_p, fb_n of aq_tia) and the beta helper's emitter (vb_tail_drive) are ports of their cells that the top level joins, so that the loop testbenches can open those loops.

## 2 Results

The datasheet, doc/datasheet.rst, gives the operating conditions, the margins, the curves, the behavioural model, the trim over mismatch with its QPSK EVM, and the layout.

The table gives every row of the specification with its limit and the worst figure of one whole sign-off run (the fresh-clone `.ci/run` of section 6, which calls `signoff run` on every configuration), over the five corners and, for the trim rows, four fixed-seed mismatch samples at each corner. Every figure is from the macro on the Magic capacitance extractions of aq_core, aq_tia, aq_offset_dac and aq_buffer, with aq_bias, aq_power and aq_match on their schematics, and the model rows come from the model bench of the same run. aq_power's devices come first in the netlist, so every change to aq_power draws every mismatch sample anew, and the trim rows' samples are not the chips of the runs before the present iref-good detector. The quad tails over rsil kept that draw. signoff's own report calls this netlist "schematic", since its configuration is of kind models. SSB conversion is at 240 GHz LO, 241 GHz RF and 1 GHz IF into 100 ohm. atavist_quad ended SIGNOFF PASS, with all 28 rows that gate met and all four planted faults caught.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, Q phase relative to I | 85 to 95° | 89.71° | typical | met |
| function, Q phase relative to I | 80 to 100° | 89.53° | fast_cold | met |
| gain_typical, SSB conversion gain | ≥ 7 dB | 9.27 dB | typical | met |
| gain, SSB conversion gain | ≥ 4 dB | 6.59 dB | slow_hot | met |
| if_bandwidth, IF 3-dB bandwidth | ≥ 8 GHz | 11.7 GHz | slow_hot | met |
| p1db, input 1 dB compression | ≥ −12 dBm | −10.29 dBm | fast_cold | met |
| imbalance_after_trim | ≤ 0.3 dB | 0.115 dB | slow_cold, sample 2 | met |
| offset_after_trim | ≤ 10 mV | 6.65 mV | fast_cold, sample 4 | met |
| power, supply power with LO on | ≤ 200 mW | 103.8 mW | typical | met |
| emitter_headroom, standing over RF emitter current at P1dB | ≥ 1 | 1.14 | slow_hot | met |
| vce_max, highest V_CE of any npn13G2 | ≤ 1.6 V | 1.36 V | fast_hot | met |
| mos_rating, highest voltage across any sg13_hv MOS | ≤ 3.3 V | 2.63 V | fast_hot | met |
| tia_stability, TIA loop phase margin (codes 0, 8, 15) | ≥ 45° | 86.6° | fast_cold | met |
| bias_stability, beta-helper loop phase margin | ≥ 45° | 89.6° | fast_hot | met |
| startup, PTAT current after the power-on ramp over its biased value | 0.95 to 1.05 | 1.000 | every corner | met |
| startup_vce, highest V_CE during the ramp | ≤ 1.6 V | 1.43 V | slow_cold | met |
| dac_lsb, offset DAC step at the output | ≤ 4 mV | 3.89 mV | fast_cold | met |
| gain_trim_step, largest gain-trim step | ≤ 0.15 dB | 0.145 dB | fast_cold | met |
| model_agreement, model against transistors | ≤ 0.5 dB | 0.057 dB | slow_hot | met (model bench) |
| imbalance_before_trim (printed) | none | 0.001 to 0.220 dB | all corners and samples | printed |
| noise_figure (stretch, model estimate from .noise) | ≤ 14 dB | 15.9 dB | slow_hot | missed at slow_hot, 11.2 to 13.5 dB elsewhere, listed |
| phase_error (stretch) | ≤ 3° | 0.47° | fast_cold | met |
| trim_draw_steady (own row) | = 1 | 1 | every corner and sample | met |
| model_dac_lsb, DAC step in the model (own row) | ≤ 4 mV | 3.89 mV | fast_cold | met (model bench) |
| offset_move, move of the untrimmed offset from 27 C and 2.5 V to the corner (own row) | ≤ 8 mV | 6.50 mV | fast_cold, sample 4 | met |
| rf_return, RF port reflection at 241 GHz (own row) | ≤ −10 dB | −10.56 dB | slow_hot | met |
| pd_current, current into vdd powered down (own row) | ≤ 10 µA | 0.19 µA | fast_hot | met |
| pd_vce_max, highest V_CE in power-down, wake and late iref (own row) | ≤ 1.6 V | 1.46 V | slow_cold | met |
| pd_mos_vmax, highest MOS voltage over the same runs (own row) | ≤ 3.3 V | 2.68 V | fast_cold | met |
| wake_time, pd falling to settled tails and IF levels (own row) | ≤ 750 ns | 652 ns | fast_hot | met |
| iref_vce_max, highest V_CE with vdd up and pd low while iref is swept and ramped (own row) | ≤ 1.6 V | 1.52 V | fast_hot | met |

The best figures over the corners are 11.28 dB of gain (fast_cold), 17.3 GHz of bandwidth (fast_cold) and −5.89 dBm of P1dB (slow_hot). The phase comes from ideal quadrature LO sources at the bench, so it shows the macro's own quadrature, and its 0.25 to 0.47° of error comes from the drawn cells and the front end. The planted faults of the macro (a swapped Q LO pair, a vb_dac diode that lost half its fingers, which doubles the DAC unit current and fails dac_lsb on the transistors and model_dac_lsb in the model, and the bias block joined to the ungated supply, which fails pd_current) were caught in the same run. The model now takes every parameter from block runs of its own and is judged against a separate whole-macro run (doc/notes/model_blocks.md). Its gain agrees within 0.057 dB, while its bandwidth (6.2 to 6.9 % high) and its P1dB at the slow corners (0.53 dB high at slow_hot, 0.81 dB at slow_cold) miss the aim of 5 % and 0.5 dB and are listed.

The offset trim is judged over mismatch as well as on CI's four seeds. `make offset-coverage` (40 samples a process at 27 C and 2.5 V, extracted core with the TIA, DAC and buffer on their schematics, not repeated on their extractions) gives an untrimmed offset sigma of 14.40 mV (tt), 16.78 mV (ss) and 14.78 mV (ff) against a DAC reach of at least 55.4, 54.2 and 56.7 mV, so the reach is 3.84, 3.23 and 3.84 sigma. Run again on the design with all four extractions and power-down, it gives 14.73, 16.91 and 15.55 mV, so 3.64, 3.11 and 3.51 sigma (doc/notes/offset_coverage.md, section 6). Run again on the netlist with the present iref-good detector, which draws every sample anew, it gives 14.83, 17.28 and 15.03 mV against a reach of at least 54.1, 53.1 and 55.4 mV, so 3.65, 3.07 and 3.68 sigma, and every channel lies inside the reach at 27 C (the same note and section). With the quad tails over rsil, which keep that draw, it gives 14.77, 16.61 and 15.12 mV against 54.1, 53.1 and 55.4 mV, so 3.66, 3.19 and 3.66 sigma, again with every channel inside the reach. A second draw at ss gave 16.30 mV, and the trim bench on eight samples of that draw at typical, slow_cold and slow_hot kept at most 7.17 mV after trim (doc/notes/offset_coverage.md, section 6, and doc/notes/quad_offset.md, section 7). The codes are found at 27 C and 2.5 V and held, so the offset's own move over temperature counts too. `make offset-drift` runs the same 40 samples a process, finds the codes as the trim module does and holds them at −20 C and 85 C on the process's supply. It gives 2.27 and 2.50 mV rms of move to −20 and 85 C on tt, 1.88 and 2.08 mV on ss and 2.90 and 3.13 mV on ff, and the offset after trim stays within 8.84 mV in all 480 reads. The own row offset_move holds the move of CI's samples at 8 mV (doc/notes/offset_drift.md). The quad switches' base-emitter capacitance mismatch weakens with temperature against their V_BE mismatch, so the quad tails run over rsil emitter resistors and fall by about 0.23 % per K, which holds the own quad's part. The design that got there is recorded in doc/notes/offset_sources.md: the untrimmed offset comes from the switches of both quads (the other quad's part through the shared RF nodes), so the quad tails went from 4 to 2.5 mA, the LO networks moved toward a match, and the DAC unit was made to track Z_T over the corners (doc/notes/dac_reach.md, section 5). Rf then rose from 478 to 514 ohm for the gain.

Each drawn cell has its own configuration of kind analog, with the results below from the same run. Every DRC was clean and every LVS matched. The layouts are shown in doc/NAME_layout.png.

| Configuration | LVS match | Own row | Figure | Planted layout fault | Verdict |
|---|---|---|---|---|---|
| signoff/aq_core.toml | 124 devices, 32 ports | collector_wiring ≤ 15 fF | 15.14 fF, listed after three drawings | missing ladder via, caught | OPEN |
| signoff/aq_tia.toml | 14 devices, 10 ports | tia_wiring ≤ 8 fF | 3.21 fF | missing out_p vias, caught | PASS |
| signoff/aq_offset_dac.toml | 17 devices, 10 ports | dac_dnl ≤ 0.5 LSB, 16 samples a corner | 0.378 LSB (slow) | unit wired to the wrong cell, caught | PASS |
| signoff/aq_buffer.toml | 11 devices, 7 ports | buffer_gain ≥ −2.0 dB | −1.72 dB (slow) | none | PASS |

The macro simulates the DAC from a reduced copy of its extraction, with each cell's units merged and the floating nodes of its divider bars taken out exactly, because the drawn units and those nodes doubled the time of every macro transient (doc/notes/aq_offset_dac_layout.md, section 7). signoff holds the copy to the schematic and to Magic's capacitance. Drawing the TIA, DAC and buffer moved the IF bandwidth down by 3.8 to 5.1 % and the TIA loop margin by about 1°, and left the gain, the DAC step and the gain-trim step where they were (doc/notes/baseband_layout.md, section 3).

The corners are typical (tt, 2.5 V, 27 C), slow_cold (ss, 2.375 V, −20 C), slow_hot (ss, 2.375 V, 85 C), fast_cold (ff, 2.625 V, −20 C) and fast_hot (ff, 2.625 V, 85 C), with the kit's wcs resistors, capacitors and HBTs at the slow corners and bcs at the fast ones. Each block's shortest bench was also run at the crossings of these ranges, and conv again on the built design (doc/notes/crossed_corners.md, section 4). The least gain of the crossings is 4.92 dB, with ss devices and bcs resistors and capacitors at 85 C and 2.375 V. Rows and cases that are not met, and parts that are not built, are listed in `signoff/pending` with their reasons.

## 3 Ports

The macro has the following ports (circuits/atavist_quad.sp).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.5 V ±5 %, ground |
| rfp, rfn | input | RF, 100 ohm differential, ac-coupled inside |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO, +3 dBm per pair, each pair 100 ohm differential, ac-coupled inside, LO_Q lagging LO_I by 90° |
| if_ip, if_in, if_qp, if_qn | output | IF, dc-coupled, each pair into 100 ohm differential |
| iref | input | reference current, 100 µA into the macro, before or after vdd; removed over 1 µs or more, or after pd |
| offs_i4..0, offs_q4..0 | input | offset codes, two's complement, 0 V or vdd; a positive code raises if_p − if_n |
| gain_i3..0, gain_q3..0 | input | gain codes, binary, code 8 at the centre; a higher code gives higher gain |
| pd | input | power-down, vdd to power down and 0 V in operation; it must be driven |

## 4 Getting started

signoff is a tool that this project needs: it runs the benches over corners and mismatch and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The machine also needs ngspice, make, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, this draws and extracts the four drawn cells and runs the whole macro at typical on their extractions. It prints the SSB gain, the I/Q phase, the supply power and the RF port reflection, and writes the I and Q IF outputs to `build/if_outputs_typical.png`:

    make setup typical

This installs the Python packages and passes the tests, which are the measurement and trim tests followed by `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) runs the same command:

    make setup check

The other targets are listed below.

| Target | Action |
|---|---|
| `make layout` | draws the four drawn cells into build/gds (layout/aq_core.py, aq_tia.py, aq_offset_dac.py, aq_buffer.py); `make layout-NAME` draws one |
| `make probes` | extracts the drawn cells, writes the switch probes and self-heating hints of the benches into build/probes from the extractions, since extraction numbers parallel devices, and writes the DAC's reduced netlist into build/merged (atavist/parallel.py) |
| `make layout-png` | the pictures of the drawn cells in doc/NAME_layout.png; `make layout-png-NAME` makes one |
| `make stress` | the generated stress probes, benches/stress_probes.inc |
| `make tables` | the device tables of tables/, swept in ngspice at typical |
| `make studies` | the sizing studies of studies/, at typical |
| `make offset-coverage` | 40 mismatch samples a process at 27 C and 2.5 V, untrimmed offset against the DAC reach (doc/notes/offset_coverage.md) |
| `make offset-drift` | the same 40 samples a process: offset codes found at 27 C and 2.5 V, then the untrimmed offset's move and the offset with the codes held at −20 C and 85 C on the process's supply (doc/notes/offset_drift.md) |
| `make spreads` | the untrimmed imbalance and I/Q phase of the last sign-off run's trim samples into tables/spreads.json (offset-coverage adds the offsets) |
| `make evm` | trims 40 mismatch instances of the typical model and records their QPSK EVM in build/evm |
| `make datasheet-plots` | the datasheet's curves and the IF output picture in build/datasheet/plots, from the last sign-off run, the EVM and study_lo_power at the five corners |

## 5 Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: aq_match, aq_core (drawn), aq_tia (drawn), aq_offset_dac (drawn), aq_buffer (drawn), aq_bias, aq_power, atavist_quad (top, with the route estimates between blocks) |
| layout/ | one gdstk script a drawn cell, the kit PCells each places (NAME.pcells), the shared layers and drawing frame, the picture script and the wiring bench |
| models/ | the lumped inductor with a Q of 15 at 240 GHz, since the kit has none |
| benches/ | ngspice decks: conv, ifbw, p1db, tia_loop, dac, gain_step, bias_loop, startup, powerdown, pd_states, iref_sweep, the drawn cells' own benches (dac_cell, buffer_cell), the shared macro fixture, the model's block decks, the block, macro and power-down nodesets, the generated stress probes, and the studies |
| atavist/ | measurements (`measure.py`, `post.py`), the trim module and its bench, the behavioural model and its bench, the spreads and EVM of trimmed model instances, the datasheet curves, the offset-coverage, offset-drift and offset-source benches, the stress and switch probe generators, the DAC's extraction reduction, the plot |
| tables/ | npn13G2 and sg13_hv device tables and their generator, and the measured mismatch spreads (tables/spreads.json, written by atavist/spreads.py) |
| studies/ | configurations of the sizing studies, the crossed corners and the offset coverage |
| signoff/ | the sign-off configurations of the macro (models) and of each drawn cell (analog: aq_core, aq_tia, aq_offset_dac, aq_buffer), the locked limits and the pending list |
| tests/ | measurement, trim and generator tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | the datasheet and its curves, the design review table, the design notes and the layout pictures |

## 6 CPU time

The cost of CI is counted in CPU-minutes and in conv runs, the user CPU time of the whole `.ci/run` over the ngspice time of conv at typical in the same run, which compares across machines. The whole `.ci/run` on a fresh clone of commit 79d6032 (the quad tails over rsil) with an empty HOME, including the installs, the 340 tests and the five sign-off configurations, took 12.3 minutes of wall time and 74.0 CPU-minutes of user time on a machine with 8 cores, with nothing else running (`/usr/bin/time -v bash .ci/run`). conv at typical took 69.7 s of ngspice in that run, so the whole run cost 63.7 conv runs. It exited with 0, and its figures and verdicts are those of section 2. The run before it, on commit d1b8d61 (the present iref-good detector and bench iref_sweep), took 16.5 minutes, 100.3 CPU-minutes and 49.8 conv runs, with conv at typical at 120.8 s, and two later runs on the same design took 87.7 and 88.3 CPU-minutes and 64.3 and 59.3 conv runs. iref_sweep took 20 to 47 s a corner of the run on d1b8d61.

On the design before the present detector, four fresh-clone runs on commits 8e48f20, 5377649, 7c17ddb and 7299fad took 154.0 to 186.7 CPU-minutes and 58.9 to 69.6 conv runs, with conv at typical at 133.7 to 184.0 s, on the same machine. The count moves with conv's own time as much as with the total. A machine with 2 cores would need about 37 to 94 minutes for the CPU time of these runs, against CI's 120.

Before power-down and the cuts below, four fresh-clone runs of the drawn baseband on the same machine took 173.8 to 222.8 CPU-minutes, 75 to 89 conv runs, with conv at typical at 138.8 to 157.8 s. The machine ran conv 17 to 33 % slower in those runs, which is why the CPU-minutes fell less than the conv runs. The plan's budget after power-down is 50 conv runs. The four runs before the present detector missed it by 9 to 20, the run on d1b8d61 met it by 0.2, and the runs since missed it by 9 to 14 with fewer CPU-minutes, because conv itself ran faster, so ci_cost stays listed in signoff/pending.

The CPU time of each bench in the run on commit 8e48f20 is given below. The figures are the ngspice time in each run's log, taken while the run kept all 8 cores busy, on the extractions of the four drawn cells.

| Bench | Runs | s each, in the run | Total, min | Conv runs |
|---|---|---|---|---|
| trim, 4 samples, each sample's trim found at one corner of its process | 12 | 279 to 354 | 66.5 | 21.7 |
| trim, the other corner of ss and ff, trim shared | 8 | 130 to 207 | 21.5 | 7.0 |
| p1db, 3 power steps in one transient | 5 | 303 to 391 | 28.0 | 9.1 |
| model, block runs, the quads' transient and the whole-macro check | 5 | 183 to 252 | 17.6 | 5.7 |
| conv | 5 | 184 to 222 | 16.8 | 5.5 |
| ifbw | 5 | 193 to 227 | 16.9 | 5.5 |
| tia_loop, dac, gain_step, bias_loop | 20 | 1.5 to 67 | 4.7 | 1.5 |
| powerdown | 5 | 22 to 27 | 2.0 | 0.7 |
| startup | 5 | 8 to 16 | 0.9 | 0.3 |
| pd_states, model_dac | 10 | 1.6 to 9.9 | 1.0 | 0.3 |
| faults (conv at typical, dac, model_dac and pd_states at every corner) | 16 | | 143 s of wall time | |

Four cuts were made with power-down, each checked against the earlier bench on the same samples or runs. The trim sample's offset search reads its last two codes from its own trials, and its run after trim settles for 0.3 ns (doc/notes/ci_cost.md, section 6). Each sample's trim at 27 C and 2.5 V is found once for the two corners of its process and shared through build/trim_shared (section 7). The model bench steps the quads through two powers and hints its blocks deck at its own operating point (doc/notes/model_blocks.md, section 4). The compression bench reads its compressed steps over half an IF period (doc/notes/ci_cost.md, section 8). The make targets outside CI took about 5 CPU-minutes each for study_lo_power at a corner (`datasheet-plots` runs five), a few seconds for `spreads` and `evm`, about 5 to 12 CPU-minutes a process for `make offset-coverage`, and 71 to 86 CPU-minutes a process for `make offset-drift`.
