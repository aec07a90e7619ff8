# CPU time of the trim and compression benches

## 1 Design

A transient of the whole macro costs about the same CPU time for each nanosecond of simulated time whatever the step limit, so both long benches were cut by simulating less. The trim bench reads its offsets and tones over short windows, and the compression bench steps the RF power within one transient. The CPU time of a run was about 112 s for each simulated nanosecond on the shared 8-core machine (trim, schematic, sample 1 at typical, 776 s for 6.9 ns).

The steps of one trim sample are given in the following table. Every step is a transient from its own operating point, and the mismatch draw is checked after every reset.

| Step | Runs | Conditions | Settle | Read over | Read by |
|---|---|---|---|---|---|
| Offset search | 5 to 7 | 27 C, 2.5 V, LO on, RF off | 0.09 ns | 6 LO periods (25 ps) | mean |
| I/Q ratio at codes 8/8 | 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Gain codes checked | 1 | 27 C, 2.5 V, 4 GHz IF | 0.15 ns | 0.1 ns | fit |
| Before trim (printed) | 1 | corner, 1 GHz IF | 0.2 ns | 0.25 ns | fit |
| After trim | 1 | corner, 1 GHz IF | 0.4 ns | 0.25 ns | fit |

The offset search repeats one of its earlier codes in about half of the samples, and that step is answered from the first run since the simulation is free of noise. A sample simulates 2.3 to 2.4 ns in all, against 6.9 ns before.

The compression bench runs one transient. It settles for 0.35 ns at −30 dBm and fits the tone over 0.3 ns, then steps to −9.5 and −4.5 dBm and reads each step over one whole IF period after 0.05 ns, 2.75 ns in all against 9.6 ns before. The stress probes are evaluated after each step over the run so far. P1dB is interpolated linearly in input power in mW between the steps. On a family of soft to hard limiters (Rapp model, p from 1 to 3) this reads within 0.25 dB of the true P1dB for any P1dB from −9.5 to −5.5 dBm, where interpolation in dBm over the same steps would miss by up to 3 dB. Below the −9.5 dBm step it reads low by up to 0.8 dB at −10.5 dBm. At typical the gain falls by 0.66 dB at −9.5 dBm and 3.0 dB at −4.5 dBm, which lies between p = 1 and p = 2. The emitter headroom is still the ratio of the standing current to the 241 GHz component at the interpolated P1dB.

## 2 Least-squares fit

The simulation is free of noise, so a tone and the DC level can be fitted over part of a period if every component present is in the model. The model of an IF output holds DC, the IF tone, the LO leakage at 240 and 480 GHz and the RF products at 239, 241 and 481 GHz (atavist/measure.py, fit_tones). The model of an emitter current holds DC, 241 GHz and the first four LO harmonics with their 1 GHz sidebands. A fit is refused where the condition number of its basis passes 10^4. On the first step of the earlier compression bench (typical, −30 dBm, no mismatch) a fit over 0.3 or 0.4 ns gave the IF tone within 0.009 dB and the emitter's 241 GHz component within 0.005 dB of the DFT over 1 ns.

Two limits of the fit were found on the macro:

- A compressed output carries IF harmonics that no fit over part of a period can separate from the fundamental, so the compressed steps of the compression bench are read over whole periods.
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
