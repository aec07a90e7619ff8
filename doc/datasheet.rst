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

The core (both quads, both TIA input pairs and both gain ladders) is one drawn
cell, aq_core. It passes the kit's KLayout DRC and an LVS match, and every
figure of this datasheet that comes from a transistor run uses its Magic
capacitance extraction. The other blocks are simulated as schematics with
estimated wire loads.

2 Blocks
========

The macro contains the blocks below (one SPICE subcircuit each, in circuits/).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - aq_match
     - RF network (27 pH across the port, 19 fF in series to each emitter node) and LO networks (25 fF in series, 10 pH from each base to vb_lo)
   * - aq_core (drawn)
     - both switching quads (four npn13G2 per switch), both TIA input pairs and both gain-trim ladders
   * - aq_tia
     - input bleeds, collector loads, tail and the 478 ohm feedback resistors of one TIA
   * - aq_offset_dac
     - signed 5-bit current-steering DAC with PTAT unit current, one a channel
   * - aq_buffer
     - emitter-follower pair into the 100 ohm load, one a channel
   * - aq_bias
     - PTAT reference from iref, 4 mA quad tails, vb_tail with its beta helper, vb_dac and vb_lo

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

Every figure of section 5 holds over the conditions below.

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
     - +3 dBm nominal, 0 to +6 dBm
     - see below
   * - Reference current
     - 100 µA
     - present before vdd passes 1.6 V
   * - IF load
     - 100 ohm differential per pair
     -

The LO range is set by the conversion gain row (4 dB at every corner). Only
typical and slow_hot were run against LO power (figure 6.3). slow_hot has the
least gain of the five corners at +3 dBm (5.78 dB against 7.47 to 9.68 dB
elsewhere). Its gain falls 1.7 dB when the LO drops from +3 to 0 dBm and is
4.04 dB at 0 dBm, with 0.04 dB of margin, and 6.49 dB at +6 dBm. The range of 0
to +6 dBm is therefore given for every corner.

The reference current must be present before vdd passes 1.6 V. With iref
applied 200 ns after vdd has settled, the beta helper and the TIA and buffer
tails see 2.25 to 2.29 V of V_CE until iref arrives (study_power_up, fast_hot,
schematic), above the 1.6 V rating. With iref rising with vdd, every npn13G2
stays under 1.35 V during the ramp (startup bench, every corner). This case
stays open as power_up_stress.

5 Electrical characteristics
============================

The table below gives every row of the specification and the project's own
rows, with the worst figure over the five corners (and, for the trim rows,
over four fixed-seed mismatch samples at each corner) and its margin to the
limit. The figures come from one whole sign-off run (``make signoff``, the
command that ``.ci/run`` calls) on the macro with the extracted core and the
other blocks on their schematics, except the model rows, which come from the
model bench of the same run. signoff's own report calls this netlist
"schematic", since four of the five blocks are not drawn. SSB conversion is at
240 GHz LO (+3 dBm), 241 GHz RF (−30 dBm) and 1 GHz IF into 100 ohm, with
gain codes 8 and offset codes 0 unless trimmed.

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
     - 90.17°
     - typical
     - 4.83°
     - transistors
   * - function, Q output phase relative to I
     - 80 to 100°
     - 90.31°
     - fast_cold
     - 9.69°
     - transistors
   * - gain_typical, SSB conversion gain
     - ≥ 7 dB
     - 8.22 dB
     - typical
     - 1.22 dB
     - transistors
   * - gain, SSB conversion gain
     - ≥ 4 dB
     - 5.78 dB
     - slow_hot
     - 1.78 dB
     - transistors
   * - if_bandwidth, IF 3-dB bandwidth
     - ≥ 8 GHz
     - 12.86 GHz
     - slow_hot
     - 4.86 GHz
     - transistors
   * - p1db, input 1 dB compression point
     - ≥ −12 dBm
     - −8.97 dBm
     - fast_cold
     - 3.03 dB
     - transistors
   * - imbalance_after_trim
     - ≤ 0.3 dB
     - 0.083 dB
     - fast_cold, sample 2
     - 0.217 dB
     - transistors
   * - offset_after_trim, larger of I and Q
     - ≤ 10 mV
     - 7.58 mV
     - slow_cold, sample 4
     - 2.42 mV
     - transistors
   * - power, supply power with the LO on
     - ≤ 200 mW
     - 118.2 mW
     - typical
     - 81.8 mW
     - transistors
   * - emitter_headroom, standing over peak RF emitter current at P1dB
     - ≥ 1
     - 1.76
     - slow_hot
     - 0.76
     - transistors
   * - vce_max, highest V_CE of any npn13G2
     - ≤ 1.6 V
     - 1.37 V
     - fast_hot
     - 0.23 V
     - transistors
   * - mos_rating, highest voltage across any sg13_hv MOS
     - ≤ 3.3 V
     - 2.63 V
     - fast_cold
     - 0.68 V
     - transistors
   * - tia_stability, TIA loop phase margin, codes 0, 8 and 15
     - ≥ 45°
     - 102.5°
     - fast_cold
     - 57.5°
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
     - 1.35 V
     - slow_cold
     - 0.25 V
     - transistors
   * - dac_lsb, offset DAC step at the output
     - ≤ 4 mV
     - 3.78 mV
     - fast_hot
     - 0.22 mV
     - transistors
   * - gain_trim_step, largest step of the gain trim
     - ≤ 0.15 dB
     - 0.130 dB
     - fast_cold
     - 0.020 dB
     - transistors
   * - model_agreement, model gain against the transistors
     - ≤ 0.5 dB
     - 0.023 dB
     - fast_cold
     - 0.477 dB
     - model and transistors
   * - imbalance_before_trim (printed)
     - none
     - 0.002 to 0.236 dB
     - all samples
     -
     - transistors
   * - noise_figure, SSB (stretch)
     - ≤ 14 dB
     - 17.8 dB
     - slow_hot
     - missed by 3.8 dB
     - model
   * - phase_error (stretch)
     - ≤ 3°
     - 0.31°
     - fast_cold
     - 2.69°
     - transistors
   * - trim_draw_steady (own row)
     - = 1
     - 1
     - every sample
     -
     - transistors
   * - model_dac_lsb, DAC step in the model (own row)
     - ≤ 4 mV
     - 3.78 mV
     - fast_hot
     - 0.22 mV
     - model
   * - collector_wiring, largest collector net of aq_core (own row)
     - ≤ 15 fF
     - 15.14 fF
     - extraction
     - missed by 0.14 fF
     - extracted layout

The best figures over the corners are 9.68 dB of gain (fast_cold), 19.3 GHz of
IF bandwidth (fast_cold) and −5.16 dBm of P1dB (slow_hot). The I/Q phase comes
from ideal quadrature LO sources at the bench, so it shows the macro's own
quadrature, and its 0.1 to 0.31° of error comes from the drawn core. The noise
figure and collector_wiring rows are missed and listed in section 10.

The corners are listed below. Each block's shortest bench was also run at the
crossings of these ranges (doc/notes/crossed_corners.md). Ss devices with bcs
resistors and capacitors at 85 C and 2.375 V give 2.84 dB of gain on the
extracted core, under the 4 dB of the gain row.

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
studies run by the same target on the same netlist, and ``make evm`` (model).
Solid lines are the I channel and dashed lines the Q channel where both are
drawn.

.. figure:: curves/if_response.png

   Figure 6.1. IF response of I and Q at the five corners (ifbw bench of the
   sign-off run, extracted core). The least 3 dB bandwidth is 12.86 GHz at
   slow_hot.

.. figure:: curves/compression.png

   Figure 6.2. Conversion gain against RF power at the five corners (p1db
   bench of the sign-off run, three power steps, extracted core).

.. figure:: curves/lo_power.png

   Figure 6.3. Conversion gain against LO available power at typical and
   slow_hot (study_lo_power, extracted core), with the 4 dB of the gain row.
   At slow_hot the gain is 4.04 dB (I) at 0 dBm and 1.36 dB at −3 dBm.

.. figure:: curves/rf_reflection.png

   Figure 6.4. RF input reflection at 241 GHz against 100 ohm, with the LO on,
   at the five corners (study_emitter_node, extracted core). The magnitude of S11 is −13.8 dB
   (fast_hot) to −20.9 dB (slow_cold).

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
     - AC, 0.1 to 100 GHz, differential test current at the TIA inputs, gain code 8; a fit of up to four poles and two zeros, within 0.04 to 0.07 dB of the run up to 1.5 times the 3 dB frequency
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
the magnitude of Z(1 GHz) from the AC run with the LO idle, so model_agreement tests the split
of the macro into a switching conversion and a small-signal transimpedance.

7.2 Agreement
-------------

The model and the transistors compare as below (model bench of the sign-off
run, extracted core). The transistors' P1dB and IF bandwidth are those of the
p1db and ifbw benches of the same run.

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
     - 8.24 / 8.23 dB
     - 8.22 / 8.22 dB
     - 0.016 dB
     - −7.1 / −7.6 dBm
     - 16.3 / 15.7 GHz
     - 14.8 dB
     - 81 s
   * - slow_cold
     - 8.30 / 8.31 dB
     - 8.28 / 8.29 dB
     - 0.019 dB
     - −6.1 / −7.2 dBm
     - 15.2 / 14.4 GHz
     - 14.8 dB
     - 110 s
   * - slow_hot
     - 5.80 / 5.84 dB
     - 5.78 / 5.83 dB
     - 0.013 dB
     - −4.7 / −5.2 dBm
     - 13.5 / 12.9 GHz
     - 17.8 dB
     - 82 s
   * - fast_cold
     - 9.73 / 9.71 dB
     - 9.71 / 9.68 dB
     - 0.023 dB
     - −9.0 / −9.0 dBm
     - 19.8 / 19.3 GHz
     - 12.7 dB
     - 110 s
   * - fast_hot
     - 7.49 / 7.48 dB
     - 7.48 / 7.47 dB
     - 0.014 dB
     - −7.5 / −7.8 dBm
     - 17.3 / 17.0 GHz
     - 15.2 dB
     - 100 s

The gain agrees within 0.023 dB at every corner, against the 0.5 dB of
model_agreement. The model's I/Q phase is within 0.09° of the transistors'.
The cubic through three powers puts the model's P1dB 0 to 1.1 dB above the
p1db bench, which steps closer to compression. The model's bandwidth, from
the AC run with the LO idle, is 0.3 to 0.8 GHz above the ifbw bench with the
LO on. The model's offsets are read with the LO idle, 0.16 to 0.71 mV below the
output with the LO on, which the bench also reads in its transient at every
corner. The bench
costs 81 to 110 s of ngspice a corner, against the 4 CPU-minutes allowed.

7.3 Noise estimate
------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so N_out is an estimate from .noise at 1 GHz on the circuit at
rest. The quads cannot switch in a noise analysis, so each quad is parked in
one switching state: DC sources of the LO's peak base swing (0.19 V) are placed
between the LO network and the bases in the noise deck alone. White tail noise
multiplied by a ±1 square wave keeps its density, so a parked quad passes the
tail noise to the output as hard switching does. The RF source resistors are
taken out of N_out, because F adds the source noise of both bands. The
estimate leaves out the noise of the switching transitions (both switches of a
pair conducting), flicker noise, LO noise, and the noise of the RF network
folded down from the LO harmonics.

A breakdown of the typical noise run by device, made while the bench was
written, gives 61 % of the output noise to the quad tails and their emitter
resistors, 16 % to the TIA bleeds, 11 % to the TIA input pairs and 7 % to the
feedback resistors. The I TIA's feedback resistor (an rppd) alone gives 3.2 to
3.9 % at every corner, which shows that the kit's poly resistors make noise
in .noise. The estimate is 12.7 to 17.8 dB against the 14 dB of the stretch
row noise_figure, which is missed at four corners.

7.4 Planted fault
-----------------

The doubled DAC unit current (tests/faults/dac_unit_doubled.patch) is planted
twice. It fails dac_lsb on the transistors and the own row model_dac_lsb, the
model's mean offset step per code from its DAC block run. Both were caught in
the sign-off run.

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
     - +4.6 mV, 23.7 mV
     - 1.81
     - 0.105 dB
     - +1.53°, 1.00°
   * - ss
     - +4.8 mV, 31.1 mV
     - 1.32
     - 0.171 dB
     - +1.42°, 0.95°
   * - ff
     - +4.3 mV, 16.3 mV
     - 2.73
     - 0.054 dB
     - +1.75°, 1.18°

The DAC reaches at least 42.8 mV either way from code 0 at tt, 41.1 mV at ss
and 44.5 mV at ff, which covers 1.32 to 2.73 sigma of the untrimmed offset
against the 3 sigma aimed for (listed as offset_coverage, section 10). The
imbalance is a magnitude in the trim bench's output, so its sigma is taken
about zero. With mismatch, the untrimmed I/Q phase departs from 90° by 0 to
3.6° over the twenty samples, against 0.1 to 0.31° without mismatch
(phase_error row). The trim does not correct the phase.

Figure 6.7 shows the untrimmed offsets and imbalance of the sign-off run's
trim samples.

8.2 QPSK EVM over 40 trimmed instances
--------------------------------------

``make evm`` builds 40 instances of the typical model of the sign-off run with
fixed seeds. Each instance draws each channel's untrimmed output offset, an
I/Q gain error and an I/Q phase error from the tt spreads above, trims them
through ``trim.trim_pair`` and holds the codes. The signal is Gray-coded QPSK
with root-raised-cosine pulses of roll-off 0.25 at 26.0 GBd, which fills the
model's 16.3 GHz IF bandwidth at typical, received at −25 dBm available
(4096 symbols, 8 samples a symbol). It passes the model's conversion,
compression, IF poles and zeros, imbalance, offset and noise, with the source
noise of both bands added. The receiver applies the matched filter, samples at
the delay of the nominal model (13.45 ps), fits one complex gain and takes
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
     - 7.32 %
     -
     -
     -
   * - before trim (codes 0 and 8)
     - 57.1 %
     - 54.8 %
     - 121.6 %
     - 7
   * - after trim
     - 7.16 %
     - 8.52 %
     - 36.3 %
     - 7

Without mismatch the EVM is 7.32 %, nearly all of it intersymbol interference
from the IF poles at a symbol rate that fills the bandwidth, and noise. Before
trim, the untrimmed offsets dominate. After trim, 38 instances lie between 6.6
and 9.6 %. The offset trim saturated on five channels (instances 7 I, 8 Q,
13 I, 32 I and 34 I, with untrimmed offsets of +73.7, +70.1, −49.7, +55.9 and
+52.9 mV). Two of them keep enough residual offset to raise the EVM: instance
7 (36.3 %, a residual offset of 21.8 mV on I) and instance 8 (30.6 %). Without
its residual offset, instance 7 would give 6.81 %. No gain code reached 0 or
15. Figure 6.8 shows the histogram.

Each instance is listed below, as build/evm/evm.csv of ``make evm`` gives it
(model, typical; offsets in mV, imbalance in dB, phase error in degrees, EVM
in percent).

.. csv-table::
   :header: "#", "Offset I", "Offset Q", "Imbalance", "Phase", "Offset codes I / Q", "Gain codes I / Q", "Saturated", "EVM before", "EVM after"
   :widths: 5, 9, 9, 10, 8, 14, 12, 10, 11, 10

    1,   +9.2,  -41.8, +0.101, +3.44, -3 / +13, 8 / 9, -, 70.5, 7.23
    2,  +15.2,  +24.2, +0.003, +3.07, -5 / -7, 8 / 8, -, 47.3, 7.66
    3,  +33.4,   +3.4, -0.016, +1.00, -10 / -1, 8 / 8, -, 55.3, 6.74
    4,   +9.2,  +10.6, -0.084, +0.79, -3 / -3, 8 / 7, -, 23.8, 6.69
    5,  +37.1,   -8.3, -0.028, +0.72, -11 / +3, 8 / 8, -, 62.5, 7.29
    6,   -0.8,  -17.8, +0.035, +1.28, +0 / +5, 8 / 8, -, 29.9, 7.20
    7,  +73.7,   +7.2, +0.021, +2.39, -16 / -2, 8 / 8, I, 121.6, 36.32
    8,   -2.4,  +70.1, -0.037, +2.27, +1 / -16, 8 / 8, Q, 114.4, 30.56
    9,   +1.5,  +14.8, +0.005, +1.37, +0 / -5, 8 / 8, -, 25.1, 7.34
   10,  +23.8,  +11.3, +0.027, +1.01, -7 / -3, 8 / 8, -, 43.6, 7.31
   11,  +44.1,  +27.3, -0.128, +0.45, -14 / -8, 8 / 7, -, 85.1, 7.20
   12,  -11.4,   +7.8, +0.154, +3.04, +3 / -2, 8 / 9, -, 23.6, 7.82
   13,  -49.7,   -7.4, -0.160, +1.04, +15 / +2, 8 / 7, I, 82.1, 6.93
   14,   +5.8,  -37.0, +0.127, +0.69, -2 / +11, 8 / 9, -, 61.6, 6.92
   15,  +39.9,   -5.1, +0.142, +2.20, -12 / +2, 8 / 9, -, 66.2, 7.36
   16,  +17.9,  +34.2, +0.194, +2.15, -6 / -11, 7 / 9, -, 63.4, 7.56
   17,   -5.1,  +29.8, +0.070, +1.32, +2 / -9, 8 / 9, -, 49.8, 7.06
   18,   -1.0,  +16.1, +0.028, +2.29, +0 / -5, 8 / 8, -, 27.3, 7.02
   19,   -4.6,   -3.4, +0.050, +0.10, +1 / +1, 8 / 8, -, 11.5, 6.90
   20,  +17.7,  +41.0, -0.075, +0.66, -5 / -13, 8 / 7, -, 73.2, 7.18
   21,   -7.0,  -36.8, +0.011, +0.13, +2 / +11, 8 / 8, -, 61.7, 6.79
   22,   -6.9,   +1.5, -0.160, +1.02, +2 / +0, 8 / 7, -, 13.2, 7.04
   23,  +11.4,  -12.7, +0.153, +0.26, -4 / +4, 8 / 9, -, 28.7, 6.99
   24,   +8.0,  +17.1, -0.117, +0.05, -2 / -5, 8 / 7, -, 31.5, 7.14
   25,  -42.5,  +46.6, +0.063, +2.57, +13 / -14, 8 / 9, -, 102.8, 7.13
   26,   +1.2,  -16.5, +0.074, +3.12, +0 / +5, 8 / 9, -, 27.9, 7.28
   27,   +2.5,   -8.0, -0.185, +1.70, -1 / +2, 9 / 7, -, 15.2, 7.12
   28,  +22.2,  -28.1, -0.021, +2.62, -7 / +9, 8 / 8, -, 59.0, 7.18
   29,  -18.8,  +48.7, -0.026, +3.23, +6 / -15, 8 / 8, -, 85.2, 7.18
   30,  -43.8,  -25.4, +0.098, +1.06, +13 / +8, 8 / 9, -, 82.8, 7.13
   31,   +0.6,  +36.5, +0.041, +1.43, +0 / -11, 8 / 8, -, 60.0, 6.83
   32,  +55.9,  -28.2, -0.065, +2.23, -16 / +9, 8 / 7, I, 102.9, 9.59
   33,  -17.8,  +21.4, -0.172, +1.30, +5 / -7, 8 / 7, -, 45.9, 7.41
   34,  +52.9,  +13.9, -0.020, +2.23, -16 / -4, 8 / 8, I, 89.7, 7.17
   35,  -34.3,  +22.2, +0.072, +1.90, +11 / -7, 8 / 9, -, 66.9, 7.11
   36,  +25.3,  -30.4, +0.088, -0.64, -8 / +9, 8 / 9, -, 65.0, 6.88
   37,  -12.1,   +4.1, -0.082, +4.77, +4 / -1, 8 / 7, -, 22.3, 8.02
   38,  +22.9,   -5.7, +0.389, +0.49, -7 / +2, 7 / 10, -, 39.1, 6.63
   39,  +12.9,   +1.9, -0.170, +0.60, -4 / -1, 8 / 7, -, 22.3, 6.83
   40,   +8.1,  -16.7, +0.018, +1.52, -3 / +5, 8 / 8, -, 31.1, 7.16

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

The configuration signoff/aq_core.toml checks the drawn core alone. In the
sign-off run it gave zero DRC errors in the kit's KLayout deck, an LVS match
of 124 devices and 32 ports, and a caught planted fault (a missing via in a
ladder branch, which fails LVS). The extracted wiring capacitance of the
switch nets is given below (signoff extract, Magic, capacitance only, every
capacitor that touches the net).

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
0.14 fF after three recorded drawings (doc/notes/core_layout.md). The IF
bandwidth row is met on this extraction with 4.86 GHz of margin.

10 Open items
=============

The items below are not met and are kept in signoff/pending with their
reasons. Every other row of section 5 is met.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - noise_figure
     - stretch row, missed: 12.7 to 17.8 dB against 14 dB (model estimate, section 7.3)
   * - collector_wiring
     - own row of the drawn core, missed: 15.14 fF against 15 fF after three drawings
   * - offset_coverage
     - the offset DAC covers 1.81 sigma (tt), 1.32 sigma (ss) and 2.73 sigma (ff) of the untrimmed offset against 3 sigma; the offset trim saturated on 5 of 80 model channels (section 8.2)
   * - base_swing
     - the LO swing at b_ip is 0.183 V at ss, 27 °C and 2.375 V against the 0.19 V aimed for
   * - power_up_stress
     - with iref late, the beta helper and the TIA and buffer tails see up to 2.29 V of V_CE before iref arrives (section 4)
   * - crossed_slow_rc_bcs_gain
     - ss devices with bcs resistors and capacitors at 85 °C and 2.375 V give 2.84 dB of gain against 4 dB, outside the locked corners
