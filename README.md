# atavist-quad

atavist-quad is a 240 GHz mixer-first quadrature downconversion macro on IHP SG13G2 for the receive baseband of a sub-THz point-to-point radio. The RF port feeds the emitters of two double-balanced npn13G2 switching quads, one for I and one for Q, with no transconductance stage. The quadrature LO hard-switches the quads, and each quad's collector current goes straight into a differential shunt-feedback TIA that holds all the gain. An emitter-follower buffer drives each IF pair into 100 ohm. A signed 5-bit current-steering DAC at each TIA input trims the output offset, and a 4-bit conductance ladder across each TIA's feedback resistor trims the I/Q gain. Every current is a ratio of one bench reference current.

The whole macro is hand-written SPICE on the kit's devices. Every figure below comes from the schematic; no block is drawn yet.

## 1 Block diagram

The Q channel is the same as the I channel and shares the RF network.

```
                  +-------------------- aq_match --------------------+
  rfp, rfn -----> | 27 pH across the port, 19 fF series to each     | --> e_ip, e_in, e_qp, e_qn
  lo_ip, lo_in -> | emitter node; 25 fF series and 16 pH to vb_lo   | --> b_ip, b_in
  lo_qp, lo_qn -> | at each base                                     | --> b_qp, b_qn
                  +--------------------------------------------------+

  e_i, b_i --> [aq_quads, I] --c_ip, c_in--> [aq_tia I: Rf || aq_gain_ladder] --> [aq_buffer I] --> if_ip, if_in
  e_q, b_q --> [aq_quads, Q] --c_qp, c_qn--> [aq_tia Q: Rf || aq_gain_ladder] --> [aq_buffer Q] --> if_qp, if_qn
                                   ^
              [aq_offset_dac I, Q] +  PTAT unit currents steered into c_ip/c_in, c_qp/c_qn

  [aq_bias]  iref --> 4 mA tails at e_ip, e_in, e_qp, e_qn; vb_tail for the TIA and buffer tails;
                      vb_dac for the DAC units; vb_lo for the switch bases
```

## 2 Results

The table gives every row of the specification with its limit and the worst figure of the last whole sign-off run (`signoff run signoff/atavist_quad.toml`, called by `.ci/run` on a fresh clone), over the five corners and, for the trim rows, four fixed-seed mismatch samples at each corner. All figures are on the schematic. SSB conversion is at 240 GHz LO, 241 GHz RF and 1 GHz IF into 100 ohm.

The rows and their worst figures are listed below.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical, Q phase relative to I | 85 to 95° | 90.00° | typical | met |
| function, Q phase relative to I | 80 to 100° | 89.99° | fast_cold | met |
| gain_typical, SSB conversion gain | ≥ 7 dB | 9.18 dB | typical | met |
| gain, SSB conversion gain | ≥ 4 dB | 6.88 dB | slow_hot | met |
| if_bandwidth, IF 3-dB bandwidth | ≥ 8 GHz | 12.4 GHz | slow_hot | met |
| p1db, input 1 dB compression | ≥ −12 dBm | −9.60 dBm | fast_cold | met |
| imbalance_after_trim | ≤ 0.3 dB | 0.097 dB | slow_hot, sample 2 | met |
| offset_after_trim | ≤ 10 mV | 5.24 mV | fast_cold, sample 4 | met |
| power, supply power with LO on | ≤ 200 mW | 118.1 mW | typical | met |
| emitter_headroom, standing over RF emitter current at P1dB | ≥ 1 | 1.88 | slow_hot | met |
| vce_max, highest V_CE of any npn13G2 | ≤ 1.6 V | 1.38 V | fast_hot | met |
| mos_rating, highest voltage across any sg13_hv MOS | ≤ 3.3 V | 2.63 V | fast_cold | met |
| tia_stability, TIA loop phase margin | ≥ 45° | 106.5° | fast_cold | met |
| dac_lsb, offset DAC step at the output | ≤ 4 mV | 3.86 mV | fast_hot | met |
| gain_trim_step, largest gain-trim step | ≤ 0.15 dB | 0.139 dB | fast_cold | met |
| model_agreement, model against transistors | ≤ 0.5 dB | not measured | | pending, the model is not built |
| imbalance_before_trim (printed) | none | 0.001 to 0.312 dB | all corners and samples | printed |
| noise_figure (stretch, model) | ≤ 14 dB | not measured | | pending, the model is not built |
| phase_error (stretch) | ≤ 3° | 0.011° | fast_cold | met |
| trim_draw_steady (own row) | = 1 | 1 | every corner and sample | met |

The best figures over the corners are 10.6 dB of gain (fast_cold), 18.4 GHz of bandwidth and −5.9 dBm of P1dB. The phase and phase error come from ideal quadrature LO sources at the bench, so they show the macro's own quadrature only. Both planted faults (a swapped Q LO pair, a doubled DAC unit current) were caught by signoff's faults check in the same run.

The corners are typical (tt, 2.5 V, 27 C), slow_cold (ss, 2.375 V, -20 C), slow_hot (ss, 2.375 V, 85 C), fast_cold (ff, 2.625 V, -20 C) and fast_hot (ff, 2.625 V, 85 C), with the kit's wcs resistors, capacitors and HBTs at the slow corners and bcs at the fast ones. Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their reasons.

## 3 Ports

The macro has the following ports (circuits/atavist_quad.sp).

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.5 V ±5 %, ground |
| rfp, rfn | input | RF, 100 ohm differential, ac-coupled inside |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO, +3 dBm per pair, each pair 100 ohm differential, ac-coupled inside, LO_Q lagging LO_I by 90° |
| if_ip, if_in, if_qp, if_qn | output | IF, dc-coupled, each pair into 100 ohm differential |
| iref | input | reference current, 100 µA into the macro; it must be present before vdd passes 1.6 V |
| offs_i4..0, offs_q4..0 | input | offset codes, two's complement, 0 V or vdd; a positive code raises if_p − if_n |
| gain_i3..0, gain_q3..0 | input | gain codes, binary, code 8 at the centre; a higher code gives higher gain |

## 4 Getting started

signoff is a tool that this project needs: it runs the benches over corners and mismatch and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The machine also needs ngspice, make and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, this runs the whole macro at typical. It prints the SSB gain, the I/Q phase and the supply power, and writes the I and Q IF outputs to `doc/if_outputs_typical.png`:

    make setup typical

This installs the Python packages and passes the tests, which are the measurement and trim tests followed by `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) runs the same command:

    make setup check

Other targets are `make tables` (the device tables of `tables/`, swept in ngspice at typical), `make stress` (the generated stress probes of `benches/p1db.sp`) and `make studies` (the sizing studies of `studies/`, at typical).

## 5 Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: aq_match, aq_quads, aq_tia (parent), aq_tia_pair, aq_gain_ladder, aq_offset_dac, aq_buffer, aq_bias, atavist_quad (top) |
| models/ | the lumped inductor with a Q of 15 at 240 GHz, since the kit has none |
| benches/ | ngspice decks: conv, ifbw, p1db, tia_loop, dac, gain_step, the shared macro fixture, and the studies |
| atavist/ | measurements (`measure.py`, `post.py`), the trim module and its bench, the stress probe generator, the plot |
| tables/ | npn13G2 and sg13_hv device tables and their generator |
| studies/ | configurations of the sizing studies |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement and trim tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | the design review table and the design notes |

## 6 CPU time

The CPU time of each bench is given below beside the plan's budget. The figures for one run are the user time of `signoff sim` at typical (p1db and trim) or the ngspice analysis time in the run's log of a whole sign-off run (the others). One ngspice thread serves each run.

| Bench | Runs | CPU-min each | CPU-min | Plan, CPU-min |
|---|---|---|---|---|
| conv | 5 | 1.2 to 1.5 | 6.8 | 7.5 |
| ifbw | 5 | 0.8 to 1.4 | 5.8 | 7.5 |
| p1db, 8 power steps | 5 | 7.2 | 36 | 40 |
| trim, 4 samples | 20 | 5.2 | 104 | 120 |
| tia_loop, dac, gain_step | 15 | under 0.1 | 1 | 4.5 |
| faults (conv and dac at every corner) | 10 | 1.2 and under 0.1 | 7 | 10 |
| model | | | not built | 20 |

The last whole run of `.ci/run`, on a fresh clone with an empty HOME and 8 cores, took 25.6 minutes and 171 CPU-minutes, of which the sign-off run took about 24 minutes. This is against the plan's estimate of 27 minutes and the 30 minute aim. The trim samples set the wall time, since the twenty of them fill the cores for most of the run. A machine with 2 cores would take about an hour and a half.
