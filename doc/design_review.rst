.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that answer them
.. ------------------------------------------------------------------------------

==========================
atavist-quad design review
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan alone. Their nine findings are
listed below with the fix that was made and the test or run that covers each
one. Every figure names its bench, corner and netlist. The runs of sections 1
and 2 were made on the schematic before the core was drawn; sections 3 to 5
give the runs on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Emitter input resistance of 25 to 33 ohm, not 12 ohm, costs the typical gain row.
     - blocking
     - Switch size and tail chosen from a quad-cell study; the RF network matches the measured Z_e.
     - ``study_quad_cell`` (studies/front.toml) at typical and slow_hot for Nx = 2 and 4 and 3.5 and 5 mA: Re Z_e 14 to 23 ohm, below the feared range (doc/notes/quad_cell_study.md). Then ``conv`` over the corners: 9.2 dB at typical against 7 dB, and 6.9 dB at slow_hot, the least, against 4 dB.
   * - R2
     - A resistor bleed divides the feedback, so the TIA loop gain is about 4 and Z_T is low.
     - major
     - The degenerated PMOS bleed of the fix was tried and dropped (its drain capacitance puts a pole near 5 GHz, second review case S1). The rppd bleed stays, and Z_T is set with Rf against the bleed's division; the loop gain is low by design and the margin is large.
     - ``tia_loop`` prints dc_loop_gain, zt_ohm and zin_ohm beside the phase margin: 1.80, 291 ohm and 40 ohm at typical, 1.62, 308 ohm and 47 ohm at slow_hot (doc/notes/tia_loop.md, tia_bleed.md). The least margin is 106.5 degrees at fast_cold.
   * - R3
     - A collector resistor per follower lets the buffer pass 1.6 V V_CE as a follower cuts off.
     - blocking
     - One shared rppd feeds both followers. A 30 ohm rppd in each tail collector was added after the swing bench showed the tails at 1.60 V at fast_hot.
     - ``study_buffer_swing`` (studies/baseband.toml): 1.18 V at slow_cold, 1.46 V at fast_hot on the tails (doc/notes/buffer_swing.md). ``p1db`` prints vce_max_v over every npn13G2 of the macro at every corner (vce_max row).
   * - R4
     - The emitter node cannot follow the LO, so both switches are off for part of each period.
     - major
     - Small series capacitors, 4 mA tails, and a base swing of 0.22 V peak, chosen above the plan's 0.2 V for the offset (S3).
     - ``study_emitter_node`` (studies/front.toml): with the final 16 pH LO inductors the both-off share is 4.7 % at typical, 2.0 % at slow_cold, 0 % at slow_hot and 18.9 % at fast_cold, under the 20 % at which a return is added (doc/notes/emitter_node.md, quad_offset.md). The fallback return is not needed, with little margin at fast_cold. On the drawn core the LO inductors are 10 pH and the share is 18.8 % at fast_cold (D4).
   * - R5
     - The IF bench stops below the corner and the CM loop has no crossing, so both rows fail on a good design.
     - blocking
     - ``ifbw`` runs 48 tones up to 48 GHz IF and prints a bound where no corner is found. ``tia_loop`` counts a loop without a crossing as 180 degrees and prints its peak gain.
     - tests/test_measure.py: one-pole corner, a corner beyond the data (bound), a two-pole loop of known margin, a loop without crossing, undecided and positive-feedback loops, garbled input.
   * - R6
     - With iref late, tails see about 2.1 V V_CE with an open base during power-up.
     - major
     - Every npn base line is tied to vss through a resistor, vb_lo comes from an rppd divider that needs no iref, each quad emitter node has a 20 kohm bleed. The datasheet required iref before vdd passes 1.6 V, until power-down's iref-good detector took that rule out (P1, H1).
     - ``study_power_up`` (studies/bias.toml) at fast_hot and slow_cold with iref 200 ns after vdd: once iref is present every npn13G2 stays under 1.6 V. Before iref the beta helper and the TIA and buffer tails reach 2.25 to 2.36 V with their bases resistor-tied (doc/notes/bias_power_up.md). This case is now closed by the iref-good detector, and ``powerdown`` with iref 200 ns late keeps every npn13G2 under 1.47 V (row pd_vce_max); power_up_stress has left signoff/pending. The bench ``startup`` (V3) shows every npn13G2 under 1.35 V at every corner while iref rises with vdd.
   * - R7
     - Headroom judged at -12 dBm, or from the raw emitter peak, reads wrongly.
     - major
     - ``p1db`` takes the ratio at the last step below the measured P1dB, from the 241 GHz component of the emitter current over whole IF periods.
     - tests/test_measure.py (two-tone current with 480 GHz ripple, known 241 GHz amplitude). ``p1db`` at every corner (emitter_headroom row).
   * - R8
     - The kit's 10 % area sigma makes the untrimmed offset about 3 times the plan's.
     - blocking
     - Quad switches from four instances, TIA pair from four a side, followers from two; Z_T lowered so that the quads' offset shrinks against the DAC range; PTAT DAC unit (doc/notes/quad_offset.md, dac_first_cut.md).
     - ``trim`` prints each sample's untrimmed offset, codes and saturation. Over the five corners and four samples the untrimmed offset at 27 C reaches +50 mV (code −15, one code from the end) and the offset after trim is 5.2 mV at most (fast_cold, sample 4). The DAC still covers less than 3 sigma on tt and ss (V4).
   * - R9
     - The CI time of the plan is about 41 minutes on 8 cores.
     - minor
     - One ngspice process per trim sample with alterparam and reset, 0.3 ns LO-only SAR steps, 1.2 ns RF runs, a gain ladder and DAC with one switch or sink per bit.
     - CPU time of each bench from its logs, and the CI wall time, in README.md. Superseded by V5.


2 Cases of a second review
==========================

A second reading of the plan and the specification gave five more cases. Each
was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - S1
     - An hv PMOS bleed of about 1000 um puts 0.5 to 0.7 pF on each TIA input and a pole near 4 to 5 GHz.
     - blocking
     - Held. The bleed is a 137 ohm rppd.
     - Run in doc/notes/tia_bleed.md (0.50 pF and 1.14 mS for a 1000 um PMOS at 3.76 mA). The if_bandwidth row runs the whole macro at every corner.
   * - S2
     - Three separately drawn cells leave the nets between quads and TIA pairs without capacitance or coupling, and LVS would not see a swap between cells.
     - major
     - Held. The core is drawn as one cell, aq_core (both quads, both TIA pairs, both ladders, wired), and estimated loads stay only on the nets that leave it.
     - ``signoff run signoff/aq_core.toml``: zero DRC errors, LVS match, the planted missing ladder via caught by LVS. Every bench of signoff/atavist_quad.toml simulates the extraction (section 4).
   * - S3
     - At 5 mA and 0.15 V of base swing the quads' offset doubles, and with a constant DAC unit the held code drifts past 10 mV when hot.
     - major
     - Held, worse than the case: one switch instance at +10 % area moved the output by 16.5 mV, and one sample kept 11.2 mV at slow_cold. Switches from four instances, Z_T lowered twice, base swing raised to 0.22 V, PTAT unit (doc/notes/quad_offset.md).
     - ``trim`` at every corner with the codes held from 27 C and 2.5 V: 5.2 mV at most after trim (offset_after_trim row).
   * - S4
     - A reset in the trim bench redraws the mismatch, so each trial code is tried on another chip.
     - major
     - The bench sets the sample's seed before every reset and reads the area of two quad instances after it; a changed draw stops the bench.
     - tests/test_trim_bench.py, and the own row trim_draw_steady at every corner and sample.
   * - S5
     - A return inductor resonant at 480 GHz shunts the emitter nodes at 240 GHz and loses about 10 dB.
     - minor
     - Not built: the emitter-node run shows no both-off time, so no return is used. A return, if ever needed, must act on common mode only.
     - ``study_emitter_node``: both-off share 18.9 % at fast_cold at most, under the 20 % trigger.

3 Findings on the first cut
===========================

The first cut on transistors was read as at a design review (netlists,
benches, waveforms, trim logs and a fresh-clone CI run). Its five findings are
listed below with the fix and the run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - V1
     - tia_loop, gain_step and dac replaced aq_bias with a VCVS replica, the quads with ideal sinks and the quad tails with an ideal source.
     - major
     - The three benches instantiate the real aq_bias fed from a bench iref, aq_match and aq_core with the LO and RF ports idle through 50 ohm, both DACs, both TIAs and both buffers. tia_loop opens Rf and the ladder's input side together and runs codes 0, 8 and 15. A shared nodeset file lets Newton converge at every corner.
     - ``tia_loop``, ``gain_step`` and ``dac`` at every corner (rows tia_stability, gain_trim_step, dac_lsb). The whole sign-off run on the extracted core of the third drawing gave 102.5 degrees (fast_cold, differential loop, code 0), 0.130 dB (fast_cold) and 3.78 mV (fast_hot), all met. The moved figures are in doc/notes/tia_loop.md, section 7.
   * - V2
     - p1db.sp held about 1,900 generated probe lines, and probes by schematic name would not survive extraction.
     - minor
     - The node-voltage stress probes are the generated include benches/stress_probes.inc (``make stress``), which fails on a node that is not found. The switch emitter-current probes are written by ``make probes`` from the netlist that is simulated (atavist/core_devices.py), because extraction renames the parallel switches.
     - tests/test_stress.py and tests/test_core_devices.py. ``p1db`` at every corner of the whole sign-off run found every probe on the extracted core (emitter_headroom 1.76 at slow_hot, vce_max 1.37 V, mos_rating 2.63 V).
   * - V3
     - Start-up of the PTAT reference and the stability of the beta-helper loop were not shown.
     - major
     - Benches ``startup`` (vdd ramp over 10 us, iref from a resistor on the ramping supply) and ``bias_loop`` (Middlebrook break between the helper's emitter, now its own port vb_tail_drive, and vb_tail).
     - Rows startup, startup_vce and bias_stability at every corner. Whole sign-off run, extracted core: startup 1.000 and startup_vce 1.35 V at most (slow_cold), bias_stability 89.6 degrees at least (fast_hot), all met. The late-iref case stays open as power_up_stress (doc/notes/startup.md).
   * - V4
     - The offset DAC covers about 2 sigma of the untrimmed offset.
     - major
     - The target was built and run on the schematic and on the extracted core. Rf was cut from 530 to 478 ohm with the DAC unit raised to hold its step, which moves the reach over sigma up by 8 %. Coverage of 3 sigma was not reached, because each further way costs a locked row or the 5-bit DAC of the specification (doc/notes/offset_coverage.md, section 5).
     - ``make offset-coverage`` (40 samples a process at 27 C and 2.5 V). Extracted core: reach over sigma 1.81 (tt), 1.32 (ss) and 2.74 (ff), with 2, 11 and 0 of 80 channels past the mean reach; on the third drawing 1.81, 1.32 and 2.73 (doc/notes/offset_coverage.md). Listed in signoff/pending as offset_coverage. offset_after_trim is met on the four CI samples at every corner, 7.58 mV at most (slow_cold, sample 4).
   * - V5
     - CI cost 340 CPU-minutes, twice the budget.
     - blocking
     - Trim steps from their own operating point over short windows (0.115 ns offset steps, a 4 GHz IF for the 27 C ratio, fits over 0.1 to 0.25 ns), p1db as one resumed transient of three power steps, and the long benches listed first (doc/notes/ci_cost.md).
     - ``.ci/run`` on a fresh clone, empty HOME, 8 cores, extracted core in: 26.5 minutes and 151.6 CPU-minutes in one run, 14.1 minutes and 84.4 CPU-minutes in the run after the third core drawing, and 18.4 minutes and 109.4 CPU-minutes for the whole ``.ci/run`` with the model bench added, against 200 (README.md, section 6).

4 Findings on the drawn-core plan
=================================

The drawn-core plan was reviewed with the specification, the lock and the
netlists. Its four findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - D1
     - Extraction renames the core's devices and redraws the mismatch, so probes by schematic name miss.
     - blocking
     - circuits/aq_core.sp is flat. Four parallel switch instances share all their nets, so signoff cannot keep their names and extraction numbers them. Every switch probe is therefore written from the simulated netlist: ``make probes`` for the plain decks, and the trim bench reads $SIGNOFF_NETLIST itself. A switch that is not found stops the run.
     - tests/test_core_devices.py (names by nets, a missing switch and a garbled line fail). Whole sign-off run on the extracted core: trim_draw_steady 1 at all 20 samples, and every p1db probe found at every corner.
   * - D2
     - The CPU budget left out the overhead outside the benches.
     - major
     - A least-squares fit of DC and the tones over part of an IF period, with stop and resume in place of resets where the operating point allows (doc/notes/ci_cost.md).
     - README.md, section 6: 109.4 CPU-minutes for ``.ci/run`` on a fresh clone with the model bench (84.4 on a fresh clone before it, 151.6 in an earlier run on a more heavily loaded machine), measured by ``time``, and each bench's time from its logs.
   * - D3
     - Inside the drawn core the ladder would close part of the feedback, so tia_loop would read a loop gain of 1.17 at code 0.
     - major
     - Each ladder's input side leaves aq_core as lad_ip, lad_in, lad_qp, lad_qn and is joined to the TIA input at the top level.
     - ``tia_loop`` at codes 0, 8 and 15: at typical on the schematic the DC loop gain falls from 1.97 (code 0) to 1.73 (code 15), as it must. On the extracted core at typical (whole sign-off run) the DC loop gain is 2.05, 1.94 and 1.84 at codes 0, 8 and 15.
   * - D4
     - The base nets set the LO swing and the offset, and the wiring budget guarded the emitter nets instead.
     - major
     - Base nets balanced I against Q within 0.3 fF. The LO shunt inductors were retuned on the extraction from 16 to 10 pH. b_ip stays 6 mV short of the 0.19 V swing because 9 pH would push the fast_cold both-off share past 20 % (doc/notes/emitter_node.md, section 8). Collector nets reach 15.14 fF against the 15 fF of the own row collector_wiring after three recorded drawings (doc/notes/core_layout.md, section 5).
     - ``study_emitter_node`` on the extracted core of the third drawing at ss, 27 C, 2.375 V and at fast_cold: swing 0.183 to 0.195 V, both-off share 18.8 %. Row collector_wiring of signoff/aq_core.toml: 15.14 fF, listed.

5 Crossed corners
=================

Each block's shortest bench was run once at the crossings of process, supply,
temperature and passives that the specification allows
(doc/notes/crossed_corners.md). Every block works at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - X1
     - Slow devices with fast resistors and capacitors (ss, bcs passives, 2.375 V, 85 C) lower Z_T and the conversion gain.
     - major
     - At first none, because raising Z_T raised the quads' output offset against a DAC range that covered it with little margin. After the offset was cut by design (W1, W2), Rf rose from 478 to 514 ohm.
     - ``conv`` at slow_rc_bcs: 4.12 dB on the schematic and 2.84 dB on the extracted core of the third drawing, then 4.92 dB on the built design against 4 dB (studies/crossed.toml, extracted aq_core, doc/notes/crossed_corners.md, section 4).

6 Model, trim over mismatch and datasheet
=========================================

The behavioural model and the records made with it were checked as below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - M1
     - A model whose parameters do not come from block runs at the same corner, or whose gain departs from the transistors.
     - blocking
     - The model bench (atavist/model_bench.py) takes Z(f), the gain codes, the offset codes and the noise from block runs, and the quads' conversion and compression from a transient of the whole macro, at the corner of each run.
     - Bench ``model`` of the sign-off run: gain_error_db 0.013 to 0.023 dB against 0.5 dB (model_agreement), 81 to 110 s of ngspice a corner. tests/test_model.py and tests/test_model_bench.py: a single pole, a cubic compression, a known imbalance and offset in both orders, the fits, and missing or garbled parameter files.
   * - M2
     - ngspice cannot give the noise of a switching quad.
     - major
     - The noise figure is an estimate from .noise with each quad parked in one switching state, and the model's text and the datasheet (section 7.3) say how it is formed and what it leaves out.
     - Bench ``model``: nf_ssb_db 12.7 to 17.8 dB against the 14 dB of the stretch row noise_figure, missed at four corners and listed. The share of the I TIA's feedback rppd in the output noise is 3.2 to 3.9 % at every corner, and the bench fails if it is zero.
   * - M3
     - A slip in the DAC could be caught on the transistors and missed in the model.
     - major
     - The doubled-DAC-unit patch is planted a second time against the own row model_dac_lsb.
     - Sign-off run: faults dac_unit_doubled and dac_unit_doubled_model both caught.
   * - M4
     - Trim over mismatch and its effect on a modulated signal were recorded nowhere.
     - major
     - ``make evm`` trims 40 model instances drawn from the measured spreads through the same trim interface as the trim bench and records QPSK EVM.
     - ``make evm`` on the typical model: EVM median 57.1 % before and 7.16 % after trim. The offset trim saturated on 5 of 80 channels, and two instances stay at 30.6 and 36.3 % (datasheet, section 8.2; offset_coverage stays listed).

7 Findings on the built macro and the margins plan
===================================================

The built macro was reviewed with its drawn core, model and datasheet, and the
plan for margins was reviewed after it. Their findings are listed below. The
runs are on the extracted core of the third drawing, and the figures of the
built design come from the runs named in each note.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - W1
     - On eight new mismatch draws the offset trim missed 10 mV in 5 of 24 runs (13.9 to 34.9 mV), because the DAC reached only 1.81 sigma (tt) and 1.32 sigma (ss) of the untrimmed offset.
     - blocking
     - The offset was taken apart by source (doc/notes/offset_sources.md). Quad tails from 4 to 2.5 mA, the LO networks retuned, the PTAT core at a current ratio of 8, and a DAC unit a third from iref and two thirds from the PTAT core over rppd and rsil, so that the step tracks Z_T over the corners (doc/notes/dac_reach.md, section 5).
     - ``make offset-coverage``: reach over sigma 3.84 (tt), 3.23 (ss) and 3.84 (ff), and 3.33 on a second draw at ss (doc/notes/offset_coverage.md, section 6), then 3.64, 3.11 and 3.51 on the design with all four extractions and power-down. ``trim`` on eight samples of a second draw at typical, slow_cold and slow_hot: at most 7.17 mV after trim, no code saturated (doc/notes/quad_offset.md, section 7). offset_after_trim at every corner in CI.
   * - W2
     - Z_T had been cut from 483 to 267 ohm for the offset, which left 8.22 dB at typical, 5.78 dB at slow_hot and 2.83 dB at slow_rc_bcs.
     - major
     - Once the offset fell, Rf rose from 478 to 514 ohm, and the RF series capacitors were retuned for the 2.5 mA tails. A buffer with four followers a side gave the same gain at 50 mW more and was dropped, because the offset and the DAC step are both read at the output (doc/notes/offset_coverage.md, section 6).
     - ``conv`` on the built design: 9.30 dB at typical, 7.10 dB at slow_hot, 4.92 dB at slow_rc_bcs (extracted aq_core). The model's noise estimate is given by bench ``model`` of the sign-off run (README.md).
   * - W3
     - With a loop gain below 2, Z_T follows the collector loads as well as Rf, 2.7 dB between wcs and bcs passives at typical devices.
     - major
     - None in the loop (P3). The crossed corners are met through the gain of W2, and the DAC step now follows Z_T over the passives, so the offset range tracks the gain.
     - ``conv`` at every crossing of studies/crossed.toml: 8.15 dB at typical_rc_bcs, 10.27 dB at typical_rc_wcs, 4.92 dB at slow_rc_bcs, the least (doc/notes/crossed_corners.md, section 4).
   * - W4
     - The slow corners are LO-starved, and the swing was capped at 0.18 to 0.19 V by a bound on the both-off share that stands for rows measured directly.
     - major
     - The both-off share is a printed study figure. The LO networks moved toward a match (55 fF, 8 pH) and vb_lo moved 0.1 V lower. The swing reaches 0.222 to 0.236 V at ss, 27 C and 2.375 V, short of the 0.25 to 0.30 V aimed for, since each base presents about 28 ohm and +3 dBm gives at most 0.237 V through a lossless match. The return at twice the LO frequency was built and measured, and taken out (P4, P5).
     - ``study_emitter_node`` on the built front end at typical, ss at 27 C and fast_cold: swing, ripple, both-off share (19.1 %, 10.4 % and 31.9 %), tail V_CE and base over collector at the LO peak (doc/notes/emitter_node.md, section 10.3). ``conv``, ``p1db`` and the trim rows at every corner. The unmet swing aim is listed in signoff/pending as lo_swing.
   * - W5
     - The model's quad conversion comes from the transient that it is compared with.
     - major
     - The model takes every parameter from block runs of its own (atavist/model_bench.py). The quads' IF current and their own k3 come from a transient of the front end, the quads and the TIAs and DACs without the buffers (benches/model_quads.inc). The TIA and buffer's k3 comes from a baseband transient with test currents of the same size at the TIA inputs, and the two add as k3q + k3b g². The whole macro runs once at −30 dBm to judge the model and gives it nothing (doc/notes/model_blocks.md).
     - ``model`` at every corner of the sign-off run: model_agreement 0.0047 to 0.0276 dB. The model's bandwidth is 6.0 to 6.8 % above ``ifbw``, and its P1dB is within 0.5 dB of ``p1db`` at typical, fast_cold and fast_hot and 0.62 and 0.73 dB high at slow_hot and slow_cold, so the aim of 5 % and 0.5 dB is missed and listed in signoff/pending. The model tests read the conversion and both k3 parts from the block runs' data alone (tests/test_model_bench.py).
   * - W6
     - The datasheet's RF reflection comes from a study with bench sources at the collectors.
     - minor
     - conv prints the RF port's impedance and reflection at 241 GHz from the port's voltage and current, and the datasheet curve is made from conv's run folders. An own row, rf_return, holds it at −10 dB or better.
     - ``conv`` at every corner: −12.77 dB at typical, −10.89 and −10.77 dB at slow_cold and slow_hot, −16.19 and −15.15 dB at the fast corners (extracted layouts). Post-processing tests with known impedances (tests/test_post.py).
   * - W7
     - The LO range is stated for every corner from two corners.
     - minor
     - ``make datasheet-plots`` runs study_lo_power at all five corners, and the datasheet states the range from those runs.
     - study_lo_power at the five corners (datasheet, figure 6.3).
   * - W8
     - ``make typical`` rewrites a committed picture.
     - minor
     - The main job writes build/if_outputs_typical.png, and the committed picture is made by ``make datasheet-plots``.
     - A fresh clone is clean after ``make setup typical`` and ``make setup check`` (``git status`` after the fresh-clone CI run, README section 6).
   * - P1
     - Stopping the bias currents leaves the collectors at vdd, so a power-down by current alone breaks the V_CE rating.
     - blocking
     - aq_power opens a 16 mm header to the internal supply vddi and holds vddi at vss, and an iref-good detector holds the macro down until iref is near its working value (design notes "Power-down and the safe wake" and "iref-good detector").
     - ``pd_states`` at every corner, row pd_current: 0.19 µA at most (fast_hot, the header's leakage). ``powerdown`` at every corner, rows pd_vce_max and pd_mos_vmax: 1.46 V (slow_cold) and 2.68 V (fast_cold) over a late iref, both pd transitions and the LO on while powered down. The planted fault bias_on_in_pd (aq_bias on the ungated vdd) fails pd_current with 5351 µA at typical. power_up_stress has left signoff/pending.
   * - P2
     - The bias block alone takes about 58 ns to wake up.
     - major
     - The wake_time limit was set from the first measured run of the whole macro (626 ns at fast_hot, limit 750 ns), because the wake is slowed on purpose (H1).
     - ``powerdown`` at every corner, LO off, row wake_time: 571 to 657 ns.
   * - P3
     - The offset levers of the plan do not close at ss without eight instances a switch, and the TIA loop gain is no lever.
     - major
     - The levers were chosen on measured shares. The tail current proved stronger than planned (own shift halved from 4 to 2.5 mA), the other quad's part through the RF nodes was found and measured, and the DAC step's spread over the corners was closed with the iref share of the unit. Eight instances a switch were not needed, so the core keeps its third drawing and collector_wiring stays as it was.
     - ``offset_sources`` groups and per-instance shifts (doc/notes/offset_sources.md, sections 3, 4, 8 and 9), then ``make offset-coverage`` as for W1.
   * - P4
     - An inductive return conducts DC, so an LO I/Q amplitude difference would move the quads' currents.
     - major
     - The link was built with a 152 fF cap_cmim in series. It was then taken out of the macro for its offset cost (P5).
     - ``study_emitter_node`` link cases with the LO ports 1 dB apart: each quad's DC current within 6 uA of the other at every corner run (doc/notes/emitter_node.md, sections 9.3 and 10.3).
   * - P5
     - The return is smaller than its own unmodelled leads.
     - major
     - The link's 6 pH hold an estimate of 5 pH of leads from the core's emitter pins. Its fall in the both-off share held only within about ±20 % of its value, and it doubled the offset per switch instance on tt, since it couples the two quads at the LO frequency, and cost 0.33 dB of gain, so it was taken out of aq_match and stays a case of the study.
     - ``study_emitter_node`` with the link at 0.5, 1 and 1.5 times its value; ``offset_sources`` and ``conv`` with and without the link (doc/notes/emitter_node.md, sections 9.3 and 10.1).

8 Findings on the drawn baseband
================================

The TIA resistors and tail, the offset DAC and the buffer were drawn, and
every locked row was rerun on their extractions. The failures met on the way
are listed below with their fix and the run that covers each one. The notes
named in each row give the measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - B1
     - The drawn DAC doubled the time of every macro transient: conv at typical took 235 s of ngspice against 124 s with the three blocks on their schematics. Its 31 units and 5 dummies reach ngspice as 46 MOS, and its 11 divider bars each bring a body node that only capacitors touch.
     - major
     - The macro simulates a reduced copy of Magic's extraction of the DAC: each cell's units merged, the shorted dummies left out and the floating nodes taken out by the star-mesh transform (atavist/parallel.py). signoff holds the copy to the schematic and to Magic's capacitance. The DAC's own configuration keeps the units one by one.
     - The 0.3 ns check deck of conv at typical: 65.3 s against 57.5 s on the schematics (doc/notes/aq_offset_dac_layout.md, section 7). Reduction tests with known answers (tests/test_parallel.py). The fresh clone's CPU time in README.md, section 6.
   * - B2
     - The KLU solver, tried for its speed, lost the operating point at fast_cold in conv, ifbw, p1db and the model, and on one trim sample at typical, where the sparse solver converges.
     - major
     - The sparse solver is kept. Operating-point hints for the macro as xdut (benches/macro_nodesets.inc, with the drawn cells' self-heating nodes written by ``make probes``) start Newton near the answer.
     - The whole sign-off run on the sparse solver: every row at every corner and every trim sample gave a value (doc/notes/baseband_layout.md, section 4).
   * - B3
     - The planted fault dac_unit_doubled patched the DAC's schematic. With the DAC drawn, the patched schematic no longer matched its layout, signoff refused the DAC's netlist, and dac_lsb gave no value instead of failing.
     - minor
     - The fault now removes the second device of the vb_dac diode in aq_bias, a slip that doubles the unit current of every DAC cell without touching the drawn cell.
     - ``signoff run signoff/atavist_quad.toml``: dac_unit_doubled fails dac_lsb and dac_unit_doubled_model fails model_dac_lsb at every corner.
   * - B4
     - The kit's npn13G2 PCell with Nx of 4 and 5 failed DRC (CntB.h1, nSDB.e), because the PCell loader removed the device texts by which the DRC deck finds the transistor.
     - minor
     - layout/shapes.py keeps the "npn13G2" and "E" texts of a PCell.
     - DRC of aq_tia and aq_buffer in CI: zero errors.
   * - B5
     - The self-heating hints of the block testbenches named the schematic's devices, which the extraction renames where devices are parallel (the buffer's followers), so Newton started those nodes at 0 K.
     - minor
     - ``make probes`` writes the hints of every drawn npn13G2 from the extracted netlists, and the model bench writes them from the netlist that it simulates.
     - tests/test_core_devices.py and tests/test_model_bench.py. The hints act in the macro decks and the model bench of the sign-off run. In the block testbenches signoff rewrites their names and ngspice ignores them, which is listed in signoff/pending as a tool item (drawn_npn_hints); those runs converge without them.
   * - B6
     - The wire estimates of the blocks' inner nets would have counted twice once the blocks were extracted.
     - minor
     - The blocks lost their estimates. The routes between blocks keep theirs in aq_routes in circuits/atavist_quad.sp, which the block testbenches instantiate too.
     - Every row of the sign-off run on the extractions (doc/notes/baseband_layout.md, section 2).

9 Findings on the margins as built and on the plans that follow
===============================================================

The margins as built were reviewed, and then the plans for power-down, the
cost of CI and the LO path. Their findings are listed below. Those that
belong to the LO path are not yet made.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - T1
     - A fresh clone took 198 CPU-minutes on a slower machine, 68 conv runs, near the limit.
     - major
     - The cost is counted in conv runs as well as in CPU-minutes. The drawn baseband was held to within about 14 % of the schematics' time by the DAC's reduced netlist (B1). The model fault reruns the short bench model_dac in place of the whole model, and the swapped-LO fault reruns conv at typical alone (function_typical). With power-down, four cuts were made, each checked against the earlier bench on the same samples or runs (doc/notes/ci_cost.md, sections 6 to 8, and doc/notes/model_blocks.md, section 4): the trim sample's offset search reads its last two codes from its trials and its run after trim is shorter (17 to 27 % a sample, not the half aimed for), each sample's trim is shared between the two corners of a process, the model bench's quads run two power steps and its blocks deck is hinted at its own operating point (39 %), and the compression bench reads its compressed steps over half an IF period with the odd IF harmonics fitted (P1dB moved by at most 0.045 dB).
     - Before power-down, four fresh clones on the same 8-core machine took 173.8 to 222.8 CPU-minutes, 75 to 89 conv runs. With power-down and the four cuts, four fresh clones took 154.0 to 186.7 CPU-minutes, 58.9 to 69.6 conv runs (README.md, section 6), under 200 CPU-minutes but over the 50 conv runs aimed for after power-down, so ci_cost stays listed in signoff/pending with the four attempts.
   * - T2
     - The macro turns LO errors into I/Q errors, and the I/Q rows pass because the bench LO is ideal quadrature.
     - major
     - Not yet made. It is the LO hybrid's budget.
     - Not yet run.
   * - T3
     - The RF match has little margin at slow_hot, and the datasheet quoted a study.
     - minor
     - conv prints the reflection from the whole macro, and the own row rf_return holds it (W6). A retune of the shunt inductor from 27 to 23 pH gave −20.6 dB at slow_hot and more gain there, but raised the untrimmed offset sigma at ss by 12 %, to 2.77 sigma of DAC reach, so it was not built (design note "Emitter node and front-end match", section 11).
     - ``conv`` at every corner, row rf_return: −10.76 dB at slow_hot, the worst. The retune's runs: conv at three corners and the offset-coverage bench at ss with both inductors.
   * - T4
     - The pending list holds the plan's LO swing aim, which +3 dBm cannot reach.
     - minor
     - The plan withdrew the aim, and lo_swing has left signoff/pending. A larger swing is the LO path's budget.
     - The pending list itself (printed by CI).
   * - T5
     - The trim held on a new draw (a result, not a fault).
     - none
     - None needed.
     - The review's own run, the unchanged trim bench on eight samples of a draw that the project never ran (typical, slow_cold, slow_hot, 24 runs): at most 8.03 mV of offset after trim and no imbalance after trim above 0.3 dB. It was not rerun here. The project's own second draw is in doc/notes/quad_offset.md, section 7.
   * - H1
     - A fast wake recreates the late-iref stress.
     - blocking
     - The header's gate falls on a copy of iref against a Miller capacitor to vddi, so vddi rises at about 10 mV/ns and the mirrors' gate line follows it. A late iref is released through the same gate drive.
     - ``powerdown`` at every corner with the generated stress probes, iref 200 ns after vdd and both pd transitions, row pd_vce_max: 1.46 V at most (slow_cold, the vb_tail cascode). At fast_hot the TIA and buffer tails reach 1.15 V and the beta helper 1.32 V, against 2.25 to 2.29 V before power-down.
   * - H2
     - A lumped branch-line hybrid loses quadrature at the capacitor corners.
     - major
     - Not yet made. It belongs to the LO hybrid.
     - Not yet run.
   * - H3
     - The I/Q swap fault cannot fail the unsigned phase-error row.
     - major
     - Not yet made. It belongs to the LO hybrid.
     - Not yet run.
   * - H4
     - The hybrid would push CI over 200 CPU-minutes on the slower machine.
     - major
     - Merged with T1. The hybrid is not built yet, and its 10 conv runs would take the count to about 69 to 80 on today's figures.
     - As for T1.
   * - I1
     - iref passing slowly through 12 to 40 µA with vdd up and pd low took the TIA tails to 1.86 V.
     - blocking
     - rppd-referenced detector releasing at 42 to 59 µA, with hysteresis.
     - ``iref_sweep``, row iref_vce_max: 1.51 V (fast_hot).
   * - O1
     - Codes held from 27 C: the untrimmed offset moved up to 12 mV.
     - blocking
     - Quad tails over rsil fall with temperature against the switches' cje mismatch (doc/notes/offset_drift.md).
     - ``make offset-drift``: at most 8.84 mV after trim; row offset_move.
