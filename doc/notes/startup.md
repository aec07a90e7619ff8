# Power-on start-up

## 1 Testbench

Bench `startup` ramps vdd of the whole macro from 0 V to the corner supply in 10 µs and holds it for 2 µs more. The ramp is the fast end of a chip supply's soft start, which is the hard case for bias lines that lag the supply. The start-up path of the PTAT core is static (a weak PMOS pull-up holds the start-up gate high until the core's own unit copy pulls it low), so a slower ramp passes through the same states. iref comes from a resistor on the ramping supply, sized for 100 µA at the end of the ramp with the pin at 0.82 V. It rises with vdd and cannot lift the pin above the supply. The LO and RF ports idle through their 50 ohm source resistors, every code pin is at 0 V (the reset state of the trim register), and both IF pairs drive 100 ohm. With the LO off the transient steps at most 20 ns, and a run at 4 ns gave the same figures at slow_cold.

The macro is instantiated as xdut on the nets of benches/macro_fixture.sp, so that the generated probes of benches/stress_probes.inc give the highest V_CE of every npn13G2 and the highest voltage across any two terminals of every sg13_hv MOS over the ramp. The PTAT current is V(pe) over its rppd. The same deck first takes an operating point at the full supply with the core's nodes set near the biased state, and the figure is the PTAT current at the end of the ramp (mean over the last 0.5 µs) over its value there.

## 2 Results

The figures below are from bench `startup` of the sign-off configuration on the schematic.

| Corner | PTAT ratio | Highest V_CE | Highest MOS voltage | iref at the end | Supply current at the end |
|---|---|---|---|---|---|
| typical | 1.000 | 1.258 V | 2.500 V | 100.1 µA | 47.3 mA |
| slow_cold | 1.000 | 1.346 V | 2.375 V | 95.7 µA | 44.3 mA |
| slow_hot | 1.000 | 1.200 V | 2.375 V | 99.0 µA | 46.4 mA |
| fast_cold | 1.000 | 1.309 V | 2.625 V | 101.5 µA | 48.7 mA |
| fast_hot | 1.000 | 1.309 V | 2.625 V | 104.3 µA | 50.4 mA |

At typical the PTAT core starts as vdd passes about 1.3 V and settles by 1.9 V, well before the end of the ramp. The highest V_CE belongs to the cascode xqcas of the vb_tail reference (1.257 V at typical, at vdd = 1.79 V): while vdd rises, the PMOS mirror lifts col_ref close to the supply, and the cascode's base vb_lo is a fixed fraction of vdd. It is a quasi-static state of the ramp and falls to 0.92 V once the reference runs. Every npn13G2 stays under 1.6 V at every corner while iref rises with vdd.

## 3 Late iref

With iref applied 200 ns after vdd is up (study_power_up, fast_hot, schematic), the beta helper reaches 2.25 V of V_CE, the TIA tails 2.29 V and the buffer tails 2.29 V before iref, with 2.6 mA of supply current, as in the power-up note. No fix was made here. The case was later closed by the power-down block's iref-good detector, which holds the internal supply at vss until iref is present (design note "Power-down and the safe wake"), and the datasheet's requirement that iref lead vdd was dropped.

## 4 CPU time

One run takes 9 to 15 s of CPU (user time of `signoff sim`), of which the transient is 6.5 to 12 s.
