* Emrip mode comparator

.subckt mode_comparator VIN VSS VLOGIC ENA ISUM_M IREF_M LINEAR LINEAR_V

* Mirror the input currents
XMsum_diode ISUM_M ISUM_M VIN VIN sg13_hv_pmos w=1u l=4u m=16 ; I_SUM/16 a unit
XMref_diode IREF_M IREF_M VIN VIN sg13_hv_pmos w=2u l=4u m=5 ; I_REF2/5 a unit

* Scale the threshold reference
XMref_copy ref_sink IREF_M VIN VIN sg13_hv_pmos w=2u l=4u ; I_REF2/5 to the NMOS diode
XMref_n ref_sink ref_sink VSS VSS sg13_hv_nmos w=1u l=4u m=10 ; I_REF2/50 a unit

* Compare K4 I_SUM with K3 I_REF2
XMsum_copy compare ISUM_M VIN VIN sg13_hv_pmos w=1u l=4u m=32 ; K4 = 1, 2 I_SUM for speed
XMk3 compare ref_sink VSS VSS sg13_hv_nmos w=1u l=4u m=47 ; K3 = 0.47, rising threshold 47 x I_REF2/50 = 2 I_SUM, near 45 uA of load
XMhys_copy hys_drain ISUM_M VIN VIN sg13_hv_pmos w=1u l=4u m=4 ; hysteresis, falling threshold = 32/(32+4) of rising
XMhys_switch compare compare_b hys_drain VIN sg13_hv_pmos w=0.5u l=0.4u ; adds I_SUM/16 in linear mode only

* Hold low while disabled
XMena_p ena_b ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMena_n ena_b ENA VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMreset compare ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Drive LINEAR_V
XMinv1_p compare_b compare VIN VIN sg13_hv_pmos w=0.5u l=1u ; long, small crowbar while the input slews
XMinv1_n compare_b compare VSS VSS sg13_hv_nmos w=0.5u l=1u
XMinv2_p LINEAR_V compare_b VIN VIN sg13_hv_pmos w=2u l=0.4u
XMinv2_n LINEAR_V compare_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* Down-shift to VLOGIC
XMdn_set latch_b LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u
XMdn_reset latch compare_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMlatch_b latch_b latch VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u ; weak against the hv pull-downs
XMlatch latch latch_b VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u
XMout_p LINEAR latch_b VLOGIC VLOGIC sg13_lv_pmos w=0.6u l=0.13u
XMout_n LINEAR latch_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends
