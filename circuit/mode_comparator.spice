* Emrip mode comparator

.subckt mode_comparator VIN VSS VLOGIC ENA ISUM_M IREF_M LINEAR LINEAR_V

* Mirror 4 I_SUM into the decision node
* Each device is 2.2/5.2 um (11 um2) at about 0.18 V of overdrive, so the 1:4
* ratio holds to about 1.4 % sigma. The V-I converter sinks the threshold from IREF_M.
XMsum_diode ISUM_M ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMsum_copy1 IREF_M ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMsum_copy2 IREF_M ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMsum_copy3 IREF_M ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u
XMsum_copy4 IREF_M ISUM_M VIN VIN sg13_hv_pmos w=2.2u l=5.2u

* Hold skip mode while disabled
XMena_p ena_b ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMena_n ena_b ENA VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMreset IREF_M ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMreset_b decision_b ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u

* Decide with a resistive-feedback current comparator
* The follower pair around the first inverter holds IREF_M within a V_GS of
* decision_b, so the decision node no longer slews half the supply on the
* overdrive alone. The inverter is long because its input rests between the rails.
XMinv1_p decision_b IREF_M VIN VIN sg13_hv_pmos w=1.5u l=4u ; trips near 0.75 V, where both followers leave IREF_M at 1.5 V
XMinv1_n decision_b IREF_M VSS VSS sg13_hv_nmos w=0.5u l=4u
XMfollow_n ENA decision_b IREF_M VSS sg13_hv_nmos w=1u l=0.45u ; drain on ENA, so nothing flows while disabled
XMfollow_p VSS decision_b IREF_M VIN sg13_hv_pmos w=1u l=0.4u

* Drive LINEAR_V
XMinv2_p LINEAR_V decision_b VIN VIN sg13_hv_pmos w=2u l=0.4u
XMinv2_n LINEAR_V decision_b VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw_linear_v LINEAR_V VSS 30f ; wire load estimate

* Down-shift to VLOGIC
XMdn_set latch_b LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdn_reset latch decision_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMlatch_b latch_b latch VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u ; weak against the hv pull-downs
XMlatch latch latch_b VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u
XMout_p LINEAR latch_b VLOGIC VLOGIC sg13_lv_pmos w=0.6u l=0.13u
XMout_n LINEAR latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw_linear LINEAR VSS 10f ; wire load estimate

.ends
