* ------------------------------------------------------------------------------
* aq_offset_dac.sp    signed 5-bit current-steering offset DAC
* ------------------------------------------------------------------------------
* Each cell steers its sink to p while its bit is at vdd. The sink of cell k
* is one device of 2^k unit fingers, because the kit scales the threshold and
* mobility mismatch of a MOS with 1/sqrt(W L), so it draws as 2^k units in
* parallel would, at a fraction of the simulation time. Fingers of the unit's
* own 3 um keep the narrow-width effect of every cell the same, where one wide
* finger gave the MSB cell 3 % more current per um than the others and a step
* of 0.08 mV at code -1 to 0. Cell 4 is wired
* crossed, so the two's-complement code s sinks (2s + 1) units more from p
* than from n. Units sit at gm/ID near 10 (1.46 uA/um at L = 1 um,
* tables/hv_nmos.csv) for matching and 0.2 V of saturation voltage. Steering
* devices take 1 um of width per unit at L = 0.45 um, which holds their V_GS
* near 0.8 V and loads each TIA input with 31 um of drain.

.subckt aq_offset_dac p n d4 d3 d2 d1 d0 vb_dac vdd vss

* ------------------------------------------------------------------------------
* Steering reference
* ------------------------------------------------------------------------------
* 0.56 of vdd rather than half, so a cell steered by the reference still
* leaves 0.42 V across its sinks at slow_cold
xrrt vdd ref vss rppd w=0.5u l=85u b=0
xrrb ref vss vss rppd w=0.5u l=108u b=0

* ------------------------------------------------------------------------------
* Cell 0, 1 unit
* ------------------------------------------------------------------------------
xm0p  p   d0     s0  vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u
xm0n  n   ref    s0  vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u
xu0   s0  vb_dac vss vss sg13_hv_nmos w=3u l=1u ng=1 as=0.81p ad=0.81p ps=6.54u pd=6.54u

* ------------------------------------------------------------------------------
* Cell 1, 2 units
* ------------------------------------------------------------------------------
xm1p  p   d1     s1  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u
xm1n  n   ref    s1  vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.54p ad=0.54p ps=4.54u pd=4.54u
xu1   s1  vb_dac vss vss sg13_hv_nmos w=6u l=1u ng=2 as=1.62p ad=1.62p ps=12.5u pd=12.5u

* ------------------------------------------------------------------------------
* Cell 2, 4 units
* ------------------------------------------------------------------------------
xm2p  p   d2     s2  vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xm2n  n   ref    s2  vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.08p ad=1.08p ps=8.54u pd=8.54u
xu2   s2  vb_dac vss vss sg13_hv_nmos w=12u l=1u ng=4 as=3.24p ad=3.24p ps=24.5u pd=24.5u

* ------------------------------------------------------------------------------
* Cell 3, 8 units
* ------------------------------------------------------------------------------
xm3p  p   d3     s3  vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.16p ad=2.16p ps=16.5u pd=16.5u
xm3n  n   ref    s3  vss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.16p ad=2.16p ps=16.5u pd=16.5u
xu3   s3  vb_dac vss vss sg13_hv_nmos w=24u l=1u ng=8 as=6.48p ad=6.48p ps=48.5u pd=48.5u

* ------------------------------------------------------------------------------
* Cell 4, 16 units, crossed
* ------------------------------------------------------------------------------
xm4n  n   d4     s4  vss sg13_hv_nmos w=16u l=0.45u ng=1 as=4.32p ad=4.32p ps=32.5u pd=32.5u
xm4p  p   ref    s4  vss sg13_hv_nmos w=16u l=0.45u ng=1 as=4.32p ad=4.32p ps=32.5u pd=32.5u
xu4   s4  vb_dac vss vss sg13_hv_nmos w=48u l=1u ng=16 as=13p ad=13p ps=96.5u pd=96.5u

.ends aq_offset_dac
