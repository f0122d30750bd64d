* Emrip V-I converter

.subckt vi_converter VIN VSS VLOGIC EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N ISUM_M IREF_M VREF

* Up-shift EN to VIN
XMen_p en_b EN VLOGIC VLOGIC sg13_lv_pmos w=0.6u l=0.13u
XMen_n en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMsh_n1 shift_b EN VSS VSS sg13_hv_nmos w=2u l=0.45u ; wins against the latch at 1.08 V of gate drive
XMsh_n2 shift en_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XMsh_p1 shift_b shift VIN VIN sg13_hv_pmos w=0.5u l=1u ; weak latch load
XMsh_p2 shift shift_b VIN VIN sg13_hv_pmos w=0.5u l=1u

* Buffer ENA
XMbuf_p1 ena_b shift VIN VIN sg13_hv_pmos w=1u l=0.4u
XMbuf_n1 ena_b shift VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMbuf_p2 ENA ena_b VIN VIN sg13_hv_pmos w=6u l=0.4u ng=2 ; 0.5 pF in under 20 ns
XMbuf_n2 ENA ena_b VSS VSS sg13_hv_nmos w=3u l=0.45u
Cw_ena ENA VSS 50f ; wire load estimate

* Invert the mode flag
XMlin_p linear_b LINEAR_V VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMlin_n linear_b LINEAR_V VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Bias core, I = VGS(XM1)/R_BIAS
XMp_diode mirror_gate mirror_gate VIN VIN sg13_hv_pmos w=1u l=2u ; half unit, 0.25 uA
XMp_r1 ref_gate mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u ; 0.5 uA into R_BIAS
XMp_load ref_drain mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u
XMp_bank bank_gate mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u
XR_bias ref_gate VSS VSS rppd w=0.5u l=128u b=19 ; 1.3 Mohm
XM1 ref_drain ref_gate VSS VSS sg13_hv_nmos w=2u l=2u ; the only VGS in the loop
XM2 mirror_gate ref_drain stage_source VSS sg13_hv_nmos w=2u l=2u
XR_stage stage_source VSS VSS rppd w=0.5u l=96u b=19 ; 1 Mohm, cuts the loop gain so that 1.2 pF compensates it
XMcomp VSS ref_drain VSS VSS sg13_hv_nmos w=16u l=16u ; dominant pole, inverted at 0.8 V or more

* Start the bias core
* A copy of the core's current races a weak sink on start_sense, and the kick charges ref_drain
* while the sink wins, so the core starts whenever EN is high, whatever VIN did. A kick armed by
* the ENA edge alone came and went while VIN ramped with EN already high. The sink's gate sits
* on EN, so its channel charge does not move with VIN.
XMsu_on start_supply ena_b VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMsu_kick ref_drain start_sense start_supply VIN sg13_hv_pmos w=1u l=0.4u
XMsu_sense start_sense mirror_gate VIN VIN sg13_hv_pmos w=1u l=2u ; half of XMp_r1, 0.25 uA once the core runs
XMsu_sink start_sense EN VSS VSS sg13_hv_nmos w=0.3u l=200u ; 10 to 40 nA, the start-up's whole draw
XMsu_reset start_sense ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Copy the bias in 0.05 uA units
XMbank bank_gate bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMib_ea IB_EA bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMib_skip IB_SKIP bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
Cw_ib_ea IB_EA VSS 20f ; wire load estimate
Cw_ib_skip IB_SKIP VSS 20f ; wire load estimate

* Disable the bias
XMoff_gate mirror_gate ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMoff_drain ref_drain ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMoff_bank bank_gate ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Force VREF across R1
* The pair's wells sit on VIN. The back bias lifts the tail node, which gives
* ota_out the headroom for the follower gate at 1.35 V and 0 C.
XMota_tail ota_tail mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u ; 0.5 uA
XMota_a ota_mirror VREF ota_tail VIN sg13_hv_pmos w=4u l=2u
XMota_b ota_out vr1 ota_tail VIN sg13_hv_pmos w=4u l=2u
XMota_na ota_mirror ota_mirror VSS VSS sg13_hv_nmos w=1u l=2u
XMota_nb ota_out ota_mirror VSS VSS sg13_hv_nmos w=1u l=2u
XCota ota_out VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF, the loop's dominant pole
XMota_off ota_out ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMfollow bank_p ota_out vr1 VSS sg13_hv_nmos w=20u l=1u ; weak inversion for a low VGS
XR1a vr1 r1_mid VSS rppd w=0.5u l=480u ; R1 = 2 x R_N/4, 500 kohm in two equal segments
XR1b r1_mid VSS VSS rppd w=0.5u l=480u

* Mirror I_REF2 into the PMOS bank
XMbank_p bank_p bank_p VIN VIN sg13_hv_pmos w=3.6u l=3u ; 0.6 uA at about 0.2 V of overdrive
XMbank_p_off bank_p ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMbank_n_feed bank_n bank_p VIN VIN sg13_hv_pmos w=3.6u l=3u ; I_REF2 into the NMOS bank

* Build the NMOS bank, unit u = I_REF2/17
* Every unit is 0.3/17 um, 5.1 um2, at about 0.18 V of overdrive. The diode
* holds 17 units. Units that set a threshold or the floor are separate instances.
XMbank_n bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u m=17
XMbank_n_off bank_n ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Start the NMOS bank
* I_REF2 alone took 2.1 to 2.6 us to charge the bank's 1.7 pF after enable. A boost of about
* 4 I_REF2 adds to it until a sense device carries half its share, and until then IREF_M is held
* low, so the mode comparator reads skip mode rather than comparing against empty thresholds.
XMstart_sense bank_low bank_n VSS VSS sg13_hv_nmos w=2u l=8u ; about 14 units, fast enough to stop the boost
XMstart_ref bank_low bank_p VIN VIN sg13_hv_pmos w=1.4u l=3u ; about 7 units, twice the margin either way
XMstart_arm bank_low ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMstart_inv_p bank_up bank_low VIN VIN sg13_hv_pmos w=0.5u l=1u
XMstart_inv_n bank_up bank_low VSS VSS sg13_hv_nmos w=0.5u l=1u
XMboost bank_boost bank_p VIN VIN sg13_hv_pmos w=2.4u l=0.5u ; small gate, so bank_p is not slowed
XMboost_on bank_n bank_up bank_boost VIN sg13_hv_pmos w=1u l=0.4u
XMhold_skip IREF_M bank_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Convert EAOUT on the drive path
XMvi_d vi_drain_d EAOUT vi_source_d VSS sg13_hv_nmos w=20u l=1u ; weak inversion for a low VGS, the mode path's geometry
XR2_d vi_source_d vi_bottom VSS rppd w=0.5u l=33u b=19 ; 343 kohm, 2 uA/V with I_SUM at zero near 0.94 V
XMvi_on vi_bottom ENA VSS VSS sg13_hv_nmos w=2u l=0.45u ; shared by both V-I stages and the replica, 20 mV at 2 uA

* Sum the drive path, I_SUM = I_SKIP + max(0, I_REST - I_EA) in skip mode
* In skip mode the V-I stage draws only on I_REST, and the surplus reaches the
* summing diode through the common-gate XMpass_d, so the floor cannot be undercut.
* In linear mode I_SKIP is steered into vi_drain_d, so I_SUM = I_REST + I_SKIP - I_EA
* passes XMpass_d too. A switch that shorted vi_drain_d to sum_d instead dropped
* vi_drain_d by 0.23 V at every rising mode change, and that charge kicked VOUT up by 25 mV.
XMrest_d vi_drain_d bank_p VIN VIN sg13_hv_pmos w=3.6u l=3u ; I_REST = 17 u

* Set the drive floor, I_SKIP = I_NARROW + I_PTAT - I_VIN
* The drive that a load needs in skip mode rises with temperature and is about 30 mV higher at ss
* than at ff, while the copies into ISUM_P and ISUM_N gain about 12 % from 1.35 to 1.6 V through
* their drains. The V_SG of a 0.3 um wide PMOS at L = 0.4 um less that of a wide one at low
* density rises with temperature and spreads about 40 mV over process with the bank's currents,
* where a wide pair barely spreads, a PTAT pair adds to the slope, and a share of (VIN - V_GS)/R
* takes back the copies' gain. Each pair is a Widlar stage fed from the bank, so it has one
* operating point and needs no start-up. The copies stay plain, because at 1.35 V a cascode on
* the ISUM_P copy leaves its region at full drive.
XMnarrow_feed1 narrow_gate bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u m=4 ; 4 u
XMnarrow_feed2 narrow_gate bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u m=4 ; 4 u
XMnarrow_a1 narrow_gate narrow_gate VIN VIN sg13_hv_pmos w=0.3u l=0.4u ; two instances, so two mismatch draws
XMnarrow_a2 narrow_gate narrow_gate VIN VIN sg13_hv_pmos w=0.3u l=0.4u
XMnarrow_b skip_d narrow_gate narrow_top VIN sg13_hv_pmos w=9.6u l=0.4u ; weak inversion
XR_narrow VIN narrow_top VSS rppd w=0.5u l=28.3u b=19 ; 290 kohm, the R_N/4 kind
XMptat_feed ptat_gate bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u m=4 ; 4 u
XMptat_a ptat_gate ptat_gate VIN VIN sg13_hv_pmos w=1u l=2u
XMptat_b skip_d ptat_gate ptat_top VIN sg13_hv_pmos w=8u l=2u ; eight times the density of XMptat_a
XR_ptat VIN ptat_top VSS rppd w=0.5u l=80u b=19 ; 820 kohm
XMvin_on vin_top ena_b VIN VIN sg13_hv_pmos w=1u l=0.4u
XR_vin vin_top vin_sense VSS rppd w=0.5u l=192u b=19 ; 2 Mohm
XMvin_diode vin_sense vin_sense VSS VSS sg13_hv_nmos w=4u l=4u
XMvin_sink skip_d vin_sense VSS VSS sg13_hv_nmos w=1.2u l=4u ; 0.3 of (VIN - V_GS)/2 Mohm, about -0.15 uA/V

* Steer the floor by mode and pass the surplus
* Both steering switches are off for a few nanoseconds at a mode change, and skip_d then moved
* enough to stop a mode_window sample on "timestep too small", so a capacitor holds it.
XMskip_cap VSS skip_d VSS VSS sg13_hv_nmos w=4u l=4u ; about 40 fF
XMsteer_sum sum_d LINEAR_V skip_d VIN sg13_hv_pmos w=1u l=0.4u ; floor into the diode in skip mode, PMOS because an NMOS lost its drive at 1.35 V and 0 C
XMsteer_rest vi_drain_d linear_b skip_d VIN sg13_hv_pmos w=1u l=0.4u ; floor into the V-I node in linear mode
XMpass_d sum_d VSS vi_drain_d VIN sg13_hv_pmos w=4u l=0.5u ; wide for a low VSG at 1.35 V

* Copy 4 I_SUM to the power stage
XMsum_d sum_d sum_d VSS VSS sg13_hv_nmos w=1u l=0.5u ; small gates keep this pole near 40 MHz
XMisum_p ISUM_P sum_d VSS VSS sg13_hv_nmos w=1u l=0.5u m=4
XMsum_feed sum_p sum_d VSS VSS sg13_hv_nmos w=1u l=0.5u
XMsum_pd sum_p sum_p VIN VIN sg13_hv_pmos w=1u l=1u ; l=1u holds the ISUM_N copy within a few percent
XMisum_n ISUM_N sum_p VIN VIN sg13_hv_pmos w=1u l=1u m=4
XMsum_off sum_d ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Cw_isum_p ISUM_P VSS 20f ; wire load estimate
Cw_isum_n ISUM_N VSS 20f ; wire load estimate

* Convert EAOUT on the mode path, a copy of the drive path
XMvi_m vi_drain_m EAOUT vi_source_m VSS sg13_hv_nmos w=20u l=1u ; 1.6 mV sigma, about 2 % of the floor
XR2_m vi_source_m vi_bottom VSS rppd w=0.5u l=33u b=19
* I_SUM is about a quarter of I_REST + I_SKIP - I_EA, so every percent of error in
* I_EA or I_REST moves the mode path's I_SUM by about 4 %. This mirror and I_REST
* are therefore sized for about 0.5 % sigma, at the cost of a pole near 1 MHz.
XMea_m vi_drain_m vi_drain_m VIN VIN sg13_hv_pmos w=9.5u l=8u
XMea_copy rest_m vi_drain_m VIN VIN sg13_hv_pmos w=9.5u l=8u

* Sum the mode path into ISUM_M with the same floor
XMrest_m rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u m=17 ; I_REST = 17 u
XMpass_m ISUM_M bank_n rest_m VSS sg13_hv_nmos w=20u l=1u ; common gate in weak inversion, rest_m sits about 0.25 V up
* Bypass the floor with a transmission gate. ISUM_M rises to about VIN - 0.5 V
* as I_SUM falls to zero, where an NMOS alone opens and strands the floor units.
XMbypass_m ISUM_M LINEAR_V rest_m VSS sg13_hv_nmos w=1u l=0.45u
XMbypass_mp ISUM_M linear_b rest_m VIN sg13_hv_pmos w=1u l=0.4u
XMfloor1 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfloor2 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfloor3 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfloor4 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfloor5 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfloor6 ISUM_M bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
Cw_isum_m ISUM_M VSS 10f ; wire load estimate

* Set the mode thresholds against 4 I_SUM
* Falling threshold 20 units (5 u of I_SUM), rising 28 units (7 u) with the
* eight switched units, which conduct in skip mode only.
XMfall1 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall2 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall3 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall4 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall5 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall6 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall7 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall8 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall9 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall10 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall11 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall12 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall13 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall14 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall15 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall16 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall17 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall18 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall19 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMfall20 threshold bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise1 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise2 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise3 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise4 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise5 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise6 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise7 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise8 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise_on threshold_skip linear_b threshold VSS sg13_hv_nmos w=1u l=0.45u
* Cascode the units so that their drains stay off the decision node
XMcascode IREF_M cascode_gate threshold VSS sg13_hv_nmos w=20u l=1u ; weak inversion
XMcascode_feed cascode_gate bank_p VIN VIN sg13_hv_pmos w=0.85u l=3u ; 4 u
XMcascode_bias cascode_gate cascode_gate VSS VSS sg13_hv_nmos w=0.3u l=17u ; a unit at 4 u, so threshold sits about 0.35 V up
Cw_iref_m IREF_M VSS 5f ; wire load estimate, the mode comparator sits beside

* Clamp EAOUT in skip mode
* XMrep is the V-I stage at a quarter scale carrying I_REST + 1 u, so clamp_ref
* lies where I_SUM would fall to 5 u without the floor. The pair then shunts EAOUT
* there, 1 u of I_SUM beyond the point where the floor takes over. A deeper clamp
* left EAOUT that much further to travel after a step to full load.
XMrep_feed clamp_ref bank_p VIN VIN sg13_hv_pmos w=0.954u l=3u ; 4.5 u
XMrep clamp_ref clamp_ref rep_source VSS sg13_hv_nmos w=5u l=1u ; a quarter of XMvi_m at its density
XR_rep rep_source vi_bottom VSS rppd w=0.5u l=132u b=19 ; 4 x R2
XMclamp_a VIN clamp_ref clamp_tail VSS sg13_hv_nmos w=4u l=1u ; weak inversion, the tail moves over about 0.15 V
XMclamp_b EAOUT EAOUT clamp_tail VSS sg13_hv_nmos w=4u l=1u
* Switch the clamp on the drain side of a small tail. A switch at the source turned a 40 um2
* channel on and off with the mode, and its gate charge dipped bank_gate by 21 mV, which
* reached the amplifier and comparator tails and kicked the tap by 5 mV at tt.
XMclamp_on clamp_tail linear_b clamp_drain VSS sg13_hv_nmos w=2u l=0.45u ; open in linear mode
* Park the tail at VIN in linear mode. Left floating, it held the loop testbench's operating
* point on its leakage, and Newton failed from the seed at ff_hot.
XMclamp_park clamp_tail linear_b VIN VIN sg13_hv_pmos w=0.5u l=4u ; weak, so the tail moves slowly at a mode change
XMclamp_tail clamp_drain bank_gate VSS VSS sg13_hv_nmos w=10u l=1u ; 1 uA, twenty units in a quarter of their area

.ends
