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
A pd input powers the macro down by opening a header switch to its internal
supply, and an iref-good detector holds it down until the reference current
is near its working value, so vdd and iref may come up in either order and
at any rate. While pd is low, iref must not fall to zero in less than 1 µs
(section 4.1).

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
     - x10 mirror of iref, 2.5 mA quad tails at 27 °C over rsil emitter resistors, so that they fall by about 0.23 % per K and the held offset codes keep their trim over temperature, vb_tail with its beta helper, vb_lo (a divider at 0.684 of vdd) and vb_dac, whose DAC unit is two thirds from a PTAT core and one third from iref
   * - aq_power
     - 16 mm sg13_hv_pmos header from vdd to the internal supply vddi, which every other block uses, with a pull-down on vddi, the iref-good detector and the header's slow gate drive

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
     - reference current, 100 µA into the macro, before or after vdd; removed over 1 µs or more, or after pd (section 4.1)
   * - offs_i4..0, offs_q4..0
     - input
     - offset codes, two's complement, 0 V or vdd; a positive code raises if_p − if_n
   * - gain_i3..0, gain_q3..0
     - input
     - gain codes, binary, code 8 at the centre; a higher code gives more gain
   * - pd
     - input
     - power-down, vdd to power down and 0 V in operation; it has no pull-down and must be driven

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
     - gain row also run from −3 to +6 dBm at every corner, see below
   * - Reference current
     - 100 µA
     - before or after vdd, and the detector releases at 42 to 59 µA (section 4.1)
   * - IF load
     - 100 ohm differential per pair
     -

Every row of section 5 that drives the LO was run at +3 dBm. The conversion
gain against LO power was run at all five corners (study_lo_power, extracted
layouts, −3, 0, +3 and +6 dBm, figure 6.3). slow_hot has the least gain at
every LO power. Its gain falls 0.62 dB from +3 to 0 dBm, to 5.96 dB, and is
4.54 dB at −3 dBm and 6.70 dB at +6 dBm. The other corners keep at least
7.90 dB over the sweep. The gain row therefore holds from −3 to +6 dBm of LO
power a pair at every corner, the whole range that was run. No other row was
run away from +3 dBm.

4.1 Power-down
--------------

The macro has the states below. vddi is the internal supply behind the
header, and the currents leave out the 100 µA of iref itself.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 52

   * - pd
     - iref
     - State
     - Current into vdd
   * - 0 V
     - present
     - operating
     - 41.5 mA at typical (power row, section 5)
   * - 0 V
     - under the release level
     - held down by the detector
     - up to a tenth of iref through the detector, leakage alone without iref
   * - vdd
     - either
     - powered down
     - 0.1 to 189 nA of the header's leakage

The detector compares a tenth of iref with the drop across an rppd, the
material of the TIA loads, so the macro is held down until its tails can
drop enough across their loads. The table below gives its levels and the
largest V_CE of any npn13G2 with vdd up and pd low, over a sweep of iref
held from 0 to 100 µA in 0.5 µA steps and over ramps of iref up and down of
10 µs each (iref_sweep of the fresh-clone CI run of README.md, section 6,
extracted layouts).

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 36

   * - Corner
     - Release, rising iref
     - Drop, falling iref
     - Largest V_CE, sweep and ramps
   * - typical
     - 49.7 µA
     - 42.3 µA
     - 1.35 V
   * - slow_cold
     - 43.7 µA
     - 36.8 µA
     - 1.41 V
   * - slow_hot
     - 42.2 µA
     - 35.8 µA
     - 1.32 V
   * - fast_cold
     - 58.2 µA
     - 49.9 µA
     - 1.39 V
   * - fast_hot
     - 56.7 µA
     - 48.6 µA
     - 1.52 V

Eight mismatch samples moved the release to 54.7 to 58.7 µA at fast_hot and
56.2 to 60.8 µA at fast_cold, and kept V_CE under 1.55 V (the same bench with
``--samples 8``). Rising iref may arrive at any rate. A step of iref 200 ns
after vdd (powerdown, every corner) and rises over 100 ns and 1 µs (four
corners, design note "iref-good detector", section 6) kept every npn13G2
under 1.47 V. A falling iref must take 1 µs or more from 100 µA to zero
while pd is low, or pd must be asserted first. A fall in 300 ns took the
tails to 1.61 V at fast_hot, and in 10 ns to 1.84 V, because the tails lose
their current before the header opens and vddi collapses (design note
"iref-good detector", section 6). This case is listed in section 10.

Powered down, vddi is held at vss, so no collector sits at vdd with its
current off. After pd falls, or after a late iref is released, vddi rises at
about 10 mV/ns, so that the bias follows the supply, and every tail is
within 1 % and each IF common mode within 10 mV of its settled level 571 to
652 ns after pd falls (wake_time row, 750 ns, figure 6.9). Over a 100 ns
supply ramp with iref 200 ns late, both pd transitions, and six LO periods at
+3 dBm with the macro powered down, no npn13G2 exceeds 1.46 V of V_CE and no
MOS 2.68 V between two terminals. The figures come from the powerdown and
pd_states benches at every corner on the extracted layouts (design note
"Power-down and the safe wake", section 3). With iref rising with vdd on a
10 µs ramp, every npn13G2 stays under 1.43 V (startup bench).

5 Electrical characteristics
============================

The table below gives every row of the specification and the project's own
rows, with the worst figure over the five corners (and, for the trim rows,
over four fixed-seed mismatch samples at each corner) and its margin to the
limit. The figures come from one whole sign-off run (the fresh-clone CI run
of README.md, section 6, the same ``signoff run`` that ``make signoff``
calls) on the macro with the extracted core, TIA, offset DAC and buffer and
with the bias, power-down and RF and LO networks on their schematics, except
the model rows, which come from the model benches of the same run. signoff's
own report calls this netlist "schematic", since its configuration is of
kind models. Its verdict for the macro was SIGNOFF PASS, with all 28 rows
that gate met and all four planted faults caught. aq_power's devices come
first in the netlist, so every change to aq_power draws every mismatch sample
anew, and the trim rows' samples are not the chips of the runs before the
present iref-good detector. The quad tails over rsil kept that draw. SSB conversion is at 240 GHz LO (+3 dBm), 241 GHz RF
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
     - 89.71°
     - typical
     - 4.71°
     - transistors
   * - function, Q output phase relative to I
     - 80 to 100°
     - 89.53°
     - fast_cold
     - 9.53°
     - transistors
   * - gain_typical, SSB conversion gain
     - ≥ 7 dB
     - 9.27 dB
     - typical
     - 2.27 dB
     - transistors
   * - gain, SSB conversion gain
     - ≥ 4 dB
     - 6.59 dB
     - slow_hot
     - 2.59 dB
     - transistors
   * - if_bandwidth, IF 3-dB bandwidth
     - ≥ 8 GHz
     - 11.67 GHz
     - slow_hot
     - 3.67 GHz
     - transistors
   * - p1db, input 1 dB compression point
     - ≥ −12 dBm
     - −10.29 dBm
     - fast_cold
     - 1.71 dB
     - transistors
   * - imbalance_after_trim
     - ≤ 0.3 dB
     - 0.115 dB
     - slow_cold, sample 2
     - 0.185 dB
     - transistors
   * - offset_after_trim, larger of I and Q
     - ≤ 10 mV
     - 6.65 mV
     - fast_cold, sample 4
     - 3.35 mV
     - transistors
   * - power, supply power with the LO on
     - ≤ 200 mW
     - 103.8 mW
     - typical
     - 96.2 mW
     - transistors
   * - emitter_headroom, standing over peak RF emitter current at P1dB
     - ≥ 1
     - 1.14
     - slow_hot
     - 0.14
     - transistors
   * - vce_max, highest V_CE of any npn13G2
     - ≤ 1.6 V
     - 1.36 V
     - fast_hot
     - 0.24 V
     - transistors
   * - mos_rating, highest voltage across any sg13_hv MOS
     - ≤ 3.3 V
     - 2.63 V
     - fast_hot
     - 0.67 V
     - transistors
   * - tia_stability, TIA loop phase margin, codes 0, 8 and 15
     - ≥ 45°
     - 86.6°
     - fast_cold
     - 41.6°
     - transistors
   * - bias_stability, beta-helper loop phase margin
     - ≥ 45°
     - 89.6°
     - fast_hot
     - 44.6°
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
     - 3.89 mV
     - fast_cold
     - 0.11 mV
     - transistors
   * - gain_trim_step, largest step of the gain trim
     - ≤ 0.15 dB
     - 0.145 dB
     - fast_cold
     - 0.005 dB
     - transistors
   * - model_agreement, model gain against the transistors
     - ≤ 0.5 dB
     - 0.057 dB
     - slow_hot
     - 0.443 dB
     - model and transistors
   * - imbalance_before_trim (printed)
     - none
     - 0.001 to 0.220 dB
     - all samples
     -
     - transistors
   * - noise_figure, SSB (stretch)
     - ≤ 14 dB
     - 15.87 dB
     - slow_hot
     - missed by 1.87 dB
     - model
   * - phase_error (stretch)
     - ≤ 3°
     - 0.47°
     - fast_cold
     - 2.53°
     - transistors
   * - trim_draw_steady (own row)
     - = 1
     - 1
     - every sample
     -
     - transistors
   * - offset_move, move of the untrimmed offset from 27 °C and 2.5 V to the corner, codes 0 (own row)
     - ≤ 8 mV
     - 6.50 mV
     - fast_cold, sample 4
     - 1.50 mV
     - transistors
   * - model_dac_lsb, DAC step in the model (own row)
     - ≤ 4 mV
     - 3.89 mV
     - fast_cold
     - 0.11 mV
     - model
   * - rf_return, RF port reflection at 241 GHz (own row)
     - ≤ −10 dB
     - −10.56 dB
     - slow_hot
     - 0.56 dB
     - transistors
   * - collector_wiring, largest collector net of aq_core (own row)
     - ≤ 15 fF
     - 15.14 fF
     - extraction
     - missed by 0.14 fF
     - extracted layout
   * - pd_current, current into vdd powered down (own row)
     - ≤ 10 µA
     - 0.19 µA
     - fast_hot
     - 9.81 µA
     - transistors
   * - pd_vce_max, highest V_CE in power-down, wake and late iref (own row)
     - ≤ 1.6 V
     - 1.46 V
     - slow_cold
     - 0.14 V
     - transistors
   * - pd_mos_vmax, highest MOS voltage over the same runs (own row)
     - ≤ 3.3 V
     - 2.68 V
     - fast_cold
     - 0.62 V
     - transistors
   * - wake_time, pd falling to settled tails and IF levels (own row)
     - ≤ 750 ns
     - 652 ns
     - fast_hot
     - 98 ns
     - transistors
   * - iref_vce_max, highest V_CE with vdd up and pd low, iref held from 0 to 100 µA and ramped up and down (own row)
     - ≤ 1.6 V
     - 1.52 V
     - fast_hot
     - 0.08 V
     - transistors

The best figures over the corners are 11.28 dB of gain (fast_cold), 17.35 GHz
of IF bandwidth (fast_cold) and −5.89 dBm of P1dB (slow_hot). The I/Q phase
comes from ideal quadrature LO sources at the bench, so it shows the macro's
own quadrature, and its error is 0.25 to 0.47° over the corners (conv bench).
The noise figure is missed at slow_hot alone (11.25 to 13.45 dB at the other
corners), and collector_wiring is missed on the drawn core. Both are listed
in section 10. The own rows of the other drawn cells are given in section 9.

The corners are listed below. Each block's shortest bench was also run at the
crossings of these ranges on an earlier design (design note "Crossed
corners", sections 2 and 3). On the built design only conv was run again at
every crossing, on the extracted core (the same note, section 4). Its least
gain was 4.92 dB, with ss devices and bcs resistors and capacitors at 85 °C and
2.375 V, and its I/Q phase lay between 89.57 and 89.71°. With the quad tails
over rsil, conv was run again at the three crossings at 85 °C (slow_rc_bcs,
slow_rc_typical and fast_hot_low, signoff sim one corner at a time, extracted
layouts): 4.65, 5.71 and 8.41 dB, so slow_rc_bcs keeps 0.65 dB over the 4 dB
of the gain row, with the phase at 89.60 to 89.74°. The other crossings were
not run again on this design. These crossings were run with the TIA, DAC and
buffer on their schematics and were not repeated on their extractions, whose
conv figures at the five corners moved by 0.01 dB at most. The other benches
were not run again at the crossings.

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
the fresh-clone CI run of README.md, section 6 (commit 79d6032, extracted
core, TIA, offset DAC and buffer), with study_lo_power run by the same target
at the five corners on the same design. Figure 6.8 comes from ``make evm`` on
the typical model of the drawn baseband's sign-off run before power-down and
was not made again (section 8.2). Solid lines are the I channel and dashed lines the Q
channel where both are drawn.

.. figure:: curves/if_response.png

   Figure 6.1. IF response of I and Q at the five corners (ifbw bench of the
   sign-off run, extracted layouts). The least 3 dB bandwidth is 11.67 GHz at
   slow_hot.

.. figure:: curves/compression.png

   Figure 6.2. Conversion gain against RF power at the five corners (p1db
   bench of the sign-off run, three power steps, extracted layouts).

.. figure:: curves/lo_power.png

   Figure 6.3. Conversion gain against LO available power at the five corners
   (study_lo_power, whole macro, extracted layouts), with the 4 dB of the gain
   row. slow_hot has the least gain, 5.96 dB (I) at 0 dBm and 4.54 dB (I) at
   −3 dBm.

.. figure:: curves/rf_reflection.png

   Figure 6.4. RF input reflection at 241 GHz against 100 ohm differential,
   with the LO on, at the five corners, from the RF port's voltage and current
   in the conv bench of the sign-off run (whole macro, extracted layouts). The
   magnitude of S11 is −10.56 dB (slow_hot) to −15.76 dB (fast_cold), and the
   own row rf_return holds it to −10 dB.

.. figure:: curves/gain_trim.png

   Figure 6.5. I-channel gain against gain code at the five corners
   (gain_step bench of the sign-off run, extracted layouts).

.. figure:: curves/dac.png

   Figure 6.6. I-channel output offset against offset code at the five
   corners (dac bench of the sign-off run, extracted layouts).

.. figure:: curves/spreads.png

   Figure 6.7. Untrimmed output offset and I/Q imbalance of the trim bench's
   twenty samples (sign-off run, extracted layouts).

.. figure:: curves/evm.png

   Figure 6.8. QPSK EVM of 40 model instances at typical, before and after
   trim (``make evm``, model).

.. figure:: curves/wake.png

   Figure 6.9. Wake after pd falls at the five corners, LO off (powerdown
   bench of the fresh-clone CI run of README.md, section 6, extracted
   layouts): the least of the ten tails as a share of its settled level, and
   each IF common mode's distance from its settled level (solid I, dashed
   Q). The common modes follow vddi and set the wake time, 571 to 652 ns.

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
that corner on the extracted layouts. The runs are listed below.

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
     - transient, RF at −30 dBm: 1 GHz tone of the quads' differential collector current, fitted over 0.25 ns after 0.3 ns
     - front end, quads, TIAs and DACs without the buffers, LO at +3 dBm
   * - k3 of the quads, k3q
     - the same transient, resumed at −9 dBm, the collector current fitted over 0.4 ns at a fixed point of the IF cycle; one k3q from the sum of the I and Q amplitudes
     - the same
   * - k3 of the TIA and buffer, k3b
     - transient with 1 GHz test currents at the TIA inputs of the quads' peak currents at −30, −15 and −9 dBm (−15 dBm from their cubic), each read over one IF period with the 3rd and 5th IF harmonics
     - every block, LO and RF ports idle through 50 ohm

The quads' conversion is read from the collector currents of their switches
in a transient of the front end, the quads and the real TIA inputs, without
the buffers. The model's k3 is k3q + k3b·g², which is the third-order term of
the quads' compression followed by the baseband's, with g the mean of I and
Q. At typical the quads give 0.138 and the TIA and buffer 0.738 per V². The
whole macro runs once more at −30 dBm (0.55 ns) to give the transistors'
conversion gain, and nothing of it enters the model, so model_agreement tests
a prediction (design note "Model parameters from block runs of their own").

7.2 Agreement
-------------

The model and the transistors compare as below (model bench of the sign-off
run of section 5, extracted layouts). The transistors' P1dB and IF bandwidth are those of
the p1db and ifbw benches of the same run, lesser of I and Q.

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
     - 9.30 / 9.28 dB
     - 9.30 / 9.25 dB
     - 0.034 dB
     - −8.07 / −8.34 dBm
     - 15.10 / 14.16 GHz
     - 13.2 dB
     - 77 s
   * - slow_cold
     - 9.48 / 9.45 dB
     - 9.47 / 9.43 dB
     - 0.028 dB
     - −7.20 / −8.01 dBm
     - 14.08 / 13.25 GHz
     - 13.4 dB
     - 95 s
   * - slow_hot
     - 6.64 / 6.63 dB
     - 6.60 / 6.57 dB
     - 0.057 dB
     - −5.37 / −5.89 dBm
     - 12.48 / 11.67 GHz
     - 15.9 dB
     - 90 s
   * - fast_cold
     - 11.33 / 11.28 dB
     - 11.33 / 11.27 dB
     - 0.015 dB
     - −10.71 / −10.29 dBm
     - 18.42 / 17.35 GHz
     - 11.2 dB
     - 92 s
   * - fast_hot
     - 8.55 / 8.51 dB
     - 8.54 / 8.48 dB
     - 0.030 dB
     - −8.37 / −8.43 dBm
     - 15.97 / 15.02 GHz
     - 13.5 dB
     - 79 s

The gain agrees within 0.057 dB at every corner, against the 0.5 dB of
model_agreement, and the model's I/Q phase is within 0.06° of the
transistors'. The aim of 5 % on the bandwidth and 0.5 dB on P1dB is missed
and listed in section 10. The model's bandwidth is 6.2 to 6.9 % above that of
the ifbw bench, because its Z(f) is the baseband's alone while ifbw moves the
RF tone from 241 to 288 GHz, through the front end's own response. Its P1dB
lies between 0.42 dB below (fast_cold) and 0.81 dB above (slow_cold) that of
the p1db bench, because the cubic is fitted to drives up to −9 dBm and the
slow corners compress near −6 to −8 dBm. The model's blocks run from vdd
without the power-down header, whose drop the macro run alone includes. The
model's offsets are read with the LO idle, 0.23 to 1.08 mV below the output
with the LO on, which the bench reads in its whole-macro run at every corner.
The bench costs 77 to 95 s of ngspice a corner, of which the quads' transient
is 42 to 49 s.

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
(two rppd halves) alone gives 4.4 to 5.3 % of the I output noise at every
corner (model bench), which shows that the kit's poly resistors make noise in
.noise. The estimate is 11.25 to 15.87 dB against the 14 dB of the stretch row
noise_figure, which is missed at slow_hot alone.

7.4 Planted fault
-----------------

The doubled DAC unit current (tests/faults/dac_unit_doubled.patch) is planted
twice. The patch removes the second device of the vb_dac diode in aq_bias, so
the diode holds four unit fingers against the eight that the DAC cells mirror.
It fails dac_lsb on the transistors and the own row model_dac_lsb, the model's
mean offset step per code from its block run (bench model_dac, the model's
offset runs alone). Both were caught in the sign-off run, with a step of 7.01
to 7.62 mV over the five corners in either.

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

The spreads below were measured on the transistors. The offsets come from
``make offset-coverage`` (40 fixed-seed samples a process at 27 °C and 2.5 V,
LO on, RF off, both channels), which was run on the extracted core with the
TIA, DAC and buffer on their schematics and was not repeated on their
extractions. The imbalance and I/Q phase come from the trim bench's samples
of the sign-off run on the four extractions before power-down (four seeds a
process, before trim, at each corner). ``make spreads`` and the offset-coverage target write
them to tables/spreads.json.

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
     - 0.113 dB
     - −1.06°, 0.92°
   * - ss
     - +3.1 mV, 16.8 mV
     - 3.23
     - 0.141 dB
     - −1.04°, 0.91°
   * - ff
     - +3.0 mV, 14.8 mV
     - 3.84
     - 0.094 dB
     - −1.24°, 0.97°

The DAC reaches at least 55.4 mV either way from code 0 at tt, 54.2 mV at ss
and 56.7 mV at ff (the eight channels of the first four samples), which
covers 3.23 to 3.84 sigma of the untrimmed offset against the 3 sigma aimed
for. A second draw of 40 samples at ss gave a sigma of 16.30 mV and a largest
offset of +50.8 mV, inside the reach of the first draw, or 3.33 sigma (design
note "Offset coverage of the DAC over mismatch", section 6). The target was
run again on the design with all four extractions and power-down, which gave
a sigma of 14.73, 16.91 and 15.55 mV and a reach over sigma of 3.64, 3.11 and
3.51 at tt, ss and ff (the same note and section). On the netlist with the
present iref-good detector, which draws every sample anew, it gave 14.83,
17.28 and 15.03 mV and 3.65, 3.07 and 3.68, with every channel inside the
reach. With the quad tails over rsil, which keep that draw, it gave 14.77,
16.61 and 15.12 mV and 3.66, 3.19 and 3.66, with every channel inside the
reach again (the same note and section). The table above and the EVM of section 8.2 keep the earlier run. The imbalance is
a magnitude in the trim bench's output, so its sigma is taken about zero. The
phase error is the magnitude of the I/Q phase less 90°, so a negative mean
lies below 90°. With mismatch, the untrimmed I/Q phase departs from 90° by
0.00 to 2.50° over the twenty samples, against 0.25 to 0.44° without mismatch
(phase_error row). The trim does not correct the phase. The imbalance sigma
is 0.04 to 0.05 dB larger than on the schematics of the TIA, DAC and buffer,
because the extraction numbers the devices anew, so each sample draws its
mismatch afresh, and because each TIA resistor is now two halves with draws
of their own. The trim takes it out in every sample (imbalance_after_trim,
0.167 dB at the most).

The trim bench was also run on eight samples of a second draw at typical,
slow_cold and slow_hot (trim, ``--samples 8 --seed 2``, extracted core, the
other blocks on their schematics, not repeated on their extractions). No
offset code saturated, the offset after trim was at most 7.17 mV and the
imbalance after trim at most 0.082 dB (design note "Quad offset against the
DAC range", section 7).

The codes are found at 27 °C and 2.5 V and held, so the offset after trim
at a corner is the trim's residual plus the untrimmed offset's own move from
27 °C. The quad switches' base-emitter capacitance mismatch weakens with
temperature against their V_BE mismatch, so the quad tails run over rsil
emitter resistors and fall by about 0.23 % per K, which holds the own quad's
part (design note "Offset drift", sections 2 to 4). ``make offset-drift``
finds the codes of the same 40 samples a process at 27 °C and 2.5 V and holds
them at −20 and 85 °C on the process's supply. The move of the untrimmed
offset is given below, with the largest offset after trim over both channels
and both ends (offset_drift, extracted layouts, gain codes 8, RF off).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Process
     - Move to −20 °C, rms and largest
     - Move to 85 °C, rms and largest
     - Largest after trim
     - Reads past 10 mV
   * - tt, 2.5 V
     - 2.27 mV, +7.21 mV
     - 2.50 mV, −7.15 mV
     - +8.84 mV
     - 0 of 160
   * - ss, 2.375 V
     - 1.88 mV, +6.33 mV
     - 2.08 mV, −7.08 mV
     - +6.90 mV
     - 0 of 160
   * - ff, 2.625 V
     - 2.90 mV, +7.47 mV
     - 3.13 mV, −7.83 mV
     - −8.35 mV
     - 0 of 160

In the trim bench of the sign-off run, the twenty samples keep at most
6.65 mV after trim (fast_cold, sample 4, Q), and their untrimmed offset moves
by at most 6.50 mV from 27 °C and 2.5 V to the corner (own row offset_move,
8 mV, which leaves half of a 4 mV LSB for the trim's residual).

Figure 6.7 shows the untrimmed offsets and imbalance of the trim samples of
the sign-off run (section 6).

8.2 QPSK EVM over 40 trimmed instances
--------------------------------------

``make evm`` builds 40 instances of the typical model of the sign-off run with
fixed seeds. Each instance draws each channel's untrimmed output offset, an
I/Q gain error and an I/Q phase error from the tt spreads above, trims them
through ``trim.trim_pair`` and holds the codes. The signal is Gray-coded QPSK
with root-raised-cosine pulses of roll-off 0.25 at 24.0 GBd, which fills the
model's 15.1 GHz IF bandwidth at typical, received at −25 dBm available
(4096 symbols, 8 samples a symbol). It passes the model's conversion,
compression, IF poles and zeros, imbalance, offset and noise, with the source
noise of both bands added. The receiver applies the matched filter, samples at
the delay of the nominal model (14.81 ps), fits one complex gain and takes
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
     - 6.60 %
     -
     -
     -
   * - before trim (codes 0 and 8)
     - 30.2 %
     - 29.1 %
     - 63.8 %
     - 7
   * - after trim
     - 6.14 %
     - 6.09 %
     - 6.66 %
     - 19

The nominal case is read at codes 0 and 8, so it keeps the model's own offset
of +1.73 mV at code 0. The rest of its 6.60 % is mostly intersymbol
interference from the IF poles at a symbol rate that fills the bandwidth, and
noise. Before trim, the untrimmed offsets dominate. After trim, all 40
instances lie between 5.66 and 6.66 %. No offset code saturated (codes −12 to
+8) and no gain code reached 0 or 15 (codes 7 to 10). The worst instance after
trim, 19, keeps residual offsets of +1.22 and −1.85 mV and gives 5.88 %
without them. Figure 6.8 shows the histogram.

Each instance is listed below, as build/evm/evm.csv of ``make evm`` gives it
(model, typical; offsets in mV, imbalance in dB, phase error in degrees, EVM
in percent).

.. csv-table::
   :header: "#", "Offset I", "Offset Q", "Imbalance", "Phase", "Offset codes I / Q", "Gain codes I / Q", "Saturated", "EVM before", "EVM after"
   :widths: 5, 9, 9, 10, 8, 14, 12, 10, 11, 10

    1,   +5.8,  -25.1, +0.109, +0.69, -2 / +7, 8 / 9, -, 36.7, 6.36
    2,   +9.5,  +14.9, +0.003, +0.36, -3 / -4, 8 / 8, -, 25.5, 6.17
    3,  +20.5,   +2.3, -0.017, -1.55, -5 / -1, 8 / 8, -, 29.5, 6.52
    4,   +5.8,   +6.6, -0.091, -1.74, -2 / -2, 8 / 7, -, 13.7, 6.24
    5,  +22.7,   -4.8, -0.030, -1.81, -6 / +1, 8 / 8, -, 33.1, 5.92
    6,   -0.2,  -10.6, +0.038, -1.29, +0 / +3, 8 / 8, -, 15.9, 5.79
    7,  +44.9,   +4.6, +0.023, -0.27, -12 / -1, 8 / 8, -, 63.8, 5.79
    8,   -1.2,  +42.7, -0.040, -0.38, +0 / -11, 8 / 8, -, 60.2, 6.26
    9,   +1.2,   +9.2, +0.005, -1.21, +0 / -2, 8 / 8, -, 14.2, 6.40
   10,  +14.7,   +7.1, +0.029, -1.54, -4 / -2, 8 / 8, -, 23.6, 5.75
   11,  +27.0,  +16.8, -0.138, -2.05, -7 / -4, 8 / 7, -, 45.1, 6.45
   12,   -6.7,   +4.9, +0.166, +0.33, +2 / -1, 8 / 9, -, 13.0, 6.06
   13,  -29.9,   -4.2, -0.172, -1.51, +8 / +1, 8 / 7, -, 42.7, 5.76
   14,   +3.8,  -22.2, +0.137, -1.83, -1 / +6, 8 / 9, -, 32.1, 5.79
   15,  +24.4,   -2.8, +0.153, -0.45, -7 / +1, 8 / 9, -, 35.0, 6.34
   16,  +11.1,  +21.0, +0.208, -0.49, -3 / -6, 7 / 9, -, 33.8, 6.03
   17,   -2.8,  +18.3, +0.076, -1.25, +1 / -5, 8 / 9, -, 26.6, 5.83
   18,   -0.4,  +10.0, +0.030, -0.36, +0 / -3, 8 / 8, -, 15.2, 5.90
   19,   -2.6,   -1.8, +0.053, -2.37, +1 / +0, 8 / 8, -, 7.4, 6.66
   20,  +11.0,  +25.1, -0.081, -1.86, -3 / -7, 8 / 7, -, 38.9, 5.97
   21,   -4.0,  -22.1, +0.012, -2.34, +1 / +6, 8 / 8, -, 32.1, 5.89
   22,   -3.9,   +1.1, -0.172, -1.53, +1 / +0, 8 / 7, -, 8.1, 5.94
   23,   +7.2,   -7.5, +0.165, -2.23, -2 / +2, 8 / 9, -, 15.7, 5.84
   24,   +5.1,  +10.6, -0.126, -2.42, -1 / -3, 8 / 7, -, 17.6, 6.25
   25,  -25.6,  +28.5, +0.068, -0.10, +7 / -8, 8 / 9, -, 53.9, 6.11
   26,   +1.0,   -9.7, +0.080, +0.40, +0 / +3, 8 / 9, -, 14.9, 6.20
   27,   +1.8,   -4.6, -0.199, -0.90, +0 / +1, 9 / 7, -, 9.0, 6.23
   28,  +13.7,  -16.8, -0.022, -0.06, -4 / +4, 8 / 8, -, 30.9, 6.38
   29,  -11.1,  +29.7, -0.028, +0.50, +3 / -8, 8 / 8, -, 44.9, 5.66
   30,  -26.3,  -15.2, +0.106, -1.49, +7 / +4, 8 / 9, -, 42.9, 5.70
   31,   +0.6,  +22.4, +0.044, -1.15, +0 / -6, 8 / 8, -, 31.9, 5.71
   32,  +34.1,  -16.9, -0.070, -0.42, -9 / +4, 8 / 7, -, 53.8, 6.23
   33,  -10.6,  +13.2, -0.185, -1.27, +3 / -4, 9 / 7, -, 24.4, 6.28
   34,  +32.3,   +8.6, -0.021, -0.42, -9 / -2, 8 / 8, -, 47.3, 6.24
   35,  -20.6,  +13.7, +0.078, -0.72, +5 / -4, 8 / 9, -, 35.1, 6.41
   36,  +15.6,  -18.2, +0.095, -3.06, -4 / +5, 8 / 9, -, 34.1, 6.17
   37,   -7.1,   +2.7, -0.088, +1.91, +2 / -1, 8 / 7, -, 12.2, 6.09
   38,  +14.1,   -3.2, +0.419, -2.02, -4 / +1, 7 / 10, -, 21.3, 5.96
   39,   +8.0,   +1.4, -0.183, -1.92, -2 / +0, 9 / 7, -, 12.9, 6.17
   40,   +5.1,   -9.9, +0.019, -1.07, -1 / +3, 8 / 8, -, 16.7, 6.33

9 Layout
========

Four cells are drawn, each by its own gdstk script in layout/ (``make
layout``), which places the kit's devices and wires them by hand-placed
paths. Each has its own configuration of kind analog, which checks the cell
alone: zero DRC errors in the kit's KLayout deck, an LVS match and one own
row. Their results in the ``make signoff`` of section 5 are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 36 20

   * - Cell
     - Area
     - LVS match
     - Own row
     - Planted layout fault
   * - aq_core
     - 12 565 µm²
     - 124 devices, 32 ports
     - collector_wiring, 15.14 fF against at most 15 fF (missed, listed)
     - missing ladder via, caught
   * - aq_tia
     - 649 µm²
     - 14 devices, 10 ports
     - tia_wiring, largest input or output net, 3.21 fF against at most 8 fF
     - missing out_p vias, caught
   * - aq_offset_dac
     - 1 539 µm²
     - 17 devices, 10 ports
     - dac_dnl, largest DNL of the 31 steps over 16 mismatch samples a corner, 0.378 LSB (slow) against at most 0.5 LSB
     - unit wired to the wrong cell, caught
   * - aq_buffer
     - 1 629 µm²
     - 11 devices, 7 ports
     - buffer_gain, gain at 1 GHz into 100 ohm, −1.72 dB (slow) against at least −2.0 dB
     - none

Every drawn cell's DRC was clean and every LVS matched. signoff's verdict was
SIGNOFF PASS for aq_tia, aq_offset_dac and aq_buffer, and SIGNOFF OPEN for
aq_core on collector_wiring alone.

9.1 Core
--------

aq_core is drawn by layout/aq_core.py, a gdstk script that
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
The IF bandwidth row is met on the four extractions with 3.73 GHz of margin.

9.2 TIA, offset DAC and buffer
------------------------------

aq_tia holds one channel's bleeds, collector loads, feedback resistors and
tail. Each matched resistor is two halves in parallel, and the four halves of
a pair stand in one row in the order p, n, n, p, with a dummy at each end. The
offset DAC's 31 sink units stand in two rows in common centroid, with a dummy
at each row end, and each steering pair stands side by side. The buffer's
followers stand in one row p, n, n, p, with the shared collector resistor
between them and the tails. The design notes "Drawn TIA resistors and tail",
"Drawn offset DAC" and "Drawn IF buffer" give the placement and the extracted
wiring of each net.

.. figure:: aq_tia_layout.png
   :width: 100 %

   Figure 9.2. aq_tia, 649 µm² (``make layout-png-aq_tia``)

.. figure:: aq_offset_dac_layout.png
   :width: 100 %

   Figure 9.3. aq_offset_dac, 1 539 µm² (``make layout-png-aq_offset_dac``)

.. figure:: aq_buffer_layout.png
   :width: 100 %

   Figure 9.4. aq_buffer, 1 629 µm² (``make layout-png-aq_buffer``)

In the macro's runs the DAC is simulated from a reduced copy of its
extraction, with each cell's units merged into one device and the floating
nodes of its divider bars taken out, because the units and the floating
nodes doubled the time of every transient. signoff holds the copy to the
schematic and to Magic's capacitance (design note "Drawn offset DAC",
section 7). The DAC's own row sees every unit with its own mismatch draw.
Drawing the three blocks moved the IF bandwidth down by 3.8 to 5.1 % and the
TIA loop margin by about 1°, and left the DAC step and the gain-trim step
within 0.0004 dB and 0.0001 mV (design note "Drawn baseband in the macro",
section 3).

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
     - stretch row, missed at slow_hot alone: 11.25 dB (fast_cold) to 15.87 dB (slow_hot) against 14 dB (model estimate, section 7.3)
   * - model_prediction
     - the model's IF bandwidth is 6.2 to 6.9 % above ifbw against an aim of 5 %, and its P1dB is 0.53 and 0.81 dB above p1db at slow_hot and slow_cold against an aim of 0.5 dB (section 7.2)
   * - collector_wiring
     - own row of the drawn core, missed: 15.14 fF against 15 fF after three drawings
   * - ci_cost
     - the latest whole CI run took 74.0 CPU-minutes and 63.7 conv runs against the 50 of the plan, the three before it 87.7 to 100.3 CPU-minutes and 49.8 to 64.3 conv runs, and the four before the present detector 154.0 to 186.7 CPU-minutes and 58.9 to 69.6 conv runs (README.md, section 6)
   * - iref_fast_removal
     - with vdd up and pd low, iref removed in 300 ns or less takes the tails to 1.61 to 1.84 V of V_CE at fast_hot, so pd must come first (section 4.1)

The late-iref stress that stood here is closed by power-down (section 4.1).
The LO swing aim of 0.25 to 0.30 V at each base has been withdrawn, because
each base presents about 28 ohm in parallel form, so +3 dBm a pair gives at
most 0.237 V through a lossless match. The swing is 0.222 to 0.236 V at ss,
27 °C and 2.375 V (study_emitter_node, extracted core, design note "Emitter
node and front-end match", section 10.3).
