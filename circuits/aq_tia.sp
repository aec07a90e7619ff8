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
* Each bleed is two 5 um halves in parallel, drawn A B B A. The halves are
* 10 nm longer than the single 10 um device was, which keeps 222.5 ohm against
* the kit's width bias.
xrbp_a vdd in_p vss rppd w=5u l=8.31u b=0
xrbp_b vdd in_p vss rppd w=5u l=8.31u b=0
xrbn_a vdd in_n vss rppd w=5u l=8.31u b=0
xrbn_b vdd in_n vss rppd w=5u l=8.31u b=0

* ------------------------------------------------------------------------------
* Loads and tail of the pair in aq_core
* ------------------------------------------------------------------------------
* collector loads, 277 ohm for 0.55 V at 2 mA, each two 2 um halves in
* parallel (4.01 um long for the same 276.7 ohm)
xrcp_a vdd out_p vss rppd w=2u l=4.01u b=0
xrcp_b vdd out_p vss rppd w=2u l=4.01u b=0
xrcn_a vdd out_n vss rppd w=2u l=4.01u b=0
xrcn_b vdd out_n vss rppd w=2u l=4.01u b=0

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
* (doc/notes/offset_coverage.md, section 6). Each side is two 1 um halves in
* parallel, 3.73 um long, which is 514.2 ohm at typical against 514.5 ohm for
* the single 2 um by 3.71 um device.
xrfp_a out_p fb_p vss rppd w=1u l=3.73u b=0
xrfp_b out_p fb_p vss rppd w=1u l=3.73u b=0
xrfn_a out_n fb_n vss rppd w=1u l=3.73u b=0
xrfn_b out_n fb_n vss rppd w=1u l=3.73u b=0

* No capacitor is placed across Rf. The loop gain is below 4, the differential
* margin is above 80 degrees at every corner without one, and any capacitance
* across Rf takes bandwidth directly.

.ends aq_tia
