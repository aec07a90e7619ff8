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

The table gives every row of the specification with its limit and the worst figure of the last whole sign-off run (`signoff run signoff/atavist_quad.toml`), over the five corners and, for the trim rows, four fixed-seed mismatch samples at each corner. All figures are on the schematic. SSB conversion is at 240 GHz LO, 241 GHz RF and 1 GHz IF into 100 ohm.

RESULTS_TABLE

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

CPU_TABLE
