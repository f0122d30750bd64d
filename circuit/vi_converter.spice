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
XMbank_n1 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n2 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n3 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n4 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n5 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n6 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n7 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n8 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n9 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n10 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n11 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n12 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n13 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n14 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n15 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n16 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMbank_n17 bank_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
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

* Sum the drive path beyond its start
* The copies carry only the amplifier's part beyond the start, so the floor is a static current
* at the rails. The start is 3.5 u plus the trim in linear mode and 2 u more in skip mode, where
* the trim sets it just below the clamp's level.
* Take I_REST from the NMOS bank, as the mode path does, so both paths follow bank_n alike
* Copied from bank_p it ran 3 % above the mode path's 17 units, 0.5 u at the start, and bank_n
* settles about 3 us more slowly than bank_p after enable, which moved the start against the
* clamp by another 0.7 u meanwhile.
XMrest_feed1 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed2 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed3 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed4 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed5 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed6 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed7 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed8 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed9 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed10 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed11 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed12 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed13 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed14 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed15 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed16 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_feed17 rest_mirror bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_mirror rest_mirror rest_mirror VIN VIN sg13_hv_pmos w=3.6u l=3u
XMrest_mirror_off rest_mirror ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMrest_d vi_drain_d rest_mirror VIN VIN sg13_hv_pmos w=3.6u l=3u ; I_REST = 17 u
XMcopy_start1 vi_drain_d bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcopy_start2 vi_drain_d bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcopy_start3 vi_drain_d bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcopy_start4 vi_drain_d bank_n VSS VSS sg13_hv_nmos w=0.3u l=34u ; half unit
XMcopy_skip1 copy_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcopy_skip2 copy_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcopy_skip_on vi_drain_d cascode_n copy_skip VSS sg13_hv_nmos w=2u l=1u
XMcopy_skip_dump VIN ramp_n copy_skip VSS sg13_hv_nmos w=2u l=1u

* Trim the start against the clamp
* In skip mode the amplifier rests on the clamp, where a spare copy of the drive should carry
* about 0.1 u. Below that the start is lowered fast, above it raised slowly, so a band excursion
* moves it by about 0.1 u a microsecond, and the trim holds in linear mode. Placed by design
* alone the start moved 0.4 u between corners against the mode path's clamp. The preset lies
* about 0.3 u above the clamp, so the trim starts on its fast side, and the fast side waits for
* trim_sense, which rises only while the clamp holds A, because with EAOUT parked high after
* enable it had wound the start down to nothing. XCstart_trim floats on start_preset, because
* returned to VSS it held the trim near 0 V when the preset let go before start_preset had risen.
XMstart_trim_sink vi_drain_d start_trim VSS VSS sg13_hv_nmos w=0.3u l=34u ; 1.25 u at the preset, about half its range
XMstart_spare start_spare sum_d VSS VSS sg13_hv_nmos w=1u l=0.5u ; a copy of XMsum_d
XMstart_spare_feed start_spare bank_p VIN VIN sg13_hv_pmos w=0.3u l=42.5u ; about 0.1 u
XMstart_trim_source start_trim_source bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u ; 1 u
XMstart_trim_gate start_trim_switch start_spare start_trim_source VSS sg13_hv_nmos w=0.5u l=0.45u
XMstart_trim_live start_trim_live trim_sense start_trim_switch VSS sg13_hv_nmos w=0.5u l=0.45u
XMstart_trim_down start_trim start_trim_hold start_trim_live VSS sg13_hv_nmos w=0.5u l=0.45u
XMstart_trim_up start_trim_feed bank_p VIN VIN sg13_hv_pmos w=0.3u l=40u ; about 3.7 nA
XMstart_trim_up_on start_trim LINEAR_V start_trim_feed VIN sg13_hv_pmos w=0.5u l=0.4u
XCstart_trim start_trim start_preset cap_cmim w=18u l=18u ; 0.49 pF, 70 mV/us down and 7.5 mV/us up
XMstart_preset_feed start_preset bank_p VIN VIN sg13_hv_pmos w=0.6u l=4.25u ; about 2.5 u
XMstart_preset_diode start_preset start_preset VSS VSS sg13_hv_nmos w=0.3u l=17u
XMstart_preset_n start_trim bank_low start_preset VSS sg13_hv_nmos w=0.5u l=0.45u
XMstart_preset_p start_trim bank_up start_preset VIN sg13_hv_pmos w=0.5u l=0.4u
XMstart_hold_p start_trim_hold LINEAR_V VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMstart_hold_n start_trim_hold LINEAR_V VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Cw_start_trim start_trim VSS 5f ; wire load estimate

* Catch the start node just below the pass's onset
* With the amplifier on the clamp the copies' start stands within its offset of the amplifier's
* part, and a node left to fall to VSS took the band's first microampere about 1.5 us to
* recharge. The follower holds it about 0.1 V below the pass's onset.
XMcatch_feed catch_gate bank_p VIN VIN sg13_hv_pmos w=0.3u l=4.25u ; 1 u
XMcatch_top catch_gate catch_gate catch_mid VSS sg13_hv_nmos w=2u l=1u
XMcatch_bottom catch_mid catch_mid VSS VSS sg13_hv_nmos w=2u l=1u
XMcatch VIN catch_gate vi_drain_d VSS sg13_hv_nmos w=2u l=1u
XMcatch_off catch_gate ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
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
XMvi_m vi_drain_m EAOUT vi_source_m VSS sg13_hv_nmos w=20u l=1u ; 1.6 mV sigma, about 0.1 u
XR2_m vi_source_m vi_bottom VSS rppd w=0.5u l=33u b=19
* I_SUM is about a third of I_REST - I_EA, so every percent of error in I_EA or I_REST
* moves the mode path's I_SUM by about 3 %. This mirror and I_REST are therefore sized
* for about 0.5 % sigma, at the cost of a pole near 1 MHz.
XMea_m vi_drain_m vi_drain_m VIN VIN sg13_hv_pmos w=9.5u l=8u
XMea_copy rest_m vi_drain_m VIN VIN sg13_hv_pmos w=9.5u l=8u

* Sum the mode path into ISUM_M
XMrest_m1 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u ; I_REST = 17 u
XMrest_m2 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m3 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m4 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m5 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m6 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m7 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m8 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m9 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m10 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m11 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m12 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m13 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m14 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m15 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m16 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrest_m17 rest_m bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMpass_m ISUM_M bank_n rest_m VSS sg13_hv_nmos w=20u l=1u ; common gate in weak inversion, rest_m sits about 0.25 V up
Cw_isum_m ISUM_M VSS 10f ; wire load estimate

* Set the mode thresholds against 4 I_SUM
* Falling threshold K_F, 10 units (2.5 u of I_SUM), rising K3, 26 units (6.5 u) with the sixteen
* switched units, which conduct in skip mode only. The comparator reads them about 0.13 u high at
* the rising edge, so K3 stands about 0.6 u above the clamp's K_C of 6 u.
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
XMrise1 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise2 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise3 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise4 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise5 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise6 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise7 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise8 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise9 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise10 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise11 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise12 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise13 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise14 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise15 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise16 threshold_skip bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMrise_on threshold_skip linear_b threshold VSS sg13_hv_nmos w=1u l=0.45u
* Cascode the units so that their drains stay off the decision node
XMcascode IREF_M cascode_gate threshold VSS sg13_hv_nmos w=20u l=1u ; weak inversion
XMcascode_feed cascode_gate bank_p VIN VIN sg13_hv_pmos w=0.85u l=3u ; 4 u
XMcascode_bias cascode_gate cascode_gate VSS VSS sg13_hv_nmos w=0.3u l=17u ; a unit at 4 u, so threshold sits about 0.35 V up
Cw_iref_m IREF_M VSS 5f ; wire load estimate, the mode comparator sits beside

* Clamp reference, the V-I stage at a quarter scale at A = K_C
* XMrep carries a quarter of I_EA = 11 u, the fixed feed 3.25 u less the trim sink's 0.5 u at
* its preset, so clamp_ref lies where XMvi_m would hold the mode path's A at K_C.
XMrep_feed clamp_ref rest_mirror VIN VIN sg13_hv_pmos w=1.2u l=5.35u ; 3.25 u of bank_n, set at tt for A = K_C with the push
XMrep clamp_ref clamp_ref rep_source VSS sg13_hv_nmos w=5u l=1u ; a quarter of XMvi_m at its density
XR_rep rep_source vi_bottom VSS rppd w=0.5u l=132u b=19 ; 4 x R2
XMtrim_sink clamp_ref trim_hold VSS VSS sg13_hv_nmos w=0.3u l=34u ; 0.5 u at the preset, 0 to about 1 u over the trim's range
Cw_clamp_ref clamp_ref VSS 10f ; wire load estimate

* Clamp amplifier
* The pair runs in both modes, so no bias line sees the mode change. The mirror's surplus
* over XMclamp_ref feeds the diode XMclamp_diode, which sixteen copies sink from EAOUT.
XMclamp_tail clamp_tail bank_gate VSS VSS sg13_hv_nmos w=7.5u l=1u ; 0.75 uA, fifteen units
XMclamp_ref clamp_gate clamp_ref clamp_tail VSS sg13_hv_nmos w=2u l=2.5u
XMclamp_in clamp_mirror EAOUT clamp_tail VSS sg13_hv_nmos w=2u l=2.5u
XMclamp_load clamp_mirror clamp_mirror VIN VIN sg13_hv_pmos w=2u l=1u
XMclamp_copy clamp_gate clamp_mirror VIN VIN sg13_hv_pmos w=2u l=1u
XMclamp_diode clamp_gate clamp_gate VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMclamp_sink EAOUT clamp_gate clamp_source VSS sg13_hv_nmos w=0.3u l=0.45u m=16 ; copies of the diode, so the ratio holds at every corner
Cw_clamp_gate clamp_gate VSS 5f ; wire load estimate

* Open the sink's source in linear mode
* The switches sit below the sink and the trim's gate, whose gates stay on clamp_gate, so the
* mode change moves no bias line and the pair keeps its operating point. Each has its own
* switch, because a shared source let EAOUT charge the trim through the sink in linear mode.
XMclamp_on clamp_source linear_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XMtrim_on trim_source linear_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Read the mode path's A at the comparator's own current
* Four copies of XMsum_diode give 4 A against 24 units (4 K_C). The surplus, plus 1 u, feeds
* a bank-unit diode, and trim_ref is the same diode at 1 u, so trim_sense - trim_ref reads
* A - K_C at about 2 Mohm per unit of 4 A.
XMtrim_copy1 trim_sense ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMtrim_copy2 trim_sense ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMtrim_copy3 trim_sense ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMtrim_copy4 trim_sense ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMtrim_unit1 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit2 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit3 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit4 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit5 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit6 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit7 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit8 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit9 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit10 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit11 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit12 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit13 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit14 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit15 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit16 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit17 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit18 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit19 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit20 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit21 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit22 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit23 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_unit24 trim_sense bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_bias_sense trim_sense bank_p VIN VIN sg13_hv_pmos w=0.3u l=4.25u ; 1 u
XMtrim_diode_sense trim_sense trim_sense VSS VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_bias_ref trim_ref bank_p VIN VIN sg13_hv_pmos w=0.3u l=4.25u ; 1 u
XMtrim_diode_ref trim_ref trim_ref VSS VSS sg13_hv_nmos w=0.3u l=17u

* Trim the reference while the clamp sinks
* XMtrim_gate passes the trim's tail only while clamp_gate is up, that is while the clamp
* holds EAOUT in skip mode, so the trim is held in linear mode and off the clamp. The five
* units in series limit the tail to about 0.2 u, which moves clamp_ref by at most about
* 4 mV/us.
XMtrim_gate trim_stack0 clamp_gate trim_source VSS sg13_hv_nmos w=0.5u l=0.45u
XMtrim_limit1 trim_stack1 bank_n trim_stack0 VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_limit2 trim_stack2 bank_n trim_stack1 VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_limit3 trim_stack3 bank_n trim_stack2 VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_limit4 trim_stack4 bank_n trim_stack3 VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_limit5 trim_tail bank_n trim_stack4 VSS sg13_hv_nmos w=0.3u l=17u
XMtrim_up trim_hold trim_sense trim_tail VSS sg13_hv_nmos w=1u l=1u
XMtrim_down trim_mirror trim_ref trim_tail VSS sg13_hv_nmos w=1u l=1u
XMtrim_load trim_mirror trim_mirror VIN VIN sg13_hv_pmos w=0.5u l=2u
XMtrim_copy trim_hold trim_mirror VIN VIN sg13_hv_pmos w=0.5u l=2u

* Hold the trim on a capacitor over its preset level
* XCtrim floats on trim_preset, a two-unit diode at 2 u that sets XMtrim_sink at 0.5 u. The
* preset shorts it while bank_low is high (disabled, and until the bank is up), and after
* that trim_hold follows trim_preset as the bank settles.
XMpreset_feed trim_preset bank_p VIN VIN sg13_hv_pmos w=0.6u l=4.25u ; 2 u
XMpreset_diode1 trim_preset trim_preset VSS VSS sg13_hv_nmos w=0.3u l=17u
XMpreset_diode2 trim_preset trim_preset VSS VSS sg13_hv_nmos w=0.3u l=17u
XCtrim trim_hold trim_preset cap_cmim w=16.3u l=16.3u ; 0.4 pF
XMpreset_n trim_hold bank_low trim_preset VSS sg13_hv_nmos w=0.5u l=0.45u
XMpreset_p trim_hold bank_up trim_preset VIN sg13_hv_pmos w=0.5u l=0.4u
Cw_trim_hold trim_hold VSS 5f ; wire load estimate


* Bias the NMOS cascodes and the ramp's park level
* cascode_n sits I R above a diode at the cascodes' density of 1 um a unit, so their sources
* stay near 0.17 V, and park_n holds the ramp that much below cascode_n in skip mode.
XMcascode_n_feed cascode_n bank_p VIN VIN sg13_hv_pmos w=0.6u l=4.25u ; 2 u
XMcascode_n_diode cascode_n cascode_n cascode_n_source VSS sg13_hv_nmos w=2u l=1u
XR_cascode_n cascode_n_source VSS VSS rppd w=0.5u l=235u b=19 ; 2.45 Mohm
XMpark_n_feed park_n bank_p VIN VIN sg13_hv_pmos w=0.9u l=4.25u ; 3 u
XMpark_n park_n park_n VSS VSS sg13_hv_nmos w=3u l=1u
XMcascode_n_off cascode_n ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMpark_n_off park_n ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Cw_cascode_n cascode_n VSS 10f ; wire load estimate

* Bias the PMOS cascode
XMcascode_p_feed1 cascode_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcascode_p_feed2 cascode_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMcascode_p_diode cascode_p cascode_p cascode_p_source VIN sg13_hv_pmos w=4u l=1u
XR_cascode_p VIN cascode_p_source VSS rppd w=0.5u l=235u b=19
XMcascode_p_off cascode_p ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
Cw_cascode_p cascode_p VSS 10f ; wire load estimate

* Ramp the exchange
* In linear mode XMramp_feed charges ramp_n from park_n at about 0.33 V/us, so each steering
* pair below hands its current to its dump from about 0.6 us after the edge, 10 to 90 % in about
* 0.45 us. A hand-over over about 2 us let VOUT overshoot on the floor still in place, and the
* amplifier wound into the copies' dead zone below the linear start, which cost the 100 uA plateau
* its settling at tt. Back in skip mode the gate pair returns ramp_n to park_n within about 0.2 us.
XMramp_feed ramp_supply bank_p VIN VIN sg13_hv_pmos w=0.3u l=4.25u ; 1 u
XMramp_gate ramp_n linear_b ramp_supply VIN sg13_hv_pmos w=0.5u l=0.4u
XCramp ramp_n VSS cap_cmim w=9u l=9u ; 0.12 pF
XMramp_park_n ramp_n linear_b park_n VSS sg13_hv_nmos w=2u l=0.45u
XMramp_park_p ramp_n LINEAR_V park_n VIN sg13_hv_pmos w=2u l=0.4u
XMramp_off ramp_n ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Sink I_MIN from ISUM_P, 25 units
* The P rail takes two units fewer than the N rail, because S3 needs 2 to 7 % less drive than
* S2 at equal load, and with equal floors the band's top carried 100 uA in skip mode at tt.
XMmin_n1 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n2 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n3 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n4 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n5 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n6 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n7 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n8 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n9 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n10 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n11 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n12 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n13 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n14 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n15 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n16 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n17 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n18 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n19 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n20 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n21 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n22 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n23 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n24 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n25 min_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_n_cascode ISUM_P cascode_n min_source_n VSS sg13_hv_nmos w=25u l=1u

* Steer the floor's surplus into ISUM_P, 8 units
XMsurplus_n1 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n2 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n3 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n4 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n5 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n6 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n7 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n8 surplus_source_n bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_n_on ISUM_P cascode_n surplus_source_n VSS sg13_hv_nmos w=8u l=1u
XMsurplus_n_dump VIN ramp_n surplus_source_n VSS sg13_hv_nmos w=8u l=1u

* Source I_MIN into ISUM_N, 27 units through a PMOS mirror
XMmin_p1 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p2 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p3 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p4 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p5 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p6 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p7 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p8 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p9 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p10 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p11 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p12 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p13 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p14 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p15 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p16 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p17 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p18 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p19 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p20 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p21 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p22 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p23 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p24 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p25 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p26 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p27 min_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMmin_p_on min_mirror cascode_n min_source_p VSS sg13_hv_nmos w=27u l=1u
XMmin_mirror min_mirror min_mirror VIN VIN sg13_hv_pmos w=8u l=4u ; 32 um2 a side for about 1 % sigma
XMmin_copy min_copy min_mirror VIN VIN sg13_hv_pmos w=8u l=4u
XMmin_p_cascode ISUM_N cascode_p min_copy VIN sg13_hv_pmos w=27u l=1u
XMmin_mirror_off min_mirror ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u

* Steer the floor's surplus into ISUM_N, 8 units through a PMOS mirror
XMsurplus_p1 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p2 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p3 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p4 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p5 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p6 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p7 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p8 surplus_source_p bank_n VSS VSS sg13_hv_nmos w=0.3u l=17u
XMsurplus_p_on surplus_mirror cascode_n surplus_source_p VSS sg13_hv_nmos w=8u l=1u
XMsurplus_p_dump VIN ramp_n surplus_source_p VSS sg13_hv_nmos w=8u l=1u
XMsurplus_mirror surplus_mirror surplus_mirror VIN VIN sg13_hv_pmos w=2u l=2u
XMsurplus_copy surplus_copy surplus_mirror VIN VIN sg13_hv_pmos w=2u l=2u
XMsurplus_cascode ISUM_N cascode_p surplus_copy VIN sg13_hv_pmos w=8u l=1u
XMsurplus_mirror_off surplus_mirror ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u

.ends
