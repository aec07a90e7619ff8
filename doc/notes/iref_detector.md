# iref-good detector: the band between absent and present

## 1 Failing case

With vdd up and pd low, a reference current that passes slowly through the band from 0 to 100 µA took the TIA tails (xqt of aq_tia) and then the buffer tails past the 1.6 V V_CE rating of the specification. Bench iref_sweep holds vdd at the corner's supply and drives pd to 0 V through 1 kohm, with the LO and RF ports idle behind their source resistors, 100 ohm across each IF pair, offset codes 0 and gain codes 8. It sweeps iref from 0 to 100 µA in 0.5 µA steps and ramps it up and down over 10 µs, and the generated stress probes read every run. The table below gives the largest V_CE of the detector before the repair (signoff sim, one corner at a time, extracted layouts). That first version of the bench ran the two ramps as separate transients. The present one runs them in one transient and prints the larger of its run and the held sweep's.

| Run | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| held, 0.5 µA steps | 1.620 V | 1.487 V | 1.587 V | 1.672 V | 1.811 V |
| rising over 10 µs | 1.438 V | 1.391 V | 1.349 V | 1.529 V | 1.638 V |
| falling over 10 µs | 1.669 V | 1.505 V | 1.660 V | 1.703 V | 1.857 V |
| iref at which vddi comes up (held sweep) | 11.7 µA | 10.7 µA | 7.7 µA | 16.2 µA | 12.2 µA |

The row iref_vce_max (at most 1.6 V, every corner) was added with the bench and failed at four corners.

## 2 Cause

The detector compared a tenth of iref with a long-channel PMOS pull-up of 1 to 2 µA, so it closed the header once iref passed 8 to 16 µA, about a tenth of the working current. From there to about 40 µA the macro ran from a full vddi at a fraction of its bias. The TIA bleeds and loads then drop little, so the TIA inputs sit near vddi, the TIA tail's collector is one V_BE under vddi and the buffer tails' two V_BE under it, while their emitters are near vss. With the old detector in place, the held sweep at fast_hot, read point by point, gave a largest V_CE of 1.74 V at 20 µA, 1.58 V at 40 µA and 1.50 V at 50 µA. On the fall, the pull-up's small current against its capacitor let iref fall a further 4 to 5 µA before the header opened (6.9 µA at typical), which is why the fall was the worst run.

## 3 Repair

The detector's pull-up is now a 260 kohm rppd from vdd, the material of the TIA bleeds and loads, against the same tenth of iref. It releases when the copy's drop across the resistor passes vdd less the switching level of a long-channel inverter near vdd/2, so the release level follows vdd and the resistors' corner as the tails' need for drop does. A second inverter restores the edge, because det moves only about 25 mV per µA of iref. While the header is on, another eightieth of iref is added to the sink, which gives about 12 % of hysteresis and makes the release regenerative. pd opens the sink through a series NMOS, so that no current flows while the macro is powered down and det waits at "absent". A 1 µm PMOS keeper holds the NOR's inner node at vdd while pd is high.

The release level was set from the same point-by-point reading of the held sweep with the old detector. With the header closed, the largest V_CE fell below 1.55 V above 19 µA at typical, 10.5 µA at slow_hot, 31.5 µA at fast_cold and 43.5 µA at fast_hot, and never exceeded it at slow_cold. The resistor was then sized so that the drop level at fast_hot, the highest need, lies about 5 µA above 43.5 µA, and the release level at fast_cold, the highest release, stays under 60 µA.

## 4 Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| startup stopped with "timestep too small" at fast_cold, and in other runs at typical, slow_hot and fast_hot | The detector now releases part way up the 10 µs supply ramp (about 1.1 to 1.2 V of vdd), where vddi then rises at about 10 mV/ns, and the bench's 20 ns steps jumped across that edge. With the old detector the release came at about 0.8 V, below where any device turns on. Removing the hysteresis or replacing the rppd by an ideal resistor did not help. Steps of 12 ns stopped slow_hot once and steps of 15 ns passed, so the edge is near the limit there. | The startup transient is held to steps of 5 ns, as powerdown's is. It passed at all five corners with maximum steps of 4, 5, 6, 7, 8 and 10 ns, with the same figures to four digits. |
| pd_current read 0.001 µA, which signoff took for a unit error | pd now opens the detector's sink, so the current powered down is the header's leakage alone | pd_states declares its figure as printed in µA. |
| pd_mos_vmax rose from 2.67 to 2.90 V at fast_cold (powerdown) | With pd high both series PMOS of the NOR are off (det is held at "absent"), and the pd edge lifted the floating node between them about 0.27 V over vdd | The keeper on that node. pd_mos_vmax is 2.68 V again. |
| In eight mismatch samples of iref_sweep at fast_hot, five stopped in an operating point at iref = 0 (the start of the sweep or of a ramp) after gmin and source stepping | The fixture carried the full-bias hints of the signal benches, which are far from the state with every bias current off | The hints moved from the fixture into the decks that want them (conv, ifbw, p1db, study_lo_power and the trim bench's deck). iref_sweep hints aq_power's levels with iref absent and runs both ramps in one transient from one operating point. All eight samples then ran at fast_hot and at fast_cold. |
| pd_states' last operating point (pd low, iref absent) failed at fast_hot after gmin and source stepping, once the keeper was added | Every bias current is off in that state, and the logic levels of aq_power had no hint | pd_states gives aq_power's levels as nodesets, which are the same in all three of its states. It converged at all five corners. |

## 5 Results

The table below gives the runs of the repaired detector (signoff sim, one corner at a time, extracted layouts).

| Corner | iref_vce_max | Release, held sweep | Drop, 10 µs fall | pd_current | pd_vce_max | pd_mos_vmax | wake_time | startup_vce |
|---|---|---|---|---|---|---|---|---|
| typical | 1.352 V | 49.7 µA | 42.3 µA | 0.001 µA | 1.373 V | 2.552 V | 610 ns | 1.335 V |
| slow_cold | 1.410 V | 43.7 µA | 36.8 µA | 0.0001 µA | 1.462 V | 2.428 V | 571 ns | 1.428 V |
| slow_hot | 1.296 V | 42.2 µA | 35.8 µA | 0.018 µA | 1.321 V | 2.424 V | 604 ns | 1.273 V |
| fast_cold | 1.417 V | 58.2 µA | 49.9 µA | 0.004 µA | 1.419 V | 2.676 V | 607 ns | 1.388 V |
| fast_hot | 1.509 V | 56.7 µA | 48.6 µA | 0.189 µA | 1.315 V | 2.669 V | 657 ns | 1.301 V |

The worst iref_vce_max is the 10 µs fall at fast_hot, as the header opens at 48.6 µA. The wake is about 30 ns longer than before (626 ns at fast_hot), because det now starts at "absent" when pd falls. startup's PTAT ratio stayed at 1.000 at every corner. conv at typical gave 9.291 dB and 103.83 mW, as before.

Eight mismatch samples of iref_sweep (signoff sim --samples 8, extracted layouts) gave a release of 56.2 to 60.8 µA and a drop of 48.5 to 51.8 µA at fast_cold, with V_CE at most 1.445 V. At fast_hot they gave a release of 54.7 to 58.7 µA and a drop of 47.4 to 50.2 µA, with V_CE at most 1.545 V.

aq_power's devices come first in the netlist, so the detector's new devices drew every mismatch sample of the macro anew. On the new draw the fresh-clone CI run missed offset_after_trim on one sample: fast_cold sample 4 keeps 11.89 mV on Q after trim, against 10 mV. Its Q code (−2) was found at 27 C and 2.5 V on ff, where the untrimmed offset is +9.74 mV, and the untrimmed offset then moves to +19.96 mV at fast_cold and +0.08 mV at fast_hot. Bench offset_sources on seed 4 at ff (studies/offset.toml, codes 0) puts the drift in quad Q's own part, which is +11.4, +3.6 and −5.0 mV at −20, 27 and 85 C, while quad I's part through the RF nodes stays at +8.4 to +11.0 mV. The same seed keeps 9.27 mV at slow_hot and 7.99 mV at fast_hot, and the other seventeen samples at most 6.92 mV (0.093 dB of imbalance after trim at most). The detector carries no current into the signal path, and conv at typical is unchanged to four digits, so the miss belongs to the draw, not to the repair. On the draw before, the worst sample kept 6.13 mV. The 40-sample offset-coverage bench on the new draw gave a sigma of 14.83, 17.28 and 15.03 mV at tt, ss and ff, 3.07 to 3.68 sigma of DAC reach, with every channel inside the reach at 27 C (doc/notes/offset_coverage.md, section 6), so the miss is the drift over temperature and not the reach. The failing sample was kept and the row listed in signoff/pending. No attempt at the drift was made with this repair. The drift was mended afterwards with quad tails that fall with temperature (doc/notes/offset_drift.md).

## 6 Removal of iref with vdd up

The same deck with its 10 µs fall replaced by faster falls (from 100 µA to 0, pd low, not committed) gave the largest V_CE below, at three corners. Rises over 100 ns and 1 µs kept every npn13G2 under 1.47 V at typical, slow_cold, fast_cold and fast_hot.

| Fall time | typical | fast_cold | fast_hot |
|---|---|---|---|
| 10 ns | 1.677 V | 1.749 V | 1.844 V |
| 100 ns | 1.624 V | 1.649 V | 1.763 V |
| 300 ns | 1.470 V | 1.506 V | 1.607 V |
| 1 µs | 1.386 V | 1.442 V | 1.537 V |
| 3 µs | 1.361 V | 1.423 V | 1.517 V |

When iref disappears faster than the detector and the vddi pull-down can follow, the tails lose their current while vddi is still up. The detector does not cover this case. iref must therefore fall over 1 µs or longer while pd is low, or pd must be asserted first, and the case stays listed in signoff/pending.
