# CPU time of the trim and compression benches

## 1 Design

A transient of the whole macro costs about the same CPU time for each nanosecond of simulated time whatever the step limit, so both long benches were cut by simulating less. The trim bench reads its offsets and tones over short windows, and the compression bench steps the RF power within one transient. The CPU time of a run was about 112 s for each simulated nanosecond on the shared 8-core machine (trim, schematic, sample 1 at typical, 776 s for 6.9 ns).

The steps of one trim sample after this first cut are given in the following table. Section 6 gives the second cut, and section 7 shares the trim between the two corners of each process. Every step is a transient from its own operating point, and the mismatch draw is checked after every reset.

| Step | Runs | Conditions | Settle | Read over | Read by |
|---|---|---|---|---|---|
| Offset search | 5 to 7 | 27 C, 2.5 V, LO on, RF off | 0.09 ns | 6 LO periods (25 ps) | mean |
| I/Q ratio at codes 8/8 | 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Gain codes checked | 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Before trim (printed) | 1 | corner, 1 GHz IF | 0.2 ns | 0.25 ns | fit |
| After trim | 1 | corner, 1 GHz IF | 0.4 ns | 0.25 ns | fit |

The offset search repeats one of its earlier codes in about half of the samples, and that step is answered from the first run since the simulation is free of noise. A sample simulates 2.3 to 2.4 ns in all, against 6.9 ns before.

The compression bench runs one transient. It settles for 0.35 ns at −30 dBm and fits the tone over 0.3 ns, then steps to −9.5 and −4.5 dBm and reads each step over one whole IF period after 0.05 ns, 2.75 ns in all against 9.6 ns before. Section 7 gives the second cut, to 1.95 ns. The stress probes are evaluated after each step over the run so far. P1dB is interpolated linearly in input power in mW between the steps. On a family of soft to hard limiters (Rapp model, p from 1 to 3) this reads within 0.25 dB of the true P1dB for any P1dB from −9.5 to −5.5 dBm, where interpolation in dBm over the same steps would miss by up to 3 dB. Below the −9.5 dBm step it reads low by up to 0.8 dB at −10.5 dBm. At typical the gain falls by 0.66 dB at −9.5 dBm and 3.0 dB at −4.5 dBm, which lies between p = 1 and p = 2. The emitter headroom is still the ratio of the standing current to the 241 GHz component at the interpolated P1dB.

## 2 Least-squares fit

The simulation is free of noise, so a tone and the DC level can be fitted over part of a period if every component present is in the model. The model of an IF output holds DC, the IF tone, the LO leakage at 240 and 480 GHz and the RF products at 239, 241 and 481 GHz (atavist/measure.py, fit_tones). The model of an emitter current holds DC, 241 GHz and the first four LO harmonics with their 1 GHz sidebands. A fit is refused where the condition number of its basis passes 10^4. On the first step of the earlier compression bench (typical, −30 dBm, no mismatch) a fit over 0.3 or 0.4 ns gave the IF tone within 0.009 dB and the emitter's 241 GHz component within 0.005 dB of the DFT over 1 ns.

Two limits of the fit were found on the macro:

- A compressed output carries odd IF harmonics, the third at −13 to −38 dBc at −9.5 and −4.5 dBm over the five corners, and the 13th to 21st still at −50 to −64 dBc at fast_cold and −4.5 dBm. Over half an IF period the odd harmonics are orthogonal to one another, so a fit over 0.5 ns that holds them through the 21st separates them from the fundamental (section 8). Over 0.4 or 0.45 ns the odd harmonics are not orthogonal, and the P1dB of a channel moved from its whole-period figure by up to 1.6 dB and 0.9 dB with the harmonics through the 7th, 9th or 11th fitted. The even harmonics (the 2nd at −50 to −54 dBc at −4.5 dBm) cannot be fitted together with the odd ones over half a period, and leave an error that depends on the part of the IF cycle that the window spans, up to 0.09 dB in the gain at −4.5 dBm (section 8.3).
- The gain of a channel drifts by up to 0.08 dB for about 0.4 ns after the LO starts at the operating point. A DFT over a whole period averages this out and a fit over part of one does not, so the run after trim settles for 0.4 ns.

The fit was checked against the whole-period DFT (0.2 ns settle, then 1 ns) on one sample of each process, from the same transient, with the fit over 0.25 ns from 0.2 ns (the run before trim) and from 0.45 ns (about the run after trim). The I/Q ratio at 4 GHz comes from a separate run on the same sample, read as the trim bench reads it.

| Run | Gain I, DFT | Gain I, fit from 0.45 ns | Imbalance, DFT | Fit from 0.2 ns | Fit from 0.45 ns | Ratio at 4 GHz |
|---|---|---|---|---|---|---|
| tt, sample 1, 2.5 V | 9.504 dB | 9.498 dB | −0.036 dB | +0.001 dB | −0.042 dB | −0.041 dB |
| ss, sample 2, 2.375 V, 85 C | 7.068 dB | 7.064 dB | +0.202 dB | +0.242 dB | +0.201 dB | +0.189 dB |
| ff, sample 2, 2.5 V | 9.773 dB | 9.766 dB | +0.006 dB | +0.038 dB | −0.003 dB | +0.014 dB |

The ss row was run at the slow_hot corner's own supply and temperature, the others at 2.5 V.

## 3 Trimmed figures against the earlier bench

The earlier bench (0.3 ns offset steps from their own operating point, 1.2 ns RF runs read by the DFT) and this one were run on the same samples. The codes and the figures after trim are given below.

| Sample | Bench | Offset codes I/Q | Gain codes I/Q | Imbalance after | Offset after | Imbalance before |
|---|---|---|---|---|---|---|
| typical, 1 | earlier | −2/−4 | 8/8 | 0.036 dB | 0.92 mV | 0.036 dB |
| typical, 1 | this | −2/−4 | 8/8 | 0.033 dB | 0.91 mV | 0.001 dB |
| slow_hot, 2 | earlier | −4/0 | 8/9 | 0.091 dB | 1.91 mV | 0.202 dB |
| slow_hot, 2 | this | −4/0 | 8/9 | 0.099 dB | 1.92 mV | 0.242 dB |

The printed imbalance before trim is off by up to 0.04 dB, because its run settles for 0.2 ns only.

## 4 CPU time

The CPU time of each run is the ngspice analysis time in its log, on the schematic, with other work sharing the machine (trim at typical and slow_hot, 2 samples each, p1db at typical). The earlier p1db figure is its first two steps of 1.2 ns (138 and 151 s) times four.

| Bench | Runs in CI | Earlier, s a run | Now, s a run | Now, CPU-min in CI |
|---|---|---|---|---|
| trim | 20 | 747 to 776 | 212 to 255 | 78 |
| p1db | 5 | about 1,100 | 286 | 24 |

## 5 Hazards met

Two ngspice behaviours shaped the benches:

- An offset or gain code altered in a paused transient kicks the DAC bias through the switch gates, and the output was still 5 mV from its final value 0.8 ns later (typical, sample 1, code 0 to −4). Codes are therefore never changed mid-run.
- `delete all` clears the save list together with the stop conditions. Given before the first analysis, it dropped the emitter-current saves, and each `@q...[ie]` then read as the device's last value, a constant. The compression bench now clears stops only after the analysis has started, and its post fails when an emitter current carries no RF.

## 6 Second cut of the trim bench

### 6.1 Where the time goes

The operating points were timed from the ngspice statistics of each run, as the total analysis time less the transient time. On the extracted layout they took 20.5 s of 291 s at typical (sample 1), 4.7 s of 292 s at slow_hot (sample 2) and 3.1 s of 301 s at fast_cold (sample 3). The rest is transient time, about 125 s for each simulated nanosecond with three ngspice processes and other work on the machine. A cheaper operating point therefore cannot give much, and the second cut simulates fewer and shorter transients.

### 6.2 Steps

The steps of one trim sample are given in the following table.

| Step | Runs | Conditions | Settle | Read over | Read by |
|---|---|---|---|---|---|
| Offset search | 5, or 6 at the low rail | 27 C, 2.5 V, LO on, RF off | 0.09 ns | 6 LO periods (25 ps) | mean |
| I/Q ratio at codes 8/8 | 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Gain codes checked | 0 or 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Before trim (printed) | 1 | corner, 1 GHz IF | 0.2 ns | 0.25 ns | fit |
| After trim | 1 | corner, 1 GHz IF | 0.3 ns | 0.2 ns | fit |

The successive approximation is unchanged. Its last trial reads one of the two codes left for each channel, and the other code was read by an earlier trial, so the better of the last two needs no further run except at code −16, which is never a trial. A channel's reading is taken from the run in which that channel had the code, whatever the other channel's code. The two DACs share only their bias and supply, and a change of 15 or 16 codes on one channel moved the other channel's offset by 0.035 mV at most (typical, sample 1, extracted layout), about 2 µV for each code. The earlier bench asked for both channels at the same pair of codes, and ran none, one and two more transients in the three samples of section 6.4.

A run that repeats an earlier one is answered from the first, since the simulation is free of noise. The check of the gain codes repeats the ratio run whenever the codes stay at 8/8.

### 6.3 Settle of the run after trim

The run after trim was simulated for 1 ns on one sample of each process, and the figures were fitted over shorter settles and windows of the same transient. The change from the reading of the earlier bench (0.4 ns settle, 0.25 ns window) is given in the following table as imbalance I over Q in dB, lower gain in dB and larger offset in mV.

| Settle, window | typical, sample 1 | slow_hot, sample 2 | fast_cold, sample 3 |
|---|---|---|---|
| 0.3 ns, 0.25 ns | +0.002 / −0.003 / −0.01 | +0.010 / −0.015 / +0.06 | +0.018 / −0.005 / −0.03 |
| 0.3 ns, 0.2 ns | −0.002 / −0.001 / +0.01 | +0.007 / −0.018 / +0.09 | +0.021 / −0.006 / −0.03 |
| 0.3 ns, 0.15 ns | −0.004 / −0.001 / +0.02 | +0.000 / −0.022 / +0.13 | +0.028 / −0.008 / −0.06 |
| 0.25 ns, 0.2 ns | −0.016 / −0.003 / +0.10 | −0.008 / −0.029 / +0.20 | +0.037 / −0.020 / −0.18 |
| 0.2 ns, 0.25 ns | −0.008 / −0.002 / +0.06 | +0.002 / −0.024 / +0.14 | +0.032 / −0.016 / −0.11 |

The run after trim settles for 0.3 ns and fits over 0.2 ns. The offset search and the ratio run keep their timing. Against its reading at 0.115 ns, the offset read over six LO periods ending at 0.06 ns is off by up to 2.5 mV, and ending at 0.09 ns by up to 0.6 mV (samples 1 to 3 at 27 C and 2.5 V on the process of their corners, codes 0/0 and −16/+15, extracted layout). The ratio read over 0.1 ns windows ending between 0.19 and 0.49 ns moves by up to 0.12 dB (same samples, at their trimmed offset codes).

### 6.4 Trimmed figures against the earlier bench

Both benches were run on the extracted layouts of the drawn cells, one sample at a time, with the environment that signoff gives a command bench (header of the corner with the sample's seed, and the netlist of the cells written by signoff for conv). The codes and figures are given in the following table.

| Corner, sample | Bench | Offset codes I/Q | Gain codes I/Q | Imbalance after | Offset after | Gain after | Imbalance before |
|---|---|---|---|---|---|---|---|
| typical, 1 | earlier | −4/+5 | 8/8 | 0.0168 dB | 1.548 mV | 9.416 dB | 0.0047 dB |
| typical, 1 | this | −4/+5 | 8/8 | 0.0149 dB | 1.555 mV | 9.415 dB | 0.0047 dB |
| slow_hot, 2 | earlier | +7/+5 | 7/9 | 0.0065 dB | 4.425 mV | 7.286 dB | 0.1677 dB |
| slow_hot, 2 | this | +7/+5 | 7/9 | 0.0132 dB | 4.512 mV | 7.268 dB | 0.1677 dB |
| fast_cold, 3 | earlier | +9/−2 | 8/8 | 0.0416 dB | 5.963 mV | 10.654 dB | 0.0677 dB |
| fast_cold, 3 | this | +9/−2 | 8/8 | 0.0627 dB | 5.930 mV | 10.649 dB | 0.0677 dB |

The codes are the same, and the figures after trim move by up to 0.021 dB and 0.09 mV. The figures before trim are the same, since their run is unchanged. The bench was also run by signoff sim at typical with two samples, which gave sample 1 the same codes and figures as the run by hand (232.1 s) and met every trim row (sample 2: offset codes +4/+6, gain codes 8/10, imbalance after 0.0276 dB, offset after 1.384 mV, 306.6 s).

### 6.5 CPU time

The ngspice time of each sample is given in the following table, from the same runs. The time for each simulated nanosecond varied between about 125 and 150 s with the load on the shared machine, so the simulated time is given as well. The conv run at typical (extracted layouts, signoff sim) took 150.5 s, run alongside the earlier bench.

| Corner, sample | Earlier runs, ns | Earlier, s | This, runs, ns | This, s | This, conv runs |
|---|---|---|---|---|---|
| typical, 1 | 9, 2.175 | 290.7 | 8, 1.775 | 227.2 | 1.51 |
| slow_hot, 2 | 10, 2.290 | 291.7 | 9, 2.025 | 242.4 | 1.61 |
| fast_cold, 3 | 11, 2.405 | 300.6 | 8, 1.775 | 220.3 | 1.46 |

A sample takes 17 to 27 % less CPU time, against the half that was aimed at, and simulates 1.78 to 2.03 ns. Most of that is the start of the LO, since every run starts it from an operating point and the kick decays over about 0.1 ns in the offset and 0.3 ns in the gain. Codes altered in a running transient are ruled out (section 5), and holding the emitter nodes at their LO-on level through the operating point made the offset settle more slowly (typical, sample 1). The step limit does not help either, since an offset run with a limit of 0.2 or 0.4 ps took 9 to 13 % longer than at 0.1 ps, with five times as many rejected steps (typical, sample 1).

## 7 Trim shared between corners of one process

### 7.1 Design

The trim of a sample runs at 27 C and 2.5 V whatever the corner, and the header of a corner differs from that of its partner only in its title, `.temp` and `.param vdd=` lines. The corners slow_cold and slow_hot (ss, wcs passives), and fast_cold and fast_hot (ff, bcs passives), therefore find the same codes from the same transients for every sample. The first run of a sample to reach the trim now runs the offset search, the ratio run and the check of the gain codes, and stores the result in build/trim_shared. The run of the partner corner takes the codes, the untrimmed offsets, the two ratios and the mismatch draw from that file and simulates only its runs before and after trim. The typical corner has a process of its own and shares with no other corner.

A stored trim is found by a key, the first 32 hex digits of a SHA-256 hash over the parts in the following table. Its file is build/trim_shared/KEY.json.

| Part | Taken from |
|---|---|
| Netlist | text of the file in SIGNOFF_NETLIST |
| Process | header lines other than comments, `.temp` and `.param vdd=`, including `.option seed=`, and the text of every file that they include, nested includes too |
| Seed | SIGNOFF_SEED |
| Version | REVISION in trim_bench.py, the trim timings, a hash of the trim's Python sources and benches/macro_fixture.sp, and the ngspice release |

### 7.2 Lock and checks

Signoff runs corners and samples in parallel. Every run takes an exclusive `flock` on build/trim_shared/KEY.lock before it looks for the result, and holds it until the result is written, so one run computes a key while the others wait. The result is written to a temporary file and renamed into place, so a reader never sees part of it. A waiting run starts its ngspice process only once it has the result, but it holds one of the job slots of signoff meanwhile.

A stored file that cannot be read, names another key or lacks a field fails the run, and it is never computed over. Removing it runs the trim again. A run that takes a stored trim compares its draw after its first reset with the stored draw, and fails if the two differ. Every later reset is checked as before. The steps counted in the draw_steady line include those of the stored trim, so every figure and comment line is printed as without sharing, except the count of transients. That line gives the transients and nanoseconds simulated in the run itself, and names the corner whose trim was taken. The key and whether the trim was stored or taken are written to trim_shared.txt in the run folder.

The store is not emptied by signoff, so a later run with the same key takes the trim from it as well. `make clean` removes it with the rest of build.

### 7.3 Figures against the bench without sharing

The bench of commit 830434a (without sharing) was run by signoff sim at slow_hot, samples 1 and 2, from a separate worktree with the same extracted netlists and model files. The new bench was run at slow_cold, samples 1 and 2, from an empty build/trim_shared, and then at slow_hot. Both slow_hot runs took the trim stored by slow_cold. Their printed output matches the earlier bench in every line except the count of transients and the CPU time, and the figures are given in the following table.

| Sample | Offset codes I/Q | Gain codes I/Q | Imbalance before | Imbalance after | Offset after | Gain after | Draw checks |
|---|---|---|---|---|---|---|---|
| slow_hot, 1 | −1/0 | 7/9 | 0.2000 dB | 0.0076 dB | 0.4927 mV | 6.7323 dB | 9 |
| slow_hot, 2 | −1/+5 | 8/6 | 0.1512 dB | 0.0862 dB | 2.2667 mV | 6.7361 dB | 9 |

The two corners were also run at the same time by two signoff sim commands (slow_cold with two jobs, slow_hot with one, both from an empty store). slow_hot sample 2 and slow_cold sample 1 took the two locks first. slow_cold sample 2 waited about 2.5 min for the lock of its key without an ngspice process, and then took the trim of slow_hot. slow_hot sample 1 started after that, and took the trim stored by slow_cold sample 1 without waiting. All four runs printed the same figures as in the runs one after the other, and the stored results of the two orders differ only in the corner that wrote them.

### 7.4 CPU time

The ngspice time of each run (rusage totalcputime, as the bench prints it) is given in the following table. Other work shared the 8-core machine, with a load average of about 12, so the time for each simulated nanosecond varied from about 145 to 200 s.

| Run | Order | Transients, ns | Trim | ngspice, s |
|---|---|---|---|---|
| slow_hot, 1 | without sharing | 9, 2.025 | own | 385.9 |
| slow_hot, 2 | without sharing | 9, 2.025 | own | 397.3 |
| slow_cold, 1 | first | 9, 2.025 | stored | 319.2 |
| slow_cold, 2 | first | 9, 2.025 | stored | 316.0 |
| slow_hot, 1 | second | 2, 0.950 | taken | 169.5 |
| slow_hot, 2 | second | 2, 0.950 | taken | 162.4 |
| slow_cold, 1 | at the same time | 9, 2.025 | stored | 292.5 |
| slow_cold, 2 | at the same time | 2, 0.950 | taken | 141.4 |
| slow_hot, 1 | at the same time | 2, 0.950 | taken | 192.1 |
| slow_hot, 2 | at the same time | 9, 2.025 | stored | 327.3 |

A run that takes its trim costs 141 to 192 s against 292 to 397 s for one that runs it, about half. In CI, 8 of the 20 trim runs take their trim, which saves about a fifth of the CPU time of the bench (8 × 1.075 ns of the 20 × 2.025 ns simulated, where a sample's trim runs seven transients).

## 8 Second cut of the compression bench

### 8.1 Steps

The compressed steps are read over half an IF period in place of a whole one. The transient is 1.95 ns long against 2.75 ns, and the stress probes are still evaluated after each step over the run so far. The steps are given in the following table.

| Step | RF power | Settle | Read over | Components fitted to each IF output |
|---|---|---|---|---|
| Small-signal | −30 dBm | 0.35 ns from the operating point | 0.3 ns | DC, IF, LO leakage and RF products (section 2) |
| Compressed | −9.5 dBm | 0.15 ns | 0.5 ns | as above, with the odd IF harmonics from the 3rd to the 21st |
| Compressed | −4.5 dBm | 0.15 ns | 0.5 ns | as above, with the odd IF harmonics from the 3rd to the 21st |

The emitter currents are fitted with the components of section 2 at every step. Every fit keeps the refusal at a condition number of 10^4.

The settle of the compressed steps is longer than the 0.05 ns of the whole-period reading. Over a window that opens 0.05 ns after the step, the Q output reads 0.10 to 0.18 dB high at −9.5 dBm and 0.05 to 0.08 dB high at −4.5 dBm, and at 0.1 ns it still reads up to 0.02 dB low, at every corner. The I output is within 0.02 dB of its whole-period reading from 0.05 ns. A whole period dilutes this transient and half a period does not. With a 0.1 ns settle (1.85 ns in all) the Q channel's P1dB moved by up to 0.088 dB, so the settle is 0.15 ns.

### 8.2 Check on the earlier runs

The new reading was first applied to the data of the earlier sign-off run (extracted layouts, before the power-down header, p1db at all five corners), with each compressed step read over 0.15 to 0.65 ns after its power step, so over the start of that run's whole-period window. The following table compares the figures of the earlier run with this reading of the same data.

| Corner | P1dB I, whole period (dBm) | P1dB I, half period (dBm) | P1dB Q, whole period (dBm) | P1dB Q, half period (dBm) | p1db_dbm change | emitter_ratio, whole period | emitter_ratio, half period | Change |
|---|---|---|---|---|---|---|---|---|
| typical | −8.305 | −8.323 | −8.234 | −8.261 | −0.018 dB | 1.645 (e_in) | 1.647 (e_ip) | +0.15 % |
| slow_hot | −6.253 | −6.256 | −6.186 | −6.215 | −0.003 dB | 1.350 (e_in) | 1.350 (e_in) | +0.05 % |
| slow_cold | −7.864 | −7.890 | −7.810 | −7.846 | −0.025 dB | 1.558 (e_in) | 1.563 (e_in) | +0.31 % |
| fast_hot | −8.571 | −8.583 | −8.490 | −8.506 | −0.012 dB | 1.743 (e_in) | 1.742 (e_ip) | −0.03 % |
| fast_cold | −9.717 | −9.723 | −9.545 | −9.544 | −0.006 dB | 1.891 (e_in) | 1.888 (e_ip) | −0.16 % |

Every P1dB moves by 0.036 dB or less, and emitter_ratio by 0.31 % or less. The least side is e_ip in place of e_in at three corners, because the two sides lie within 0.3 % of each other. On the same data a 0.5 ns fit read each compressed step within 0.046 dB of the whole-period DFT for any start from 0.1 to 0.55 ns after the step, and without the 13th to 21st harmonics it varied by up to 0.20 dB with the start at fast_cold.

### 8.3 Runs of the new bench

The new bench was run by signoff sim at typical and fast_cold, on the extracted layouts with the power-down header, two ngspice processes at a time with other work on the machine. To separate the bench from the header, the run decks that signoff wrote were also run with the earlier timing restored (0.05 ns settle and one IF period for each compressed step), on the same netlists. A first version of the deck with a 0.1 ns settle (1.85 ns) was run in the same way. Every figure is read from the run's data by the post of this version, and is given in the following table.

| Corner | Run | Simulated | p1db_i_dbm (dBm) | p1db_q_dbm (dBm) | p1db_dbm (dBm) | emitter_ratio (least side) | vce_max_v | mos_vmax_v |
|---|---|---|---|---|---|---|---|---|
| typical | earlier sign-off run | 2.75 ns | −8.305 | −8.234 | −8.305 | 1.645 (e_in) | 1.176 V | 2.500 V |
| typical | earlier timing, same netlists | 2.75 ns | −8.311 | −8.238 | −8.311 | 1.645 (e_in) | 1.176 V | 2.501 V |
| typical | 0.1 ns settle | 1.85 ns | −8.332 | −8.306 | −8.332 | 1.647 (e_in) | 1.176 V | 2.501 V |
| typical | new bench | 1.95 ns | −8.356 | −8.269 | −8.356 | 1.653 (e_ip) | 1.175 V | 2.501 V |
| fast_cold | earlier sign-off run | 2.75 ns | −9.717 | −9.545 | −9.717 | 1.891 (e_in) | 1.317 V | 2.625 V |
| fast_cold | earlier timing, same netlists | 2.75 ns | −9.717 | −9.590 | −9.717 | 1.890 (e_in) | 1.304 V | 2.626 V |
| fast_cold | 0.1 ns settle | 1.85 ns | −9.727 | −9.678 | −9.727 | 1.888 (e_ip) | 1.304 V | 2.626 V |
| fast_cold | new bench | 1.95 ns | −9.722 | −9.597 | −9.722 | 1.887 (e_ip) | 1.304 V | 2.626 V |

The new bench moves p1db_dbm by −0.045 dB at typical and −0.005 dB at fast_cold from the earlier timing on the same netlists, and emitter_ratio by +0.51 % and −0.15 %, more at typical than the reading of the earlier data in section 8.2. In each shortened run one channel reads 0.04 to 0.06 dB low at −4.5 dBm (Q in the run with a 0.1 ns settle, I in the new bench), and the other channel and every −9.5 dBm reading agree within 0.02 dB. To find the cause, the new run deck at each of the two corners was run again with the −4.5 dBm step held for 1.65 ns (2.95 ns in all). Whole-period readings of that step, over 1.45 to 2.45 ns and over 1.95 to 2.95 ns, agree with the earlier timing within 0.009 dB, so the shorter run does not change the circuit's response. Half-period readings that open 0.15 to 1.15 ns after the step swing with the part of the IF cycle that the window spans, by up to 0.064 dB at typical and 0.087 dB at fast_cold. The output also carries the even IF harmonics (the 2nd at −51 to −54 dBc at typical), which over half a period cannot be fitted together with the odd ones, since a fit that adds the 2nd, 4th and 6th is refused by its condition number. The reading of a compressed step is therefore good to about 0.09 dB in one channel's gain, and p1db_dbm moved by at most 0.045 dB in these runs. Opening each compressed window at a fixed point of the IF cycle, as the model bench does, was not tried.

The ngspice time of each run is given in the following table. The elapsed time is the figure in the run's log, and the CPU time was sampled from the process once a second, so it may be short by up to 1 s. The earlier sign-off run recorded no CPU time and ran under another load, so the runs with the earlier timing on the same netlists are the ones to compare with.

| Corner | Run | Simulated | ngspice elapsed | CPU (user and system) |
|---|---|---|---|---|
| typical | earlier sign-off run | 2.75 ns | 353.4 s | not recorded |
| typical | earlier timing, same netlists | 2.75 ns | 377.2 s | 377.0 s |
| typical | 0.1 ns settle | 1.85 ns | 222.3 s | 222.2 s |
| typical | new bench | 1.95 ns | 267.3 s | 266.6 s |
| fast_cold | earlier sign-off run | 2.75 ns | 387.1 s | not recorded |
| fast_cold | earlier timing, same netlists | 2.75 ns | 427.3 s | 427.0 s |
| fast_cold | 0.1 ns settle | 1.85 ns | 264.2 s | 263.5 s |
| fast_cold | new bench | 1.95 ns | 298.0 s | 296.9 s |

The new bench takes 29 and 30 % less CPU time than the earlier timing on the same netlists, close to its 29 % less simulated time. At that ratio the five corners of the earlier sign-off run (1,866 s of ngspice in all) would take about 1,310 s, about 9 conv runs against 12 at the 150 s of conv at typical (README.md, section 6). Only typical and fast_cold were run with the new bench.

In the fresh-clone CI run on the design with power-down (README.md, section 6), p1db_dbm read −8.356, −7.928, −6.327, −9.722 and −8.609 dBm at typical, slow_cold, slow_hot, fast_cold and fast_hot, against −8.305, −7.864, −6.253, −9.717 and −8.571 dBm in the sign-off run before power-down with the whole-period reading. The moves of 0.005 to 0.074 dB hold both the header's drop and the shorter reading, which that run cannot separate.
