.. ------------------------------------------------------------------------------
.. datasheet.rst    atavist-quad macro datasheet
.. ------------------------------------------------------------------------------

======================================================================
atavist-quad: 240 GHz mixer-first quadrature downconverter, IHP SG13G2
======================================================================

1 Description
=============

atavist-quad converts a 240 GHz band RF signal straight to I and Q baseband
for the receiver of a sub-THz point-to-point radio. The RF port feeds the
emitters of two double-balanced npn13G2 switching quads, one for I and one
for Q, with no transconductance stage in front of them. A quadrature LO
hard-switches the quads, and each quad's collector current enters a
differential shunt-feedback TIA, which holds all the gain. An emitter-follower
buffer drives each IF pair into 100 ohm. Each channel has a 4-bit gain trim
(a conductance ladder across the feedback resistor) and a signed 5-bit offset
DAC at the TIA input. All bias currents are ratios of one reference current.

Four blocks are drawn cells: the core (both quads, both TIA input pairs and
both gain ladders, aq_core), the TIA's resistors and tail (aq_tia), the
offset DAC (aq_offset_dac) and the buffer (aq_buffer). Each passes the kit's
KLayout DRC and an LVS match, and every figure of this datasheet that comes
from a transistor run uses their Magic capacitance extractions. The bias
block and the RF and LO networks are simulated as schematics, and the routes
between blocks carry estimated wire loads.

2 Blocks
========

The macro contains the blocks below (one SPICE subcircuit each, in circuits/).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - aq_match
     - RF network (27 pH across the port, 27 fF in series to each emitter node) and LO networks (55 fF in series, 8 pH from each base to vb_lo)
   * - aq_core (drawn)
     - both switching quads (four npn13G2 per switch), both TIA input pairs and both gain-trim ladders
   * - aq_tia (drawn)
     - 221 ohm input bleeds, collector loads, tail and the 514 ohm feedback resistors of one TIA, each resistor drawn as two interdigitated halves
   * - aq_offset_dac (drawn)
     - signed 5-bit current-steering DAC, one a channel, whose unit current comes from vb_dac of aq_bias; 31 sink units in common centroid
   * - aq_buffer (drawn)
     - emitter-follower pair into the 100 ohm load, one a channel
   * - aq_bias
     - x10 mirror of iref, 2.5 mA quad tails, vb_tail with its beta helper, vb_lo (a divider at 0.684 of vdd) and vb_dac, whose DAC unit is two thirds from a PTAT core and one third from iref

The PTAT core runs its 8:1 emitter-area pair at an 8:1 collector current
ratio, so that V_T ln 64 lies across its resistor, a quarter rppd and three
quarters rsil. The rsil takes most of the PTAT law out of the unit, and the
share from iref (xmpi) follows neither the passives nor temperature, so the
DAC step follows Z_T over the corners. The start-up circuit senses the
core's own current copy (xmps into xmds), because vb_dac carries the iref
share before the core runs.

3 Ports
=======

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 2.5 V ±5 %, ground
   * - rfp, rfn
     - input
     - RF, 100 ohm differential, ac-coupled inside
   * - lo_ip, lo_in, lo_qp, lo_qn
     - input
     - quadrature LO, each pair 100 ohm differential, ac-coupled inside, LO_Q lagging LO_I by 90°
   * - if_ip, if_in, if_qp, if_qn
     - output
     - IF, dc-coupled, each pair into 100 ohm differential
   * - iref
     - input
     - reference current, 100 µA into the macro
   * - offs_i4..0, offs_q4..0
     - input
     - offset codes, two's complement, 0 V or vdd; a positive code raises if_p − if_n
   * - gain_i3..0, gain_q3..0
     - input
     - gain codes, binary, code 8 at the centre; a higher code gives more gain

4 Operating conditions
======================

The figures of section 5 were simulated over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - Supply
     - 2.375 to 2.625 V
     - 2.5 V nominal
   * - Temperature
     - −20 to 85 °C
     -
   * - LO frequency
     - 240 GHz
     - RF at 241 GHz, IF at 1 GHz in section 5
   * - LO available power per pair
     - +3 dBm
     - gain row also run from −3 to +6 dBm at typical and slow_hot, see below
   * - Reference current
     - 100 µA
     - present before vdd passes 1.6 V
   * - IF load
     - 100 ohm differential per pair
     -

Every row of section 5 that drives the LO was run at +3 dBm. The conversion
gain against LO power was run at typical and slow_hot alone (study_lo_power,
extracted core, −3, 0, +3 and +6 dBm, figure 6.3). slow_hot has the least
gain of the five corners at +3 dBm (7.10 dB against 8.77 to 10.87 dB
elsewhere, conv bench of the sign-off run). In the study its gain falls
0.78 dB from +3 to 0 dBm, to 6.31 dB, and is 4.64 dB at −3 dBm and 7.29 dB at
+6 dBm, so the gain row holds over the whole sweep at both corners. The other
three corners and every other row were not run away from +3 dBm, so no LO
range is given for them.

The reference current must be present before vdd passes 1.6 V. With iref
applied 200 ns after vdd had settled, the beta helper and the TIA and buffer
tails saw 2.25 to 2.29 V of V_CE until iref arrived (study_power_up, fast_hot,
schematic of every block), above the 1.6 V rating. That study was run before
the quad tails, vb_lo and the DAC unit were changed and was not repeated. The
beta helper and the TIA and buffer tails themselves are unchanged. With iref
rising with vdd, every npn13G2 stays under 1.43 V during the ramp (startup
bench of the sign-off run, every corner, 1.43 V at slow_cold). This case stays
open as power_up_stress.

5 Electrical characteristics
============================

The table below gives every row of the specification and the project's own
rows, with the worst figure over the five corners (and, for the trim rows,
over four fixed-seed mismatch samples at each corner) and its margin to the
limit. The figures come from one whole sign-off run (``make signoff``, the
same ``signoff run`` that ``.ci/run`` calls) on the macro with the extracted
core and the other blocks on their schematics, except the model rows, which
come from the model bench of the same run. signoff's own report calls this
netlist "schematic", since four of the five blocks are not drawn. Its verdict
for the macro was SIGNOFF PASS, with all 21 binding rows met and all three
planted faults caught. SSB conversion is at 240 GHz LO (+3 dBm), 241 GHz RF
(−30 dBm) and 1 GHz IF into 100 ohm, with gain codes 8 and offset codes 0
unless trimmed.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 16 12 10

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - function_typical, Q output phase relative to I
     - 85 to 95°
     - 89.69°
     - typical
     - 4.69°
     - transistors
   * - function, Q output phase relative to I
     - 80 to 100°
     - 89.54°
     - fast_hot
     - 9.54°
     - transistors
   * - gain_typical, SSB conversion gain
     - ≥ 7 dB
     - 9.30 dB
     - typical
     - 2.30 dB
     - transistors
   * - gain, SSB conversion gain
     - ≥ 4 dB
     - 7.10 dB
     - slow_hot
     - 3.10 dB
     - transistors
   * - if_bandwidth, IF 3-dB bandwidth
     - ≥ 8 GHz
     - 12.32 GHz
     - slow_hot
     - 4.32 GHz
     - transistors
   * - p1db, input 1 dB compression point
     - ≥ −12 dBm
     - −9.71 dBm
     - fast_cold
     - 2.29 dB
     - transistors
   * - imbalance_after_trim
     - ≤ 0.3 dB
     - 0.136 dB
     - slow_cold, sample 3
     - 0.164 dB
     - transistors
   * - offset_after_trim, larger of I and Q
     - ≤ 10 mV
     - 7.21 mV
     - fast_cold, sample 3
     - 2.79 mV
     - transistors
   * - power, supply power with the LO on
     - ≤ 200 mW
     - 103.9 mW
     - typical
     - 96.1 mW
     - transistors
   * - emitter_headroom, standing over peak RF emitter current at P1dB
     - ≥ 1
     - 1.35
     - slow_hot
     - 0.35
     - transistors
   * - vce_max, highest V_CE of any npn13G2
     - ≤ 1.6 V
     - 1.38 V
     - fast_hot
     - 0.22 V
     - transistors
   * - mos_rating, highest voltage across any sg13_hv MOS
     - ≤ 3.3 V
     - 2.63 V
     - fast_cold
     - 0.68 V
     - transistors
   * - tia_stability, TIA loop phase margin, codes 0, 8 and 15
     - ≥ 45°
     - 87.6°
     - fast_cold
     - 42.6°
     - transistors
   * - bias_stability, beta-helper loop phase margin
     - ≥ 45°
     - 89.7°
     - fast_hot
     - 44.7°
     - transistors
   * - startup, PTAT current after the power-on ramp over its biased value
     - 0.95 to 1.05
     - 1.000
     - every corner
     - 0.05
     - transistors
   * - startup_vce, highest V_CE during the power-on ramp
     - ≤ 1.6 V
     - 1.43 V
     - slow_cold
     - 0.17 V
     - transistors
   * - dac_lsb, offset DAC step at the output
     - ≤ 4 mV
     - 3.90 mV
     - fast_cold
     - 0.10 mV
     - transistors
   * - gain_trim_step, largest step of the gain trim
     - ≤ 0.15 dB
     - 0.145 dB
     - fast_cold
     - 0.005 dB
     - transistors
   * - model_agreement, model gain against the transistors
     - ≤ 0.5 dB
     - 0.029 dB
     - slow_hot
     - 0.471 dB
     - model and transistors
   * - imbalance_before_trim (printed)
     - none
     - 0.001 to 0.155 dB
     - all samples
     -
     - transistors
   * - noise_figure, SSB (stretch)
     - ≤ 14 dB
     - 15.94 dB
     - slow_hot
     - missed by 1.94 dB
     - model
   * - phase_error (stretch)
     - ≤ 3°
     - 0.46°
     - fast_hot
     - 2.54°
     - transistors
   * - trim_draw_steady (own row)
     - = 1
     - 1
     - every sample
     -
     - transistors
   * - model_dac_lsb, DAC step in the model (own row)
     - ≤ 4 mV
     - 3.90 mV
     - fast_cold
     - 0.10 mV
     - model
   * - collector_wiring, largest collector net of aq_core (own row)
     - ≤ 15 fF
     - 15.14 fF
     - extraction
     - missed by 0.14 fF
     - extracted layout

The best figures over the corners are 10.87 dB of gain (fast_cold), 18.34 GHz
of IF bandwidth (fast_cold) and −6.25 dBm of P1dB (slow_hot). The I/Q phase
comes from ideal quadrature LO sources at the bench, so it shows the macro's
own quadrature, and its error is 0.27 to 0.46° over the corners (conv bench).
The noise figure is missed at slow_hot alone (11.07 to 13.46 dB at the other
corners), and collector_wiring is missed on the drawn core. Both are listed
in section 10.

The corners are listed below. Each block's shortest bench was also run at the
crossings of these ranges on an earlier design (design note "Crossed
corners", sections 2 and 3). On the built design only conv was run again at
every crossing, on the extracted core (the same note, section 4). Its least
gain is 4.92 dB, with ss devices and bcs resistors and capacitors at 85 °C and
2.375 V, which is 0.92 dB over the 4 dB of the gain row, and its I/Q phase
lies between 89.57 and 89.71°. The other benches were not run again at the
crossings.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBTs
   * - typical
     - tt
     - 2.5 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 2.375 V
     - −20 °C
     - wcs
   * - slow_hot
     - ss
     - 2.375 V
     - 85 °C
     - wcs
   * - fast_cold
     - ff
     - 2.625 V
     - −20 °C
     - bcs
   * - fast_hot
     - ff
     - 2.625 V
     - 85 °C
     - bcs

6 Typical performance curves
============================

The curves below are made by ``make datasheet-plots`` from the run folders of
the sign-off run (extracted core, other blocks on their schematics), two
studies run by the same target on the extracted core, and ``make evm``
(model). Solid lines are the I channel and dashed lines the Q channel where
both are drawn.

.. figure:: curves/if_response.png

   Figure 6.1. IF response of I and Q at the five corners (ifbw bench of the
   sign-off run, extracted core). The least 3 dB bandwidth is 12.32 GHz at
   slow_hot.

.. figure:: curves/compression.png

   Figure 6.2. Conversion gain against RF power at the five corners (p1db
   bench of the sign-off run, three power steps, extracted core).

.. figure:: curves/lo_power.png

   Figure 6.3. Conversion gain against LO available power at typical and
   slow_hot (study_lo_power, whole macro, extracted core), with the 4 dB of
   the gain row. At slow_hot the gain is 6.31 dB (I) at 0 dBm and 4.64 dB (I)
   at −3 dBm. The other corners were not run.

.. figure:: curves/rf_reflection.png

   Figure 6.4. RF input reflection at 241 GHz against 100 ohm, with the LO on,
   at the five corners (study_emitter_node, extracted core). The study holds
   aq_match and the core with bench tails and an ideal vb_lo, and bench
   sources hold the collectors at vdd − 0.55 V in place of the TIAs. The
   magnitude of S11 is −12.6 dB (slow_cold) to −21.3 dB (fast_cold).

.. figure:: curves/gain_trim.png

   Figure 6.5. I-channel gain against gain code at the five corners
   (gain_step bench of the sign-off run, extracted core).

.. figure:: curves/dac.png

   Figure 6.6. I-channel output offset against offset code at the five
   corners (dac bench of the sign-off run, extracted core).

.. figure:: curves/spreads.png

   Figure 6.7. Untrimmed output offset and I/Q imbalance of the trim bench's
   twenty samples (sign-off run, extracted core).

.. figure:: curves/evm.png

   Figure 6.8. QPSK EVM of 40 model instances at typical, before and after
   trim (``make evm``, model).

7 Behavioural model
===================

A behavioural model of one macro at one corner is kept in atavist/model.py
for records too long for the transistors, such as the EVM of section 8. Its
input is the open-circuit differential peak of the 100 ohm RF source,
a = (8 · 100 ohm · P)^½ for an available power P. Each channel turns it into a
differential IF current at the TIA inputs and then into the voltage across the
100 ohm load:

.. code-block:: text

   i = g · a · (1 − k3 · a²) · exp(j·φ)
   v = i · Z(f) · 10^(G[gain code] / 20) + V_off[offset code]
   Z(f) = Z0 · Π(1 − j·f / z) / Π(1 − j·f / p)

The SSB noise figure counts the source noise of the signal band and the image
band, both converted:

.. code-block:: text

   F = (N_out + 2 · k · T0 · Gv) / (k · T0 · Gv),    Gv = |v|² / 2 / P

7.1 Parameters
--------------

The parameters of each corner come from the model bench (atavist/model_bench.py,
bench ``model`` of the sign-off run), which simulates the macro's blocks at
that corner with the extracted core. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Parameter
     - Run
     - Circuit
   * - Z0, poles p, zeros z
     - AC, 0.1 to 100 GHz, differential test current at the TIA inputs, gain code 8; a fit of up to four poles and two zeros, within 0.03 to 0.10 dB of the run up to 1.5 times the 3 dB frequency
     - every block, LO and RF ports idle through 50 ohm
   * - G, 16 gain codes
     - AC at 1 GHz at each gain code
     - the same
   * - V_off, 32 offset codes
     - DC at each offset code, gain code 8
     - the same
   * - N_out
     - .noise at 1 GHz, RF source resistors taken out
     - the same, each quad parked in one switching state
   * - g, φ
     - transient, RF at −30 dBm: 1 GHz tone of the quads' differential collector current, fitted over 0.25 ns after 0.4 ns
     - whole macro, LO at +3 dBm
   * - k3
     - the same transient, resumed at −15 and −9 dBm, each fitted over 0.4 ns with the 3rd and 5th IF harmonics; one k3 from the sum of the I and Q amplitudes
     - whole macro

The quads' conversion is read from the collector currents of their switches
in the transient of the whole macro, because only there do the quads see
their LO drive and their TIA, DAC and buffer load. The same transient gives
the transistors' conversion gain at the outputs. The model's gain is g times
the magnitude of Z(1 GHz) from the AC run with the LO idle, so model_agreement
tests the split of the macro into a switching conversion and a small-signal
transimpedance.

7.2 Agreement
-------------

The model and the transistors compare as below (model bench of the sign-off
run, extracted core). The transistors' P1dB and IF bandwidth are those of the
p1db and ifbw benches of the same run, lesser of I and Q.

.. list-table::
   :header-rows: 1
   :widths: 14 15 15 11 12 12 11 10

   * - Corner
     - Gain I/Q, model
     - Gain I/Q, transistors
     - Error
     - P1dB, model / transistors
     - Bandwidth, model / transistors
     - NF, model
     - Bench CPU
   * - typical
     - 9.33 / 9.31 dB
     - 9.33 / 9.29 dB
     - 0.026 dB
     - −8.0 / −8.3 dBm
     - 15.9 / 14.9 GHz
     - 13.2 dB
     - 105 s
   * - slow_cold
     - 9.35 / 9.34 dB
     - 9.35 / 9.32 dB
     - 0.020 dB
     - −7.0 / −7.9 dBm
     - 14.8 / 13.9 GHz
     - 13.2 dB
     - 112 s
   * - slow_hot
     - 7.12 / 7.12 dB
     - 7.10 / 7.09 dB
     - 0.029 dB
     - −5.5 / −6.3 dBm
     - 13.2 / 12.3 GHz
     - 15.9 dB
     - 201 s
   * - fast_cold
     - 10.92 / 10.87 dB
     - 10.92 / 10.86 dB
     - 0.010 dB
     - −10.2 / −9.7 dBm
     - 19.5 / 18.3 GHz
     - 11.1 dB
     - 151 s
   * - fast_hot
     - 8.81 / 8.78 dB
     - 8.80 / 8.76 dB
     - 0.021 dB
     - −8.5 / −8.6 dBm
     - 16.9 / 15.8 GHz
     - 13.5 dB
     - 104 s

The gain agrees within 0.029 dB at every corner, against the 0.5 dB of
model_agreement. The model's I/Q phase is within 0.05° of the transistors'.
The model's P1dB, from a cubic through three powers, lies between 0.50 dB
below (fast_cold) and 0.87 dB above (slow_cold) that of the p1db bench. The
model's bandwidth, from the AC run with the LO idle, is 0.9 to 1.1 GHz above
the ifbw bench with the LO on. The model's offsets are read with the LO idle,
0.21 to 0.92 mV below the output with the LO on, which the bench also reads in
its transient at every corner. The bench costs 104 to 201 s of ngspice a
corner, against the 4 CPU-minutes allowed. At slow_hot the AC runs of the 16
gain codes alone took 84 s of the 201 s.

7.3 Noise estimate
------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so N_out is an estimate from .noise at 1 GHz on the circuit at
rest. The quads cannot switch in a noise analysis, so each quad is parked in
one switching state by DC sources of 0.19 V between the LO network and the
bases, placed in the noise deck alone. The 0.19 V was the LO's peak base swing
before the LO networks were retuned, and it was kept, although the built LO
networks give 0.22 to 0.33 V (study_emitter_node, extracted core, every
corner). White tail noise multiplied by a ±1 square wave keeps its density, so
a parked quad passes the tail noise to the output as hard switching does. The
RF source resistors are taken out of N_out, because F adds the source noise of
both bands. The estimate leaves out the noise of the switching transitions
(both switches of a pair conducting), flicker noise, LO noise, and the noise
of the RF network folded down from the LO harmonics.

A breakdown of the typical noise run by device was made on the design with
4 mA quad tails, 137 ohm bleeds and 478 ohm Rf, and was not repeated on the
built design. It gave 61 % of the output noise to the quad tails and their
emitter resistors, 16 % to the TIA bleeds, 11 % to the TIA input pairs and 7 %
to the feedback resistors. In the sign-off run the I TIA's feedback resistor
(an rppd) alone gives 4.4 to 5.3 % of the I output noise at every corner
(model bench), which shows that the kit's poly resistors make noise in
.noise. The estimate is 11.07 to 15.94 dB against the 14 dB of the stretch row
noise_figure, which is missed at slow_hot alone.

7.4 Planted fault
-----------------

The doubled DAC unit current (tests/faults/dac_unit_doubled.patch) is planted
twice. It fails dac_lsb on the transistors and the own row model_dac_lsb, the
model's mean offset step per code from its DAC block run. Both were caught in
the sign-off run, with a step of 6.63 to 7.30 mV over the five corners.

8 Trim over mismatch
====================

The trim module (atavist/trim.py) is the one implementation of the trim. It
sets both offset codes at once by successive approximation with the RF off and
the LO on, keeps the better of the last two codes, and then sets the gain codes
from one I/Q tone ratio, checked once. Both trims are made at 27 °C and 2.5 V
on each process and the codes are then held over temperature and supply. The
trim bench drives it on the transistors, and atavist/evm.py drives it on the
model through the same interface (``trim.trim_pair``).

8.1 Untrimmed spreads
---------------------

The spreads below were measured on the transistors (extracted core). The
offsets come from ``make offset-coverage`` (40 fixed-seed samples a process at
27 °C and 2.5 V, LO on, RF off, both channels), and the imbalance and I/Q phase
from the trim bench's samples of the sign-off run (four seeds a process,
before trim, at each corner). ``make spreads`` and the offset-coverage target
write them to tables/spreads.json.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Process
     - Offset, mean and sigma
     - DAC reach over sigma
     - Imbalance sigma
     - Phase error, mean and sigma
   * - tt
     - +3.0 mV, 14.4 mV
     - 3.84
     - 0.067 dB
     - −1.08°, 0.93°
   * - ss
     - +3.1 mV, 16.8 mV
     - 3.23
     - 0.093 dB
     - −1.04°, 0.90°
   * - ff
     - +3.0 mV, 14.8 mV
     - 3.84
     - 0.054 dB
     - −1.23°, 0.99°

The DAC reaches at least 55.4 mV either way from code 0 at tt, 54.2 mV at ss
and 56.7 mV at ff (the eight channels of the first four samples), which
covers 3.23 to 3.84 sigma of the untrimmed offset against the 3 sigma aimed
for. A second draw of 40 samples at ss gave a sigma of 16.30 mV and a largest
offset of +50.8 mV, inside the reach of the first draw, or 3.33 sigma (design
note "Offset coverage of the DAC over mismatch", section 6). The imbalance is
a magnitude in the trim bench's output, so its sigma is taken about zero. The
phase error is the magnitude of the I/Q phase less 90°, so a negative mean
lies below 90°. With mismatch, the untrimmed I/Q phase departs from 90° by
0.02 to 2.56° over the twenty samples, against 0.27 to 0.46° without mismatch
(phase_error row). The trim does not correct the phase.

The trim bench was also run on eight samples of a second draw at typical,
slow_cold and slow_hot (trim, ``--samples 8 --seed 2``, extracted core). No
offset code saturated, the offset after trim was at most 7.17 mV and the
imbalance after trim at most 0.082 dB (design note "Quad offset against the
DAC range", section 7).

Figure 6.7 shows the untrimmed offsets and imbalance of the sign-off run's
trim samples.

8.2 QPSK EVM over 40 trimmed instances
--------------------------------------

``make evm`` builds 40 instances of the typical model of the sign-off run with
fixed seeds. Each instance draws each channel's untrimmed output offset, an
I/Q gain error and an I/Q phase error from the tt spreads above, trims them
through ``trim.trim_pair`` and holds the codes. The signal is Gray-coded QPSK
with root-raised-cosine pulses of roll-off 0.25 at 25.5 GBd, which fills the
model's 15.9 GHz IF bandwidth at typical, received at −25 dBm available
(4096 symbols, 8 samples a symbol). It passes the model's conversion,
compression, IF poles and zeros, imbalance, offset and noise, with the source
noise of both bands added. The receiver applies the matched filter, samples at
the delay of the nominal model (14.02 ps), fits one complex gain and takes
the rms error over the rms symbol. Offset, imbalance, intersymbol
interference, compression and noise all stay in the error.

The results are summarised below (``make evm``, model, typical).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - Median
     - Mean
     - Worst
     - Worst instance
   * - nominal model, no mismatch
     - 6.79 %
     -
     -
     -
   * - before trim (codes 0 and 8)
     - 30.4 %
     - 29.3 %
     - 64.0 %
     - 7
   * - after trim
     - 6.36 %
     - 6.31 %
     - 6.85 %
     - 19

The nominal case is read at codes 0 and 8, so it keeps the model's own offset
of +1.73 mV at code 0. The rest of its 6.79 % is mostly intersymbol
interference from the IF poles at a symbol rate that fills the bandwidth, and
noise. Before trim, the untrimmed offsets dominate. After trim, all 40
instances lie between 5.88 and 6.85 %, and 39 of them below the nominal case.
No offset code saturated (codes −12 to +8) and no gain code reached 0 or 15
(codes 7 to 9). The worst instance after trim, 19, keeps residual offsets of
+1.22 and −1.85 mV and gives 6.09 % without them. Figure 6.8 shows the
histogram.

Each instance is listed below, as build/evm/evm.csv of ``make evm`` gives it
(model, typical; offsets in mV, imbalance in dB, phase error in degrees, EVM
in percent).

.. csv-table::
   :header: "#", "Offset I", "Offset Q", "Imbalance", "Phase", "Offset codes I / Q", "Gain codes I / Q", "Saturated", "EVM before", "EVM after"
   :widths: 5, 9, 9, 10, 8, 14, 12, 10, 11, 10

    1,   +5.8,  -25.1, +0.064, +0.69, -2 / +7, 8 / 9, -, 36.8, 6.57
    2,   +9.5,  +14.9, +0.002, +0.36, -3 / -4, 8 / 8, -, 25.6, 6.38
    3,  +20.5,   +2.3, -0.010, -1.57, -5 / -1, 8 / 8, -, 29.7, 6.71
    4,   +5.8,   +6.6, -0.054, -1.76, -2 / -2, 8 / 8, -, 13.8, 6.44
    5,  +22.7,   -4.8, -0.018, -1.83, -6 / +1, 8 / 8, -, 33.3, 6.13
    6,   -0.2,  -10.6, +0.022, -1.31, +0 / +3, 8 / 8, -, 16.0, 6.01
    7,  +44.9,   +4.6, +0.013, -0.28, -12 / -1, 8 / 8, -, 64.0, 6.00
    8,   -1.2,  +42.7, -0.024, -0.39, +0 / -11, 8 / 8, -, 60.4, 6.46
    9,   +1.2,   +9.2, +0.003, -1.23, +0 / -2, 8 / 8, -, 14.3, 6.59
   10,  +14.7,   +7.1, +0.017, -1.56, -4 / -2, 8 / 8, -, 23.7, 5.97
   11,  +27.0,  +16.8, -0.082, -2.08, -7 / -4, 8 / 7, -, 45.2, 6.65
   12,   -6.7,   +4.9, +0.098, +0.33, +2 / -1, 8 / 9, -, 13.1, 6.26
   13,  -29.9,   -4.2, -0.102, -1.53, +8 / +1, 8 / 7, -, 42.8, 5.98
   14,   +3.8,  -22.2, +0.081, -1.86, -1 / +6, 8 / 9, -, 32.3, 6.01
   15,  +24.4,   -2.8, +0.091, -0.46, -7 / +1, 8 / 9, -, 35.2, 6.54
   16,  +11.1,  +21.0, +0.123, -0.50, -3 / -6, 8 / 9, -, 34.0, 6.24
   17,   -2.8,  +18.3, +0.045, -1.27, +1 / -5, 8 / 8, -, 26.7, 6.05
   18,   -0.4,  +10.0, +0.018, -0.37, +0 / -3, 8 / 8, -, 15.3, 6.11
   19,   -2.6,   -1.8, +0.032, -2.40, +1 / +0, 8 / 8, -, 7.5, 6.85
   20,  +11.0,  +25.1, -0.048, -1.88, -3 / -7, 8 / 8, -, 39.1, 6.19
   21,   -4.0,  -22.1, +0.007, -2.37, +1 / +6, 8 / 8, -, 32.2, 6.12
   22,   -3.9,   +1.1, -0.102, -1.55, +1 / +0, 8 / 7, -, 8.3, 6.15
   23,   +7.2,   -7.5, +0.098, -2.26, -2 / +2, 8 / 9, -, 15.8, 6.05
   24,   +5.1,  +10.6, -0.075, -2.45, -1 / -3, 8 / 7, -, 17.7, 6.46
   25,  -25.6,  +28.5, +0.040, -0.11, +7 / -8, 8 / 8, -, 54.1, 6.34
   26,   +1.0,   -9.7, +0.047, +0.40, +0 / +3, 8 / 8, -, 15.0, 6.42
   27,   +1.8,   -4.6, -0.118, -0.92, +0 / +1, 8 / 7, -, 9.1, 6.44
   28,  +13.7,  -16.8, -0.013, -0.06, -4 / +4, 8 / 8, -, 31.1, 6.58
   29,  -11.1,  +29.7, -0.017, +0.50, +3 / -8, 8 / 8, -, 45.0, 5.88
   30,  -26.3,  -15.2, +0.062, -1.51, +7 / +4, 8 / 9, -, 43.1, 5.93
   31,   +0.6,  +22.4, +0.026, -1.17, +0 / -6, 8 / 8, -, 32.1, 5.93
   32,  +34.1,  -16.9, -0.041, -0.43, -9 / +4, 8 / 8, -, 54.0, 6.42
   33,  -10.6,  +13.2, -0.110, -1.29, +3 / -4, 8 / 7, -, 24.6, 6.49
   34,  +32.3,   +8.6, -0.013, -0.43, -9 / -2, 8 / 8, -, 47.5, 6.45
   35,  -20.6,  +13.7, +0.046, -0.73, +5 / -4, 8 / 8, -, 35.2, 6.62
   36,  +15.6,  -18.2, +0.056, -3.10, -4 / +5, 8 / 8, -, 34.3, 6.40
   37,   -7.1,   +2.7, -0.052, +1.93, +2 / -1, 8 / 8, -, 12.3, 6.29
   38,  +14.1,   -3.2, +0.248, -2.04, -4 / +1, 7 / 9, -, 21.3, 6.17
   39,   +8.0,   +1.4, -0.109, -1.94, -2 / +0, 8 / 7, -, 13.0, 6.38
   40,   +5.1,   -9.9, +0.011, -1.09, -1 / +3, 8 / 8, -, 16.8, 6.53

9 Layout
========

aq_core is drawn by layout/aq_core.py (``make layout``), a gdstk script that
places the kit's npn13G2 cell and the kit's rppd and sg13_hv_pmos shapes and
wires them by hand-placed paths. Each emitter node's eight switches form a
common-centroid cluster of two rows by four, the four clusters sit round the
RF feed with I on one diagonal and Q on the other, and the TIA pairs and
ladders sit above (I) and below (Q). The Q routing mirrors the I routing.

.. figure:: aq_core_layout.png
   :width: 100 %

   Figure 9.1. aq_core, 12 565 µm² (``make layout-png``, from the built GDS)

The configuration signoff/aq_core.toml checks the drawn core alone. The
layout was not changed with the design, and in the same ``make signoff`` it
gave zero DRC errors in the kit's KLayout deck, an LVS match of 124 devices
and 32 ports, and a caught planted fault (a missing via in a ladder branch,
which fails LVS). signoff's verdict for the core was SIGNOFF OPEN, on
collector_wiring alone. The extracted wiring capacitance of the switch nets
is given below (signoff extract, Magic, capacitance only, every capacitor
that touches the net).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Nets
     - Capacitance
   * - e_ip, e_in, e_qp, e_qn
     - 9.50, 9.35, 9.35, 9.50 fF
   * - b_ip, b_in, b_qp, b_qn
     - 14.67, 15.19, 14.88, 14.95 fF
   * - c_ip, c_in, c_qp, c_qn
     - 15.03, 15.07, 15.14, 15.14 fF

The collector nets exceed the 15 fF of the own row collector_wiring by up to
0.14 fF after three recorded drawings (design note "Drawn core", section 5).
The IF bandwidth row is met on this extraction with 4.32 GHz of margin.

10 Open items
=============

The items below are not met or not closed, and are kept in signoff/pending
with their reasons. Every other row of section 5 is met.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - noise_figure
     - stretch row, missed at slow_hot alone: 11.07 dB (fast_cold) to 15.94 dB (slow_hot) against 14 dB (model estimate, section 7.3)
   * - collector_wiring
     - own row of the drawn core, missed: 15.14 fF against 15 fF after three drawings
   * - power_up_stress
     - with iref late, the beta helper and the TIA and buffer tails see up to 2.29 V of V_CE before iref arrives (section 4)
   * - lo_swing
     - the LO swing at each base is 0.222 to 0.236 V at ss, 27 °C and 2.375 V against the 0.25 to 0.30 V aimed for (study_emitter_node, extracted core, design note "Emitter node and front-end match", section 10.3), and 0.216 to 0.228 V at slow_hot (the same study run by ``make datasheet-plots``). Each base presents about 28 ohm in parallel form, so +3 dBm gives at most 0.237 V through a lossless match.
