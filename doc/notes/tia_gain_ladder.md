# TIA gain ladder

## 1 Design

The ladder holds 15 identical units on each side, in parallel with Rf. A unit is four rppd segments (w = 0.5 um, l = 16.5 um, 8.55 kohm each) from the TIA input net and a 1 um sg13_hv_pmos switch (9.5 kohm on) into the output net, 43.7 kohm in all. Bit k drives the gates of 2^k units. A bit at vdd opens its units, so a higher code gives a higher gain, and code 8 is the centre.

## 2 Results

The steps of gain_step on the schematic are given below. The transimpedance is the differential buffer output at 1 GHz over i_p - i_n, into 100 ohm.

| Corner | Code 0 | Code 8 | Code 15 | Smallest step | Largest step |
|---|---|---|---|---|---|
| typical | 366 ohm | 404 ohm | 443 ohm | 0.103 dB | 0.118 dB |
| slow_cold | 414 ohm | 455 ohm | 496 ohm | 0.098 dB | 0.111 dB |
| slow_hot | 379 ohm | 412 ohm | 445 ohm | 0.088 dB | 0.098 dB |
| fast_cold | 352 ohm | 393 ohm | 436 ohm | 0.114 dB | 0.135 dB |
| fast_hot | 315 ohm | 348 ohm | 382 ohm | 0.104 dB | 0.120 dB |

The steps grow steadily with the code, because each unit is a fixed conductance and the total falls as units open. At typical the range is -0.85 dB to +0.80 dB about code 8. fast_cold binds the largest step, where the switches' on-resistance is lowest.

## 3 Failure: unequal delays in a series-segment ladder

The first ladder built bit k from 2^(4-k) series segments of 2.2 kohm with a 2^k-finger switch in the middle. At 1 GHz its steps alternated (0.098, 0.127, 0.099, 0.141 dB at the low codes, gain_step, typical, schematic), while at 10 MHz they were smooth. The LSB branch alone lagged 39 degrees at 1 GHz, because its many segments and their capacitance make an RC line whose delay grows with the square of its length. A ladder with equal segment lengths and widths scaled by 2^k still showed the alternation, because the perimeter capacitance does not scale with width. Identical units fixed it, since every branch then has exactly the same delay.

## 4 Bandwidth cost

Open units hang as RC stubs on the net beside them. With the switch in the middle of each unit, the bandwidth at code 15 fell to 9.1 GHz at typical. With the switch at the output end, the open units hang on the input net, whose impedance is lowest, and code 15 gives 12.1 GHz (tia_loop, typical, schematic, before the final resizing). A 2 um switch, for less on-resistance spread over the corners, cost 1.5 GHz at slow_hot and was not kept.

## 5 Operating point at fast_hot

At fast_hot the operating point starts from a singular matrix at the open units' internal nets, and ngspice's gmin stepping then takes 44 s for the 16 codes. The benches add `.option rshunt=1e12`, which leaves every figure unchanged and brings the run to 5 s. The macro benches will meet the same start.

## 6 Later changes

Two changes followed. Each bit now joins its 2^k units through one PMOS of 2^k times the unit width, and each unit is one rppd rather than four series segments, which cut the run time of the whole macro by about 40 % (conv, typical, 0.3 ns test runs: 29 s against 17 s of CPU). Every unit still sees the same switch resistance and has its own resistor, so the binary ratio at 1 GHz holds. Then the units were rescaled with Rf (530 ohm): a unit is 24 kohm of rppd (w = 0.5 um, l = 46.9 um) and 3.4 kohm of switch, and the switch of bit k is 2 x 2^k um wide. The figures of gain_step from the whole sign-off run on the schematic are given below.

| Corner | Largest step | Range, code 0 to 15 |
|---|---|---|
| typical | 0.129 dB | 1.77 dB |
| slow_cold | 0.125 dB | 1.72 dB |
| slow_hot | 0.117 dB | 1.62 dB |
| fast_cold | 0.139 dB | 1.89 dB |
| fast_hot | 0.130 dB | 1.79 dB |
