* Emrip V-I converter

.subckt vi_converter VIN VSS VLOGIC EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N REF_N REF_P VREF IB_MODE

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
XMib_mode IB_MODE bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=2 ; 0.1 uA for the mode comparator
Cw_ib_ea IB_EA VSS 20f ; wire load estimate
Cw_ib_skip IB_SKIP VSS 20f ; wire load estimate
Cw_ib_mode IB_MODE VSS 10f ; wire load estimate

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
* 4 I_REF2 adds to it until a sense device carries half its share, and until then REF_N is held
* at VIN and REF_P at VSS, so the mode comparator reads skip mode rather than comparing the rails
* against empty references.
XMstart_sense bank_low bank_n VSS VSS sg13_hv_nmos w=2u l=8u ; about 14 units, fast enough to stop the boost
XMstart_ref bank_low bank_p VIN VIN sg13_hv_pmos w=1.4u l=3u ; about 7 units, twice the margin either way
XMstart_arm bank_low ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMstart_inv_p bank_up bank_low VIN VIN sg13_hv_pmos w=0.5u l=1u
XMstart_inv_n bank_up bank_low VSS VSS sg13_hv_nmos w=0.5u l=1u
XMboost bank_boost bank_p VIN VIN sg13_hv_pmos w=2.4u l=0.5u ; small gate, so bank_p is not slowed
XMboost_on bank_n bank_up bank_boost VIN sg13_hv_pmos w=1u l=0.4u
XMhold_ref_n REF_N bank_up VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMhold_ref_p REF_P bank_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Convert EAOUT on the drive path
XMvi_d vi_drain_d EAOUT vi_source_d VSS sg13_hv_nmos w=20u l=1u ; weak inversion for a low VGS
XR2_d vi_source_d vi_bottom VSS rppd w=0.5u l=33u b=19 ; 343 kohm, 2 uA/V with I_SUM at zero near 0.94 V
XMvi_on vi_bottom ENA VSS VSS sg13_hv_nmos w=2u l=0.45u ; shared by the V-I stage and the clamp replica

* Sum the drive path, I_SUM = I_SKIP + max(0, I_REST - I_EA) in skip mode
* In skip mode the V-I stage draws only on I_REST, and the surplus reaches the
* summing diode through the common-gate XMpass_d, so the floor cannot be undercut.
* In linear mode I_SKIP is steered into vi_drain_d, so I_SUM = I_REST + I_SKIP - I_EA
* passes XMpass_d too. A switch that shorted vi_drain_d to sum_d instead dropped
* vi_drain_d by 0.23 V at every rising mode change, and that charge kicked VOUT up by 25 mV.
XMrest_d vi_drain_d bank_p VIN VIN sg13_hv_pmos w=3.6u l=3u ; I_REST = 17 u
XMskip_d skip_d bank_p VIN VIN sg13_hv_pmos w=0.953u l=3u ; I_SKIP = 4.5 u, 0.6 of the floor, so a copy 3 sigma high stays near the floor

* Steer the floor by mode and pass the surplus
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

* Feed the N reference chain
* The chain in the power stage stands for 4 I_SUM at a quarter of the current, so a rail equals
* its chain top where I_SUM equals the chain current. Rising 0.54 I_REF2, falling 0.405 I_REF2.
* Each unit is as wide as half the bank diode, because 0.45 um units carried 26 % more than
* their W/L ratio.
XMref_n1 REF_N bank_p VIN VIN sg13_hv_pmos w=1.8u l=10.6u ; 0.135 I_REF2
XMref_n2 REF_N bank_p VIN VIN sg13_hv_pmos w=1.8u l=10.6u
XMref_n3 REF_N bank_p VIN VIN sg13_hv_pmos w=1.8u l=10.6u
XMref_n4 ref_n_skip bank_p VIN VIN sg13_hv_pmos w=1.8u l=10.6u
XMref_n_on REF_N LINEAR_V ref_n_skip VIN sg13_hv_pmos w=1u l=0.4u ; the fourth unit in skip mode only
XMref_n_dump VSS linear_b ref_n_skip VIN sg13_hv_pmos w=1u l=0.4u
Cw_ref_n REF_N VSS 10f ; wire load estimate

* Sink the P reference chain
* S3's replica is three times as wide as its old size against twice for S2's, so at equal
* switch current the P levels sit about 20 mV further above their replica. Rising 9 u,
* falling 7 u.
XMref_p1 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p2 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p3 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p4 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p5 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p6 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p7 REF_P bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p8 ref_p_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p9 ref_p_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMref_p_on REF_P linear_b ref_p_skip VSS sg13_hv_nmos w=1u l=0.45u ; the last two units in skip mode only
XMref_p_dump VIN LINEAR_V ref_p_skip VSS sg13_hv_nmos w=1u l=0.45u
Cw_ref_p REF_P VSS 10f ; wire load estimate

* Clamp EAOUT in skip mode
* XMrep is the V-I stage at a quarter scale carrying I_REST + 1 u, so clamp_ref
* lies where the linear-mode I_SUM would be I_SKIP less 1 u. The pair then shunts EAOUT
* there, 1 u of I_SUM beyond the point where I_SKIP takes over. A deeper clamp
* left EAOUT that much further to travel after a step to full load.
XMrep_feed clamp_ref bank_p VIN VIN sg13_hv_pmos w=0.954u l=3u ; 4.5 u
XMrep clamp_ref clamp_ref rep_source VSS sg13_hv_nmos w=5u l=1u ; a quarter of XMvi_d at its density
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
