* ------------------------------------------------------------------------------
* aq_tia.sp    shunt-feedback TIA of one channel, outside the core
* ------------------------------------------------------------------------------
* The input pair and the gain ladder are drawn in aq_core. The far end of Rf
* leaves the cell (fb_p, fb_n) so that the loop testbench can break the loop
* there, with the ladder's input side (lad_* of aq_core) on the same nets. The
* macro joins fb_p and fb_n to the inputs.

.subckt aq_tia in_p in_n out_p out_n tail fb_p fb_n vb_tail vdd vss

* ------------------------------------------------------------------------------
* Input bleeds
* ------------------------------------------------------------------------------
* 221 ohm carries the quads' 2.5 mA in 0.55 V. An hv PMOS source would need
* about 1000 um and put 0.5 pF on each input, a pole near 5 GHz.
xrbp vdd in_p vss rppd w=10u l=8.3u b=0
xrbn vdd in_n vss rppd w=10u l=8.3u b=0

* ------------------------------------------------------------------------------
* Loads and tail of the pair in aq_core
* ------------------------------------------------------------------------------
* collector loads, 277 ohm for 0.55 V at 2 mA
xrcp vdd out_p vss rppd w=4u l=4u b=0
xrcn vdd out_n vss rppd w=4u l=4u b=0

* tail, 4 mA: Nx=4 at 1 mA per Nx over 37.5 ohm
xqt tail vb_tail te vss npn13G2 Nx=4
xrt te   vss     vss rppd w=10u l=1.18u b=0

* ------------------------------------------------------------------------------
* Feedback
* ------------------------------------------------------------------------------
* Rf, 514 ohm, sets Z_T near 320 ohm at code 8 against the bleed's division.
* The quads' offset at the output scales with Z_T while the DAC range is fixed
* in mV by its 4 mV step, so Rf is set where the offset trim still covers
* 3 sigma of the untrimmed offset on every process
* (doc/notes/offset_coverage.md, section 6).
xrfp out_p fb_p vss rppd w=2u l=3.71u b=0
xrfn out_n fb_n vss rppd w=2u l=3.71u b=0

* No capacitor is placed across Rf. The loop gain is below 4, the differential
* margin is above 80 degrees at every corner without one, and any capacitance
* across Rf takes bandwidth directly.

.ends aq_tia
