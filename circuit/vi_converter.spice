* Emrip V-I converter

.subckt vi_converter VIN VSS VLOGIC EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N ISUM_M IREF_M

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

* Invert the mode flag
XMlin_p linear_b LINEAR_V VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMlin_n linear_b LINEAR_V VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Set I_REF2 = VGS/R1
XMp_diode mirror_gate mirror_gate VIN VIN sg13_hv_pmos w=1u l=2u ; half unit, 0.25 uA
XMp_r1 ref_gate mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u ; 0.5 uA into R1
XMp_load ref_drain mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u
XMp_bank bank_gate mirror_gate VIN VIN sg13_hv_pmos w=2u l=2u
XR1 ref_gate VSS VSS rppd w=0.5u l=128u b=19 ; 1.3 Mohm
XM1 ref_drain ref_gate VSS VSS sg13_hv_nmos w=2u l=2u ; the only VGS in the loop
XM2 mirror_gate ref_drain stage_source VSS sg13_hv_nmos w=2u l=2u
XR_stage stage_source VSS VSS rppd w=0.5u l=96u b=19 ; 1 Mohm, cuts the loop gain so that 1.2 pF compensates it
XMcomp VSS ref_drain VSS VSS sg13_hv_nmos w=16u l=16u ; dominant pole, inverted at 0.8 V or more

* Start the reference
* The follower alone stalls near the threshold of M2 at ss and 1.35 V (over 5 us),
* so a kick into ref_drain runs from ENA rising until the mirror conducts.
XMsu_on start_supply ena_b VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMsu_follow start_supply mirror_gate ref_drain VSS sg13_hv_nmos w=0.5u l=2u ; off once mirror_gate is a VGS below VIN
XMsu_kick ref_drain start_sense start_supply VIN sg13_hv_pmos w=1u l=0.4u
XMsu_sense start_sense mirror_gate VIN VIN sg13_hv_pmos w=0.5u l=2u
XMsu_reset start_sense ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Disable the reference
XMoff_gate mirror_gate ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMoff_drain ref_drain ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMoff_bank bank_gate ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMoff_sum sum_sink ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Copy I_REF2 in 0.05 uA units
XMbank bank_gate bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMib_ea IB_EA bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMib_skip IB_SKIP bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMiref_m IREF_M bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=10
XMiref1 sum bank_gate VSS VSS sg13_hv_nmos w=1u l=2u m=8 ; I_REF1 = 0.4 uA
XMiskip clamp_gate bank_gate VSS VSS sg13_hv_nmos w=2u l=2u m=1 ; I_SKIP = 2 x 0.1 uA = 0.38 x I_REF2, a floor that carries about 20 uA

* Convert EAOUT to I_EA
XMvi ea_mirror EAOUT vi_source VSS sg13_hv_nmos w=10u l=1u ; wide for a low VGS
XR2 vi_source vi_bottom VSS rppd w=0.5u l=63u b=19 ; 0.65 Mohm, I_SUM reaches zero near 0.95 V
XMvi_on vi_bottom ENA VSS VSS sg13_hv_nmos w=1u l=0.45u

* Form I_SUM = K2 (I_REF1 - K1 I_EA)
XMp_ea ea_mirror ea_mirror VIN VIN sg13_hv_pmos w=1u l=1u ; small gates keep the pole above 20 MHz
XMp_k1 sum ea_mirror VIN VIN sg13_hv_pmos w=1u l=1u ; K1 = 1
XMp_sum sum sum VIN VIN sg13_hv_pmos w=1u l=1u ; carries I_SUM/2
XMp_k2 sum_sink sum VIN VIN sg13_hv_pmos w=1u l=1u m=2 ; K2 = 2
XMn_sum sum_sink sum_sink VSS VSS sg13_hv_nmos w=1.5u l=1.5u m=2

* Copy I_SUM to the outputs
XMisum_n ISUM_N sum VIN VIN sg13_hv_pmos w=1u l=1u m=8 ; 4 x I_SUM
XMisum_p ISUM_P sum_sink VSS VSS sg13_hv_nmos w=1.5u l=1.5u m=8 ; 4 x I_SUM, L for output resistance at 0.25 V
XMisum_m ISUM_M sum_sink VSS VSS sg13_hv_nmos w=1.5u l=1.5u m=2 ; 1 x I_SUM

* Hold I_SUM at the skip floor
XMp_floor clamp_gate sum VIN VIN sg13_hv_pmos w=1u l=1u ; I_SUM/2 against I_SKIP/2
* Park clamp_gate one NMOS VGS above VSS instead of at VIN, so that the clamp
* takes over within about 0.5 us after the mode changes.
XMfloor_park clamp_gate clamp_gate VSS VSS sg13_hv_nmos w=4u l=1u
* The source resistor keeps the clamp loop stable when R_C of the amplifier is
* large. It also limits the clamp to about 3 uA, above the 1 uA of the skip-mode OTA.
XR_clamp EAOUT clamp_source VSS rppd w=0.5u l=48u b=1 ; 50 kohm
XMclamp clamp_drain clamp_gate clamp_source clamp_source sg13_hv_pmos w=8u l=0.4u ng=2 ; own well, no body effect
XMclamp_skip clamp_drain linear_b clamp_foot VSS sg13_hv_nmos w=2u l=0.45u ; open in linear mode
XMclamp_on clamp_foot ENA VSS VSS sg13_hv_nmos w=2u l=0.45u

.ends
