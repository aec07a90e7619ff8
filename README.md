# atavist-quad

atavist-quad is a 240 GHz mixer-first quadrature downconversion macro on IHP SG13G2 for the receive baseband of a sub-THz point-to-point radio. The RF port feeds the emitters of two double-balanced npn13G2 switching quads, one for I and one for Q, with no transconductance stage. The quadrature LO hard-switches the quads, and each quad's collector current goes straight into a differential shunt-feedback TIA that holds all the gain. An emitter-follower buffer drives each IF pair into 100 ohm. A signed 5-bit current-steering DAC at each TIA input trims the output offset, and a 4-bit conductance ladder across each TIA's feedback resistor trims the I/Q gain. Every current is a ratio of one bench reference current.

The whole macro is hand-written SPICE on the kit's devices. The core (both quads, both TIA input pairs and both gain ladders, cell aq_core) is drawn by a gdstk script, passes the kit's KLayout DRC and netgen LVS, and every bench simulates its Magic capacitance extraction. The other blocks are simulated as schematics with estimated wire loads.

## 1 Block diagram

The Q channel is the same as the I channel and shares the RF network. The blocks inside aq_core are drawn as one cell.

```
                  +-------------------- aq_match --------------------+
  rfp, rfn -----> | 27 pH across the port, 19 fF series to each     | --> e_ip, e_in, e_qp, e_qn
  lo_ip, lo_in -> | emitter node; 25 fF series and 10 pH to vb_lo   | --> b_ip, b_in
  lo_qp, lo_qn -> | at each base                                     | --> b_qp, b_qn
                  +--------------------------------------------------+

                 +------------------------- aq_core -------------------------+
  e_i, b_i ----> | quad I --c_ip, c_in--> TIA pair I    ladder I (lad_ip/in) | --> t_ip, t_in
  e_q, b_q ----> | quad Q --c_qp, c_qn--> TIA pair Q    ladder Q (lad_qp/qn) | --> t_qp, t_qn
                 +-----------------------------------------------------------+

  c_ip, c_in, t_ip, t_in --> [aq_tia I: bleeds, loads, tail, Rf] --> [aq_buffer I] --> if_ip, if_in
  c_qp, c_qn, t_qp, t_qn --> [aq_tia Q: bleeds, loads, tail, Rf] --> [aq_buffer Q] --> if_qp, if_qn
  [aq_offset_dac I, Q]   PTAT unit currents steered into c_ip/c_in, c_qp/c_qn

  [aq_bias]  iref --> 4 mA tails at e_ip, e_in, e_qp, e_qn; vb_tail (beta helper on vb_tail_drive)
                      for the TIA and buffer tails; vb_dac for the DAC units; vb_lo for the switch bases
```

Each ladder's input side (lad_*) and the beta helper's emitter (vb_tail_drive) are ports of their cells that the top level joins, so that the loop testbenches can open those loops.

## 2 Results

@@RESULTS@@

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

signoff is a tool that this project needs: it runs the benches over corners and mismatch and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The machine also needs ngspice, make, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`.

On a fresh machine, this draws the core and runs the whole macro at typical on its extraction. It prints the SSB gain, the I/Q phase and the supply power, and writes the I and Q IF outputs to `doc/if_outputs_typical.png`:

    make setup typical

This installs the Python packages and passes the tests, which are the measurement and trim tests followed by `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) runs the same command:

    make setup check

The other targets are listed below.

| Target | Action |
|---|---|
| `make layout` | draws the core into build/gds/aq_core.gds (layout/aq_core.py) |
| `make probes` | extracts the core and writes the switch probes of the benches into build/probes, since extraction numbers the parallel switches |
| `make layout-png` | the picture of the core in doc/aq_core_layout.png |
| `make stress` | the generated stress probes, benches/stress_probes.inc |
| `make tables` | the device tables of tables/, swept in ngspice at typical |
| `make studies` | the sizing studies of studies/, at typical |
| `make offset-coverage` | 40 mismatch samples a process at 27 C and 2.5 V, untrimmed offset against the DAC reach (doc/notes/offset_coverage.md) |

## 5 Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: aq_match, aq_core (drawn), aq_tia (parent), aq_offset_dac, aq_buffer, aq_bias, atavist_quad (top) |
| layout/ | the gdstk script of the core, the kit PCells it places, the layout picture and the wiring bench |
| models/ | the lumped inductor with a Q of 15 at 240 GHz, since the kit has none |
| benches/ | ngspice decks: conv, ifbw, p1db, tia_loop, dac, gain_step, bias_loop, startup, the shared macro fixture, the block nodesets, the generated stress probes, and the studies |
| atavist/ | measurements (`measure.py`, `post.py`), the trim module and its bench, the offset-coverage bench, the stress and switch probe generators, the plot |
| tables/ | npn13G2 and sg13_hv device tables and their generator |
| studies/ | configurations of the sizing studies, the crossed corners and the offset coverage |
| signoff/ | the sign-off configurations of the macro (models) and of the drawn core (analog), the locked limits and the pending list |
| tests/ | measurement, trim and generator tests; tests/cases/ holds inputs written here, tests/faults/ the planted faults |
| doc/ | the design review table, the design notes and the layout picture |

## 6 CPU time

@@CPU@@
