* Emrip power stage

.subckt power_stage VIN VSS VOUT VLOGIC ENA LINEAR_V PH1 PH2 ISUM_P ISUM_N

* Invert ENA
XMEN ena_b ENA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMEP ena_b ENA VIN VIN sg13_hv_pmos w=1u l=0.4u

* Derive the local bias
* The block has no bias input. An rppd from VIN into an NMOS diode sets about
* 0.5 uA while ENA is high, and every follower and comparator current is a copy.
XMBS bias_top ena_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; on the VIN side, where it has headroom at 1.35 V
XRB bias_top vbn VSS rppd w=0.5u l=3300u ; about 1.75 Mohm
XMBD vbn vbn VSS VSS sg13_hv_nmos w=1u l=2u m=5 ; 0.1 uA per unit, weak inversion
XMBO vbn ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds the NMOS mirrors off when disabled

* Bias the gate shifts from VMAX
* The follower gates sit one V_GS above NDRV and PDRV, which can be above VIN
* at 1.35 V, so these sources run from VMAX.
XMVS vmax_bias vbn VSS VSS sg13_hv_nmos w=1u l=2u m=3 ; 0.3 uA in skip mode, so the rails come up within 0.3 us of enable
XMVL vmax_bias vbn vmax_bias_switch VSS sg13_hv_nmos w=1u l=2u m=2 ; 0.2 uA more in linear mode
XMVW vmax_bias_switch LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u
XMVD vmax_bias vmax_bias vmax vmax sg13_hv_pmos w=1u l=2u m=1

* Refer NDRV to the S2 replica
XRN ISUM_N ndrv_rep VSS rppd w=0.5u l=480u ; R_N/4, 250 kohm
XMRN ndrv_rep ndrv_rep VSS VSS sg13_hv_nmos w=2u l=0.45u ; replica of S2 at low density
XMHN ndrv_gate vmax_bias vmax vmax sg13_hv_pmos w=1u l=2u m=1
XMDN ndrv_gate ndrv_gate ISUM_N VSS sg13_hv_nmos w=1u l=0.5u ; cancels the follower V_GS
XMGN ndrv_gate ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; keeps the follower off when disabled
XMKN1 ISUM_N vbn VSS VSS sg13_hv_nmos w=1u l=2u m=1 ; returns the diode current so R_N sees 4*I_SUM only
XMKN2 ISUM_N vbn ndrv_return VSS sg13_hv_nmos w=1u l=2u m=4
XMKN3 ndrv_return LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u

* Buffer NDRV
XMFN VIN ndrv_gate ndrv VSS sg13_hv_nmos w=1u l=0.5u m=20 ; density of XMDN at 10 uA
XMSN1 ndrv vbn VSS VSS sg13_hv_nmos w=1u l=2u m=10 ; 1 uA in skip mode
XMSN2 ndrv vbn ndrv_switch VSS sg13_hv_nmos w=1u l=2u m=90 ; 9 uA more in linear mode
XMSN3 ndrv_switch LINEAR_V VSS VSS sg13_hv_nmos w=4u l=0.45u
XMON ndrv ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; parks NDRV at 0 when disabled
XCRN VSS ndrv VSS VSS sg13_hv_nmos w=20u l=10u m=7 ; about 6 pF
Cw_ndrv ndrv VSS 50f ; wire load estimate

* Refer PDRV to the S3 replica
XMRP pdrv_rep pdrv_rep VIN VIN sg13_hv_pmos w=4u l=0.4u ; replica of S3 at low density
XRP pdrv_rep ISUM_P VSS rppd w=0.5u l=480u ; R_P/4, 250 kohm
XMHP pdrv_gate vmax_bias vmax vmax sg13_hv_pmos w=1u l=2u m=1
XMDP pdrv_gate pdrv_gate ISUM_P VSS sg13_hv_nmos w=1u l=0.5u ; cancels the follower V_GS
XMGP pdrv_gate ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; keeps the follower off when disabled
XMKP1 ISUM_P vbn VSS VSS sg13_hv_nmos w=1u l=2u m=1 ; returns the diode current so R_P sees 4*I_SUM only
XMKP2 ISUM_P vbn pdrv_return VSS sg13_hv_nmos w=1u l=2u m=4
XMKP3 pdrv_return LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u

* Buffer PDRV
XMFP VIN pdrv_gate pdrv VSS sg13_hv_nmos w=1u l=0.5u m=20 ; density of XMDP at 10 uA
XMSP1 pdrv vbn VSS VSS sg13_hv_nmos w=1u l=2u m=30 ; 3 uA in skip mode, above the S3 gate charge of every-cycle pumping
XMSP2 pdrv vbn pdrv_switch VSS sg13_hv_nmos w=1u l=2u m=70 ; 7 uA more in linear mode
XMSP3 pdrv_switch LINEAR_V VSS VSS sg13_hv_nmos w=4u l=0.45u
XMOP pdrv ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; parks PDRV at VIN when disabled
* Tie the PDRV reservoir to VIN, which keeps it inverted over the whole drive
* range and holds the S3 gate-source voltage directly.
XCRP VIN pdrv VIN VIN sg13_hv_pmos w=20u l=10u m=7 ; about 6 pF
Cw_pdrv pdrv VSS 50f ; wire load estimate

* Buffer the phases
XIN1 ph1_b PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP1 ph1_b PH1 VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u
XIN2 ph2_b PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP2 ph2_b PH2 VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u
XIN3 ph2_buf ph2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP3 ph2_buf ph2_b VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

* Delay PH2 twice
* S4 turns on one delay after phase 1 ends and S3 one delay later. At the end
* of PH2 the order reverses, so S4's window encloses S3's by one delay each side.
XDN1 delay1_b ph2_buf VSS VSS sg13_lv_nmos w=0.3u l=1u ; slow stage sets the dead time
XDP1 delay1_b ph2_buf VLOGIC VLOGIC sg13_lv_pmos w=0.6u l=1u
XDC1 VSS delay1_b VSS VSS sg13_lv_nmos w=2u l=2u
XDN2 delay1 delay1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP2 delay1 delay1_b VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

XDN3 delay2_b delay1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XDP3 delay2_b delay1 VLOGIC VLOGIC sg13_lv_pmos w=0.6u l=1u
XDC2 VSS delay2_b VSS VSS sg13_lv_nmos w=2u l=2u
XDN4 delay2 delay2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP4 delay2 delay2_b VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

* Gate phase 1 by delay2
XGN1 phase1_on ph1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGN2 phase1_on delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP1 phase1_mid ph1_b VLOGIC VLOGIC sg13_lv_pmos w=2u l=0.13u
XGP2 phase1_on delay2 phase1_mid VLOGIC sg13_lv_pmos w=2u l=0.13u
XGN3 phase1_off phase1_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP3 phase1_off phase1_on VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

* Time S4 by delay1
XGN4 s4_off delay1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP4 s4_off delay1 VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u
XGN5 s4_on s4_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP5 s4_on s4_off VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

* Time S3 by PH2 and delay2
XGN6 s3_on ph2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGN7 s3_on delay2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP6 s3_mid ph2_b VLOGIC VLOGIC sg13_lv_pmos w=2u l=0.13u
XGP7 s3_on delay2_b s3_mid VLOGIC sg13_lv_pmos w=2u l=0.13u
XGN8 s3_off s3_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP8 s3_off s3_on VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

* Shift phase 1 to VMAX
XLN1 shift1_b phase1_on enable1 VSS sg13_hv_nmos w=4u l=0.45u ; overpowers the PMOS at VLOGIC = 1.08 V
XLE1 enable1 ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XLN2 shift1 phase1_off VSS VSS sg13_hv_nmos w=4u l=0.45u
XLF1 shift1 ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP1 shift1_b shift1 vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XLP2 shift1 shift1_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XBN1 phase1_hv_b shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBP1 phase1_hv_b shift1 vmax vmax sg13_hv_pmos w=1u l=0.4u
XBN2 phase1_hv phase1_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP2 phase1_hv phase1_hv_b vmax vmax sg13_hv_pmos w=2u l=0.4u

* Shift S4 timing to VMAX
XLN3 shift4_b s4_on enable4 VSS sg13_hv_nmos w=4u l=0.45u
XLE4 enable4 ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XLN4 shift4 s4_off VSS VSS sg13_hv_nmos w=4u l=0.45u
XLF4 shift4 ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP3 shift4_b shift4 vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XLP4 shift4 shift4_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XBN3 s4_hv_b shift4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBP3 s4_hv_b shift4 vmax vmax sg13_hv_pmos w=1u l=0.4u
XBN4 s4_hv s4_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP4 s4_hv s4_hv_b vmax vmax sg13_hv_pmos w=2u l=0.4u

* Shift S3 timing to VMAX
XLN5 shift3_b s3_on enable3 VSS sg13_hv_nmos w=4u l=0.45u
XLE3 enable3 ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XLN6 shift3 s3_off VSS VSS sg13_hv_nmos w=4u l=0.45u
XLF3 shift3 ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP5 shift3_b shift3 vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XLP6 shift3 shift3_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XBN5 s3_hv_b shift3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBP5 s3_hv_b shift3 vmax vmax sg13_hv_pmos w=1u l=0.4u
XBN6 s3_hv s3_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP6 s3_hv s3_hv_b vmax vmax sg13_hv_pmos w=2u l=0.4u

* Drive S1 gate
XDRN1 s1_gate phase1_hv VSS VSS sg13_hv_nmos w=2.5u l=0.45u
XDRP1 s1_gate phase1_hv vmax vmax sg13_hv_pmos w=5u l=0.4u ; edges near 1 ns into 48 um
Cw_s1_gate s1_gate VSS 20f ; wire load estimate

* Drive S4 gate
XDRN4 s4_gate s4_hv VSS VSS sg13_hv_nmos w=2u l=0.45u
XDRP4 s4_gate s4_hv vmax vmax sg13_hv_pmos w=3u l=0.4u
Cw_s4_gate s4_gate VSS 20f ; wire load estimate

* Drive S2 gate from NDRV
XDRN2 s2_gate phase1_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XDTN2 ndrv phase1_hv s2_gate VSS sg13_hv_nmos w=1u l=0.45u ; VMAX gate keeps it on at low NDRV
XDTP2 ndrv phase1_hv_b s2_gate VIN sg13_hv_pmos w=1u l=0.4u
Cw_s2_gate s2_gate VSS 10f ; wire load estimate

* Drive S3 gate from PDRV
* Pass PDRV through an NMOS alone. A PMOS in parallel would turn on one buffer
* delay before XDRP3 turns off and dump shoot-through charge into PDRV.
XDRP3 s3_gate s3_hv VIN VIN sg13_hv_pmos w=3u l=0.4u
XDTN3 pdrv s3_hv s3_gate VSS sg13_hv_nmos w=2u l=0.45u ; VMAX gate passes every PDRV level
Cw_s3_gate s3_gate VSS 15f ; wire load estimate

* Place the power switches
XS1 ct s1_gate VIN s1_well sg13_hv_pmos w=48u l=0.4u ng=4 ; 270 ohm at 1.35 V, ss, 0 C
XS2 cb s2_gate VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4 ; 230 ohm at NDRV = 1.1 V, ss, 0 C
XS3 cb s3_gate VIN VIN sg13_hv_pmos w=64u l=0.4u ng=8 ; 300 ohm at full drive, gate charge within the PDRV bias
XS4 VOUT s4_gate ct vmax sg13_hv_pmos w=28u l=0.4u ng=2 ; 260 ohm at VSG = 2.2 V, ss, 0 C

* Switch S1 well to max(VIN, CT)
XMW1 s1_well ct VIN s1_well sg13_hv_pmos w=2u l=0.4u
XMW2 s1_well VIN ct s1_well sg13_hv_pmos w=2u l=0.4u

* Add C_FLY
XCFLY cb ct cap_cmim w=73u l=73u m=10 ; 80 pF, bottom plate on CT for the smaller swing
Cw_ct ct VSS 300f ; wire load estimate, MIM bottom plate included
Cw_cb cb VSS 100f ; wire load estimate

* Add C_OUT
XCOUT VOUT VSS cap_cmim w=72u l=70u m=8 ; 60 pF
XCOUTM VSS VOUT VSS VSS sg13_hv_nmos w=50u l=20u m=124 ; 540 pF in inversion, placed under the MIM
Cw_vout VOUT VSS 200f ; wire load estimate

* Compare VOUT with VIN + 0.25 V
* XMCC sees VOUT through XRS and must carry about four times the reference
* current before VMAX moves to VOUT. The offset comes from XRS, so the
* comparator needs no headroom above VIN and runs from VMAX = VIN at start-up.
XMCB vmax_ref vbn VSS VSS sg13_hv_nmos w=1u l=2u m=1 ; 0.1 uA reference
XMCR vmax_ref vmax_ref VIN VIN sg13_hv_pmos w=1u l=2u
XMCU vmax_ref ENA VIN VIN sg13_hv_pmos w=1u l=0.4u
XRS VOUT vmax_source VSS rppd w=0.5u l=480u ; 250 kohm shift
XMCC vmax_detect vmax_ref vmax_source vmax_source sg13_hv_pmos w=1u l=2u
XMCS vmax_detect vbn VSS VSS sg13_hv_nmos w=1u l=2u m=4 ; 0.4 uA sets the falling threshold
XMCH vmax_detect vbn vmax_hyst VSS sg13_hv_nmos w=1u l=4u ; about 0.05 uA more while VIN is selected
XMCHS vmax_hyst vmax_pick_vin VSS VSS sg13_hv_nmos w=1u l=0.45u
XMCO vmax_detect ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u ; selects VIN when disabled

* Square up the comparator output
XMQN1 vmax_pick_vin vmax_detect VSS VSS sg13_hv_nmos w=0.5u l=2u ; long L limits crowbar current
XMQP1 vmax_pick_vin vmax_detect vmax vmax sg13_hv_pmos w=0.5u l=2u
XMQN2 vmax_pick_vout vmax_pick_vin VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQP2 vmax_pick_vout vmax_pick_vin vmax vmax sg13_hv_pmos w=2u l=0.4u
XMQN3 vmax_gate_vout vmax_pick_vout VSS VSS sg13_hv_nmos w=1u l=0.45u
XMQP3 vmax_gate_vout vmax_pick_vout vmax vmax sg13_hv_pmos w=2u l=0.4u

* Select VMAX
XSVI vmax vmax_pick_vout VIN vmax sg13_hv_pmos w=4u l=0.4u ; on while VIN is selected
XSVO vmax vmax_gate_vout VOUT vmax sg13_hv_pmos w=10u l=0.4u ; on while VOUT is selected
XCVM VSS vmax VSS VSS sg13_hv_nmos w=20u l=10u m=24 ; about 20 pF
Cw_vmax vmax VSS 100f ; wire load estimate

.ends power_stage
