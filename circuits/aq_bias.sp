* ------------------------------------------------------------------------------
* aq_bias.sp    bias mirrors, quad tails and DAC unit reference
* ------------------------------------------------------------------------------
* rppd values below follow 258 ohm per square plus 35 ohm um at each end,
* measured at typical. Every tail resistor keeps l = 1.18 um and scales w with
* Nx, so its end resistance scales with the body and the density holds.

.subckt aq_bias iref vb_tail vb_tail_drive vb_dac vb_lo tail_ip tail_in tail_qp tail_qn vdd vss

* ------------------------------------------------------------------------------
* Reference input and x10 current gain
* ------------------------------------------------------------------------------
* hv NMOS at gm/ID near 8.5 (2.5 uA/um at L = 1 um, tables/hv_nmos.csv)
xmni  iref iref vss vss sg13_hv_nmos w=80u l=2u ng=8 as=21.6p ad=21.6p ps=161u pd=161u
xmnm  pg   iref vss vss sg13_hv_nmos w=80u l=2u ng=8 as=21.6p ad=21.6p ps=161u pd=161u

* hv PMOS at gm/ID near 8 (0.77 uA/um at L = 1 um, tables/hv_pmos.csv), so the
* outputs keep saturation with 0.4 V at slow_cold. The diode is 2.3 % wider
* than each output, which brings the tails to 4.0 mA at typical after the
* output resistance of both mirrors.
xmpd  pg   pg   vdd vdd sg13_hv_pmos w=133u l=1u ng=8 as=35.9p ad=35.9p ps=267u pd=267u
xmp1  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp2  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp3  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp4  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp5  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp6  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp7  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp8  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp9  col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u
xmp10 col_ref pg vdd vdd sg13_hv_pmos w=130u l=1u ng=8 as=35.1p ad=35.1p ps=261u pd=261u

* ------------------------------------------------------------------------------
* vb_tail reference branch and beta helper
* ------------------------------------------------------------------------------
* reference: 1 mA in Nx = 1 over 150 ohm, the density of every tail
xqref cref vb_tail eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=2.5u l=1.18u b=0

* cascode on vb_lo: holds the reference under 1.6 V V_CE at slow_cold and
* while vb_tail lags col_ref at power-up, and puts its V_CE near the tails'
xqcas col_ref vb_lo cref vss npn13G2 Nx=1

* helper: carries the 75 uA base current of 50 mA of tails. 4 k to vss sets
* 250 uA of standing current and ties the line down without iref, and 1.2 k
* drops 0.4 V to keep the helper under 1.6 V V_CE. Its emitter leaves the cell
* as vb_tail_drive, which the level above joins to vb_tail, so that the loop
* testbench can open the helper loop there.
xqhlp chlp col_ref vb_tail_drive vss npn13G2 Nx=1
xrchlp vdd chlp vss rppd w=1u l=4.37u b=0
xrpd  vb_tail vss vss rppd w=1u l=15.2u b=0

* dominant pole of the helper loop, 2 pF against about 1 pF of tail bases on
* the line pole
xccomp col_ref vss cap_cmim w=36.5u l=36.5u

* col_ref to vss: the helper base never floats without iref
xrst  col_ref vss vss rppd w=0.5u l=193u b=0

* ------------------------------------------------------------------------------
* Quad emitter tails, 2.5 mA each at 27 C
* ------------------------------------------------------------------------------
* The quads' offset per unit of switch mismatch falls with the tail current
* while the gain holds (doc/notes/offset_sources.md). 2.5 mA keeps the
* standing emitter current above the RF peak at P1dB at slow_hot. 65 ohm under
* Nx = 3 keeps the tails' 0.15 V. The 65 ohm are rsil (+3100 ppm/K) against
* the reference branch's rppd, so the tails fall by about 0.23 % per K (2.92,
* 2.58 and 2.30 mA at -20, 27 and 85 C on ff). The switches' cje mismatch
* weakens with temperature against their V_BE mismatch, and the falling
* current holds the own quad's part of the offset while the codes are held
* from 27 C (doc/notes/offset_drift.md).
xqtip tail_ip vb_tail etip vss npn13G2 Nx=3
xrtip etip vss vss rsil w=5.8u l=52.7u b=0
xqtin tail_in vb_tail etin vss npn13G2 Nx=3
xrtin etin vss vss rsil w=5.8u l=52.7u b=0
xqtqp tail_qp vb_tail etqp vss npn13G2 Nx=3
xrtqp etqp vss vss rsil w=5.8u l=52.7u b=0
xqtqn tail_qn vb_tail etqn vss npn13G2 Nx=3
xrtqn etqn vss vss rsil w=5.8u l=52.7u b=0

* 20 k bleeds hold each emitter node one V_BE under vb_lo while the tails are
* off, which keeps the tails under 1.6 V V_CE before iref. They add 47 uA.
xrbip tail_ip vss vss rppd w=0.5u l=38.5u b=0
xrbin tail_in vss vss rppd w=0.5u l=38.5u b=0
xrbqp tail_qp vss vss rppd w=0.5u l=38.5u b=0
xrbqn tail_qn vss vss rppd w=0.5u l=38.5u b=0

* ------------------------------------------------------------------------------
* Switch base level vb_lo
* ------------------------------------------------------------------------------
* A plain rppd divider at 0.684 of vdd, 360 ohm Thevenin. It needs no iref, so
* it holds vb_lo near vdd - 0.8 V through power-up, and it sources the 26 uA
* of switch base current with 10 mV of droop. The level sits 0.1 V under the
* first cut's for the larger LO swing, so that at slow_cold the switch bases
* rise only about 80 mV above the collectors at the LO peak and the quad tails
* keep 0.65 V of V_CE (doc/notes/emitter_node.md, section 10.4).
xrlot vdd vb_lo vss rppd w=4u l=7.89u b=0
xrlob vb_lo vss vss rppd w=4u l=17.39u b=0

* ------------------------------------------------------------------------------
* PTAT unit reference for vb_dac
* ------------------------------------------------------------------------------
* Delta V_BE over rppd, 8:1 in emitter area and 8:1 in collector current
* (xmpb), so delta V_BE is V_T ln 64. The kit draws each npn13G2 instance's
* area with 10 % sigma whatever its Nx, and that error reaches the unit divided
* by the ln, so the current ratio halves it without adding devices. The diode
* npn in the x8 branch drops one V_BE so the x8 devices stay under 1.6 V V_CE
* at fast corners.
xqp1  pb  pb  vss  vss npn13G2 Nx=1
xqp2a pc  pb  pe   vss npn13G2 Nx=1
xqp2b pc  pb  pe   vss npn13G2 Nx=1
xqp2c pc  pb  pe   vss npn13G2 Nx=1
xqp2d pc  pb  pe   vss npn13G2 Nx=1
xqp2e pc  pb  pe   vss npn13G2 Nx=1
xqp2f pc  pb  pe   vss npn13G2 Nx=1
xqp2g pc  pb  pe   vss npn13G2 Nx=1
xqp2h pc  pb  pe   vss npn13G2 Nx=1
xqls  pg2 pg2 pc   vss npn13G2 Nx=1

* 8.8 k sets 12.2 uA in the x8 branch and 98 uA in xqp1. A quarter of it is
* rppd and three quarters rsil, whose +3100 ppm/K takes the unit from PTAT
* to about a third of PTAT, near the untrimmed offset's own temperature law,
* and whose corner spread lets the step track Z_T closer than rppd alone
* (doc/notes/dac_reach.md).
xrptat  pe  pe2 vss rppd w=1u l=8.22u b=0
xrptas  pe2 vss vss rsil w=1u l=939u b=0

* L = 2 um for output resistance, beyond the tables. xmpb carries 8 and xmpc
* 2.7 times the x8 branch.
xmpa  pg2    pg2 vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=5.4p ad=5.4p ps=42u pd=42u
xmpb  pb     pg2 vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=43.2p ad=43.2p ps=322u pd=322u
xmpc  vb_dac pg2 vdd vdd sg13_hv_pmos w=54.8u l=2u ng=4 as=14.8p ad=14.8p ps=111u pd=111u

* start-up: a weak pull-up holds sg high until the core runs and its own unit
* copy pulls sg low. A gate on vb_tail proved too weak at slow_cold, where
* the core stalled near 1 nA.
xmsu  pg2 sg  pb  vss sg13_hv_nmos w=1u l=1u ng=1 as=0.27p ad=0.27p ps=2.54u pd=2.54u
xmspu sg  vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.135p ad=0.135p ps=1.54u pd=1.54u
xmsof sg  su  vss vss sg13_hv_nmos w=12u l=1u ng=2 as=3.24p ad=3.24p ps=24.5u pd=24.5u

* The core's own copy for the start-up sense: vb_dac also carries the iref
* share below, which would release the start-up before the core runs.
xmps  su  pg2 vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=2.7p ad=2.7p ps=21u pd=21u
xmds  su  su  vss vss sg13_hv_nmos w=3u l=1u ng=1 as=0.81p ad=0.81p ps=6.54u pd=6.54u

* iref share of the unit, from the x10 mirror's gate line: 0.75 uA/um at
* L = 1 um as xmpd, 18 uA. The unit is a third this iref share and two thirds
* the core's share through xmpc. The iref share follows neither the passives
* nor temperature, so the step tracks Z_T over the corners (3.6 to 3.9 mV,
* doc/notes/dac_reach.md, section 5) and the unit follows the untrimmed
* offset's weak temperature law.
xmpi  vb_dac pg  vdd vdd sg13_hv_pmos w=24.2u l=1u ng=2 as=6.53p ad=6.53p ps=50.4u pd=50.4u

* vb_dac diode: eight fingers of the DAC unit, drawn as two devices like the
* sink of cell 2, so one unit is an eighth of xmpc and xmpi together and the
* diode mismatches as eight units do
xmda  vb_dac vb_dac vss vss sg13_hv_nmos w=12u l=1u ng=4 as=3.24p ad=3.24p ps=24.5u pd=24.5u
xmdb  vb_dac vb_dac vss vss sg13_hv_nmos w=12u l=1u ng=4 as=3.24p ad=3.24p ps=24.5u pd=24.5u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwtail vb_tail vss 50f
cwlo   vb_lo   vss 20f
cwdac  vb_dac  vss 20f
cwtip  tail_ip vss 5f
cwtin  tail_in vss 5f
cwtqp  tail_qp vss 5f
cwtqn  tail_qn vss 5f
cwref  col_ref vss 5f

.ends aq_bias
