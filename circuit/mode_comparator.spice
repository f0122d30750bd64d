* Emrip mode comparator

.subckt mode_comparator VIN VSS VLOGIC ENA NDRV_F REF_N IB_MODE LINEAR LINEAR_V

* Invert ENA
XMena_p ena_b ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMena_n ena_b ENA VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Mirror the bias
XMbias IB_MODE IB_MODE VIN VIN sg13_hv_pmos w=1u l=4u ; 0.1 uA from the V-I converter
XMbias_off IB_MODE ENA VIN VIN sg13_hv_pmos w=0.5u l=0.4u
XMfeed_n bias_n IB_MODE VIN VIN sg13_hv_pmos w=1u l=4u
XMbias_n bias_n bias_n VSS VSS sg13_hv_nmos w=1u l=4u
XMtail_n tail_n bias_n VSS VSS sg13_hv_nmos w=3u l=4u ; 0.3 uA, sets the delay on a slow rail

* Compare NDRV_F with REF_N
* The pair and its mirror are 22 um2 each, about 1.5 mV sigma. The filtered rail leaves the
* pair near 0.2 V of tail headroom at 1.35 V and ss, so the tail runs in weak inversion.
XMna n_out NDRV_F tail_n VSS sg13_hv_nmos w=4u l=5.5u
XMnb n_mirror REF_N tail_n VSS sg13_hv_nmos w=4u l=5.5u
XMnpb n_mirror n_mirror VIN VIN sg13_hv_pmos w=4u l=5.5u
XMnpa n_out n_mirror VIN VIN sg13_hv_pmos w=4u l=5.5u

* Park the mirror fully on while disabled
* The mirror gates take longer to charge than the pair's drains, and parked off the mirror let
* n_out fall at enable, so LINEAR_V pulsed high for 70 ns. Parked on, the output starts at
* skip mode.
XMpark_n n_mirror ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Square up the decision
* n_out falls once NDRV_F passes REF_N. The first inverter is long because its input rests
* between the rails.
XMni_p n_above n_out VIN VIN sg13_hv_pmos w=0.3u l=1u
XMni_n n_above n_out VSS VSS sg13_hv_nmos w=0.3u l=1u
XMnb_p n_below n_above VIN VIN sg13_hv_pmos w=1u l=0.4u
XMnb_n n_below n_above VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Decide linear mode while NDRV_F passes its reference
* S2 carries less than S3 at equal I_SUM, so its rail decides alone and the P rail keeps its floor. A decision
* that waited for both rails followed the ratio of the two I_SUM copies.
XMnor_p1 nor_mid n_below VIN VIN sg13_hv_pmos w=2u l=0.4u
XMnor_p2 linear_int ena_b nor_mid VIN sg13_hv_pmos w=2u l=0.4u
XMnor_n1 linear_int n_below VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMnor_n2 linear_int ena_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMdec_p decision_b linear_int VIN VIN sg13_hv_pmos w=1u l=0.4u
XMdec_n decision_b linear_int VSS VSS sg13_hv_nmos w=0.5u l=0.45u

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
