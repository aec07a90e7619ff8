* ------------------------------------------------------------------------------
* aq_buffer.sp    IF emitter-follower pair into 100 ohm
* ------------------------------------------------------------------------------
* Both collectors hang on one rppd. The summed current of the pair does not
* move with the signal, so the collector node holds still and a follower that
* cuts off on a negative peak cannot lift its own V_CE.

.subckt aq_buffer in_p in_n out_p out_n vb_tail vdd vss

* shared collector resistor, 45 ohm for 0.45 V at 10 mA
xrc  vdd col vss rppd w=20u l=3.2u b=0

* followers, 2.5 mA each: Nx=4 gives 0.63 mA per Nx (fT 330 GHz,
* tables/npn13g2.csv) and 3.6 ohm of RE a side
xqp1 col in_p out_p vss npn13G2 Nx=4
xqp2 col in_p out_p vss npn13G2 Nx=4
xqn1 col in_n out_n vss npn13G2 Nx=4
xqn2 col in_n out_n vss npn13G2 Nx=4

* tails, 5 mA: Nx=5 at 1 mA per Nx over 30 ohm
xqtp ktp   vb_tail tep vss npn13G2 Nx=5
xrtp tep   vss     vss rppd w=10u l=0.89u b=0
xqtn ktn   vb_tail ten vss npn13G2 Nx=5
xrtn ten   vss     vss rppd w=10u l=0.89u b=0

* 30 ohm in each tail collector takes 0.15 V off its V_CE. At fast_hot the
* output on the high side rises with its base, and the bare tail reached 1.6 V.
xrkp out_p ktp     vss rppd w=10u l=0.89u b=0
xrkn out_n ktn     vss rppd w=10u l=0.89u b=0

.ends aq_buffer
