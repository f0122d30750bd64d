* Emrip power stage

.subckt power_stage VIN VSS VOUT VLOGIC ENA LINEAR_V PH1 PH2 ISUM_P ISUM_N READY REF_N REF_P NDRV_F PDRV_F

* Invert ENA and LINEAR_V
XMEN ena_b ENA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMEP ena_b ENA VIN VIN sg13_hv_pmos w=1u l=0.4u
XMLN linear_b LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u
XMLP linear_b LINEAR_V VIN VIN sg13_hv_pmos w=1u l=0.4u

* Derive the local bias
* The block has no bias input. An rppd from VIN into an NMOS diode sets about
* 0.5 uA while ENA is high, and every buffer and comparator current is a copy.
XMBS bias_top ena_b VIN VIN sg13_hv_pmos w=2u l=0.4u
XRB bias_top vbn VSS rppd w=0.5u l=3300u ; about 1.75 Mohm
XMBD vbn vbn VSS VSS sg13_hv_nmos w=1u l=2u m=5 ; 0.1 uA per unit, weak inversion
XMBO vbn ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* Mirror the bias to a PMOS line
XMBN vbp vbn VSS VSS sg13_hv_nmos w=1u l=2u m=2
XMBN2 vbp vbn vbp_boost VSS sg13_hv_nmos w=1u l=2u m=4
XMBN3 vbp_boost ready_vin_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XMBP vbp vbp VIN VIN sg13_hv_pmos w=1u l=2u m=2 ; 0.1 uA per unit

* Refer NDRV to the S2 replica
* R_N/4 lies in its own n-well tied to NDRV, which follows the node and cancels
* most of the resistor's own capacitance (2.3 deg at 1 MHz on a grounded well).
XRN ISUM_N ndrv_rep ndrv rppd w=0.5u l=480u ; R_N/4, 250 kohm
XMRN ndrv_rep ndrv_rep VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20 ; four times XMRNR, L of S2

* Compare NDRV with its reference
XNT1 ndrv_tail vbn VSS VSS sg13_hv_nmos w=1u l=2u m=4 ; 0.4 uA in skip mode
XNT2 ndrv_tail vbn ndrv_tail_switch VSS sg13_hv_nmos w=1u l=2u m=16 ; 1.6 uA more in linear mode
XNT3 ndrv_tail_switch LINEAR_V VSS VSS sg13_hv_nmos w=2u l=0.45u ; a few mV at 1.6 uA
XNT4 ndrv_tail_switch ready_vin_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XNA ndrv_a ISUM_N ndrv_tail VSS sg13_hv_nmos w=16u l=0.45u ; low V_GS leaves the tail 0.1 V at I_SUM = 0.15 uA
XNB ndrv_b ndrv ndrv_tail VSS sg13_hv_nmos w=16u l=0.45u
XNPB ndrv_b ndrv_b VIN VIN sg13_hv_pmos w=2u l=1u ; small mirror node, pole near 60 MHz
XNPA ndrv_a ndrv_b VIN VIN sg13_hv_pmos w=2u l=1u
XNPC ndrv_c ndrv_b VIN VIN sg13_hv_pmos w=2u l=1u
XNNC ndrv_c ndrv_c VSS VSS sg13_hv_nmos w=2u l=1u ; unit of XNDN

* Integrate into the pull-up gate
* The series R and C make ndrv_a a proportional-plus-integral node. With the
* reservoir that gives two integrators below the zero, so at 1 MHz the buffer lags
* far less than a single pole at its crossover would. In skip mode the bias falls
* fourfold and the open switch adds R to keep the damping.
XRNI1 ndrv_a ndrv_pi VSS rppd w=0.5u l=480u ; 250 kohm
XRNI2 ndrv_pi ndrv_int VSS rppd w=0.5u l=1440u ; 750 kohm more in skip mode
XRNS1 ndrv_pi LINEAR_V ndrv_int VSS sg13_hv_nmos w=2u l=0.45u ; well below 750 kohm at 1.35 V
XRNS2 ndrv_pi linear_b ndrv_int VIN sg13_hv_pmos w=2u l=0.4u
XRNS3 ndrv_pi ready_vin_b ndrv_int VSS sg13_hv_nmos w=2u l=0.45u
XRNS4 ndrv_pi ready_vin ndrv_int VIN sg13_hv_pmos w=2u l=0.4u
XCNI VSS ndrv_int VSS VSS sg13_hv_pmos w=10u l=5u ; about 0.15 pF, n-well on VSS for a flatter C over 0.5 to 1.2 V

* Drive NDRV push-pull
XNUP ndrv ndrv_a VIN VIN sg13_hv_pmos w=12u l=0.4u ; sources the S2 gate charge, small gate for the R1 pole
XNDN ndrv ndrv_c VSS VSS sg13_hv_nmos w=8u l=1u ; four times the branch, about 3 uA in linear mode
XCRN VSS ndrv VSS VSS sg13_hv_nmos w=20u l=10u m=6 ; about 5 pF, 35 mV dip from the S2 gate charge

* Park NDRV when disabled
XNOA ndrv_a ENA VIN VIN sg13_hv_pmos w=1u l=0.4u
XNOD ndrv ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* Refer PDRV to the S3 replica
* R_P/4 sits in an n-well on PDRV, as R_N/4 does on NDRV.
XMRP pdrv_rep pdrv_rep VIN VIN sg13_hv_pmos w=96u l=0.4u ng=12 ; four times XMRPR, L of S3
XRP pdrv_rep ISUM_P pdrv rppd w=0.5u l=480u ; R_P/4, 250 kohm

* Compare PDRV with its reference
XPT3 pdrv_tail_switch linear_b VIN VIN sg13_hv_pmos w=2u l=0.4u ; a few mV at 1.6 uA
XPT4 pdrv_tail_switch ready_vin VIN VIN sg13_hv_pmos w=2u l=0.4u
XPT1 pdrv_tail vbp VIN VIN sg13_hv_pmos w=1u l=2u m=4 ; 0.4 uA in skip mode
XPT2 pdrv_tail vbp pdrv_tail_switch VIN sg13_hv_pmos w=1u l=2u m=16 ; 1.6 uA more in linear mode
XPA pdrv_a ISUM_P pdrv_tail VIN sg13_hv_pmos w=16u l=0.4u ; low V_SG for tail headroom
XPB pdrv_b pdrv pdrv_tail VIN sg13_hv_pmos w=16u l=0.4u
XPNB pdrv_b pdrv_b VSS VSS sg13_hv_nmos w=2u l=1u ; small mirror node, pole near 60 MHz
XPNA pdrv_a pdrv_b VSS VSS sg13_hv_nmos w=2u l=1u
XPNC pdrv_c pdrv_b VSS VSS sg13_hv_nmos w=2u l=1u
XPPC pdrv_c pdrv_c VIN VIN sg13_hv_pmos w=2u l=1u ; unit of XPUP

* Integrate into the pull-down gate
XRPI1 pdrv_a pdrv_pi VSS rppd w=0.5u l=480u ; 250 kohm
XRPI2 pdrv_pi pdrv_int VSS rppd w=0.5u l=1440u ; 750 kohm more in skip mode
XRPS1 pdrv_pi LINEAR_V pdrv_int VSS sg13_hv_nmos w=2u l=0.45u ; well below 750 kohm at 1.35 V
XRPS2 pdrv_pi linear_b pdrv_int VIN sg13_hv_pmos w=2u l=0.4u
XRPS3 pdrv_pi ready_vin_b pdrv_int VSS sg13_hv_nmos w=2u l=0.45u
XRPS4 pdrv_pi ready_vin pdrv_int VIN sg13_hv_pmos w=2u l=0.4u
XCPI VSS pdrv_int VSS VSS sg13_hv_nmos w=10u l=5u ; about 0.17 pF in inversion

* Drive PDRV push-pull
XPDN pdrv pdrv_a VSS VSS sg13_hv_nmos w=6u l=0.45u ; sinks the S3 gate charge, small gate for the R1 pole
XPUP pdrv pdrv_c VIN VIN sg13_hv_pmos w=8u l=1u ; four times the branch, about 3 uA in linear mode
* Tie the PDRV reservoir to VIN, which holds the S3 gate-source voltage directly.
XCRP VIN pdrv VIN VIN sg13_hv_pmos w=20u l=10u m=7 ; about 6 pF, 50 mV rise from the S3 gate charge

* Park PDRV when disabled
XPOA pdrv_a ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XPOD pdrv ENA VIN VIN sg13_hv_pmos w=1u l=0.4u

* Filter the drive rails
XRFN ndrv NDRV_F VSS rppd w=0.5u l=576u ; 300 kohm
XCFN VSS NDRV_F VSS VSS sg13_hv_pmos w=10u l=11u ; about 0.5 pF in accumulation, well on VSS
XRFP pdrv PDRV_F VSS rppd w=0.5u l=576u
XCFP PDRV_F VIN PDRV_F PDRV_F sg13_hv_pmos w=10u l=11u ; about 0.5 pF to VIN in accumulation, well on PDRV_F

* Build the NDRV reference chain
* Eight equal segments, the floor tap one segment below the top, so the floor sits at 7/8 of the
* rising level's drop and the falling level at 3/4 leaves both gaps near 14 %.
XRCN1 REF_N floor_tap_n REF_N rppd w=0.5u l=240u
XRCN2 floor_tap_n chain_n2 REF_N rppd w=0.5u l=240u
XRCN3 chain_n2 chain_n3 REF_N rppd w=0.5u l=240u
XRCN4 chain_n3 chain_n4 REF_N rppd w=0.5u l=240u
XRCN5 chain_n4 chain_n5 REF_N rppd w=0.5u l=240u
XRCN6 chain_n5 chain_n6 REF_N rppd w=0.5u l=240u
XRCN7 chain_n6 chain_n7 REF_N rppd w=0.5u l=240u
XRCN8 chain_n7 ref_rep_n REF_N rppd w=0.5u l=240u
XMRNR ref_rep_n ref_rep_n VSS VSS sg13_hv_nmos w=50u l=0.45u ng=5

* Build the PDRV reference chain
XMRPR ref_rep_p ref_rep_p VIN VIN sg13_hv_pmos w=24u l=0.4u ng=3
XRCP8 ref_rep_p chain_p7 REF_P rppd w=0.5u l=240u
XRCP7 chain_p7 chain_p6 REF_P rppd w=0.5u l=240u
XRCP6 chain_p6 chain_p5 REF_P rppd w=0.5u l=240u
XRCP5 chain_p5 chain_p4 REF_P rppd w=0.5u l=240u
XRCP4 chain_p4 chain_p3 REF_P rppd w=0.5u l=240u
XRCP3 chain_p3 chain_p2 REF_P rppd w=0.5u l=240u
XRCP2 chain_p2 floor_tap_p REF_P rppd w=0.5u l=240u
XRCP1 floor_tap_p REF_P REF_P rppd w=0.5u l=240u

* Compare NDRV_F with its floor
XFNT fn_tail vbn VSS VSS sg13_hv_nmos w=1u l=2u
XFNA fn_mirror NDRV_F fn_tail VSS sg13_hv_nmos w=25u l=4u
XFNB fn_gate floor_tap_n fn_tail VSS sg13_hv_nmos w=25u l=4u
XFNLA fn_mirror fn_mirror VIN VIN sg13_hv_pmos w=5u l=10u
XFNLB fn_gate fn_mirror VIN VIN sg13_hv_pmos w=5u l=10u
XFNK1 fn_mirror vbn VSS VSS sg13_hv_nmos w=1u l=20u
XFNK2 fn_gate vbn VSS VSS sg13_hv_nmos w=1u l=20u
XFNMOFF fn_mirror ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XRFNZ fn_gate fn_zero VSS rppd w=0.5u l=1920u
XCFNI fn_zero VIN fn_zero fn_zero sg13_hv_pmos w=3u l=10u

* Add the floor current at the top of R_N/4
XRFNS VIN fn_source VSS rppd w=0.5u l=480u
XFNS fn_source ena_b fn_switch VIN sg13_hv_pmos w=2u l=0.4u
XFNO ISUM_N fn_gate fn_switch VIN sg13_hv_pmos w=4u l=0.5u
XFNOFF fn_gate ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* Clamp the NDRV floor at the edge of conduction
XFND fn_edge fn_edge VIN VIN sg13_hv_pmos w=4u l=0.5u
XFNCD fn_clamp fn_clamp fn_edge VIN sg13_hv_pmos w=1u l=1u
XFNE fn_clamp vbn VSS VSS sg13_hv_nmos w=0.5u l=5u
XFNC VSS fn_clamp fn_gate VIN sg13_hv_pmos w=1u l=2u
XFNCOFF fn_clamp ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u

* Preset the NDRV floor at the edge until READY and in linear mode
XFNP fn_preset fn_preset VIN VIN sg13_hv_pmos w=20u l=0.5u
XFNPS1 fn_gate ready_vin fn_preset VIN sg13_hv_pmos w=2u l=0.4u
XFNPS2 fn_gate linear_b fn_preset VIN sg13_hv_pmos w=2u l=0.4u
XFNPD fn_preset vbn fn_preset_sink VSS sg13_hv_nmos w=1u l=2u
XFNPE1 fn_preset_sink ready_vin_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XFNPE2 fn_preset_sink LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u

* Compare PDRV_F with its floor
XFPT fp_tail vbp VIN VIN sg13_hv_pmos w=1u l=2u
XFPA fp_mirror PDRV_F fp_tail VIN sg13_hv_pmos w=20u l=4u
XFPB fp_gate floor_tap_p fp_tail VIN sg13_hv_pmos w=20u l=4u
XFPLA fp_mirror fp_mirror VSS VSS sg13_hv_nmos w=4u l=20u
XFPLB fp_gate fp_mirror VSS VSS sg13_hv_nmos w=4u l=20u
XFPK1 fp_mirror vbp VIN VIN sg13_hv_pmos w=1u l=20u
XFPK2 fp_gate vbp VIN VIN sg13_hv_pmos w=1u l=20u
XFPMOFF fp_mirror ENA VIN VIN sg13_hv_pmos w=1u l=0.4u
XRFPZ fp_gate fp_zero VSS rppd w=0.5u l=1920u
XCFPI VSS fp_zero VSS VSS sg13_hv_pmos w=3u l=10u

* Take the floor current from the top of R_P/4
XRFPS fp_source VSS VSS rppd w=0.5u l=480u
XFPS fp_switch ENA fp_source VSS sg13_hv_nmos w=2u l=0.45u
XFPO ISUM_P fp_gate fp_switch VSS sg13_hv_nmos w=2u l=1u
XFPOFF fp_gate ENA VIN VIN sg13_hv_pmos w=1u l=0.4u

* Clamp the PDRV floor at the edge of conduction
XFPD fp_edge fp_edge VSS VSS sg13_hv_nmos w=2u l=1u
XFPCD fp_clamp fp_clamp fp_edge VSS sg13_hv_nmos w=1u l=1u
XFPE fp_clamp vbp VIN VIN sg13_hv_pmos w=0.5u l=5u
XFPC VIN fp_clamp fp_gate VSS sg13_hv_nmos w=1u l=2u
XFPCOFF fp_clamp ENA VIN VIN sg13_hv_pmos w=1u l=0.4u

* Preset the PDRV floor at the edge until READY and in linear mode
XFPP fp_preset fp_preset VSS VSS sg13_hv_nmos w=10u l=1u
XFPPS1 fp_gate ready_vin_b fp_preset VSS sg13_hv_nmos w=2u l=0.45u
XFPPS2 fp_gate LINEAR_V fp_preset VSS sg13_hv_nmos w=2u l=0.45u
XFPPD fp_preset vbp fp_preset_source VIN sg13_hv_pmos w=1u l=2u
XFPPE1 fp_preset_source ready_vin VIN VIN sg13_hv_pmos w=1u l=0.4u
XFPPE2 fp_preset_source linear_b VIN VIN sg13_hv_pmos w=1u l=0.4u

* Force full drive while VMAX sits on VIN
* While the VMAX comparator selects VIN, NDRV goes to VIN and PDRV to VSS, so a
* cold start never depends on the I_SUM that the amplifier has reached. The force waits for
* READY, because the unbiased comparator reads VIN even with VOUT charged.
XFN1 ndrv vmax_pick_vout force_n VIN sg13_hv_pmos w=4u l=0.4u ; outruns the 8 uA buffer sink
XFN2 force_n ready_vin_b VIN VIN sg13_hv_pmos w=4u l=0.4u
XFP1 pdrv vmax_pick_vin force_p VSS sg13_hv_nmos w=4u l=0.45u ; outruns the 8 uA buffer source
XFP2 force_p ready_vin VSS VSS sg13_hv_nmos w=4u l=0.45u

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

* Load the shifter inputs
* Each VLOGIC input of a VMAX shifter gets one MOS capacitor (25 fF above 0.4 V, 5 fF at 0 V), so
* the solver's charge tolerance bounds the step across the input edge and the latch flip. The
* extracted inputs alone are split into capacitors of at most 9 fF, and at chgtol=1e-13 one
* 0.5 ns step crossed a whole flip and the next step never converged.
XTC1 VSS phase1_on VSS VSS sg13_lv_nmos w=2u l=1u
XTC2 VSS phase1_off VSS VSS sg13_lv_nmos w=2u l=1u
XTC3 VSS s4_on VSS VSS sg13_lv_nmos w=2u l=1u
XTC4 VSS s4_off VSS VSS sg13_lv_nmos w=2u l=1u
XTC5 VSS s3_on VSS VSS sg13_lv_nmos w=2u l=1u
XTC6 VSS s3_off VSS VSS sg13_lv_nmos w=2u l=1u

* Shift phase 1 to VMAX
XLN1 shift1_b phase1_on enable1 VSS sg13_hv_nmos w=4u l=0.45u ; overpowers the PMOS at VLOGIC = 1.08 V
XLE1 enable1 ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XLN2 shift1 phase1_off VSS VSS sg13_hv_nmos w=4u l=0.45u
XLF1 shift1 ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP1 shift1_b shift1 vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XLP2 shift1 shift1_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
* Hold the released shifter node
* Each keeper pins its node to VSS until the opposite node falls. Without it the
* released node floats, and the pull-down's gate-drain charge drives it below VSS.
XLK1 shift1 shift1_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; weak, the 4 um pull-down still flips the latch
XLK2 shift1_b shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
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
* Hold the released shifter node
XLK3 shift4 shift4_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XLK4 shift4_b shift4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBN3 s4_hv_b shift4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBP3 s4_hv_b shift4 vmax vmax sg13_hv_pmos w=1u l=0.4u
XBN4 s4_hv s4_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP4 s4_hv s4_hv_b vmax vmax sg13_hv_pmos w=2u l=0.4u
* Load the S4 buffer output
* Give s4_hv its own MOS capacitor, because with about 5 fF of wiring and driver gate one 0.35 ns
* step at the end of PH2 took it from 2.21 to 0.67 V at ff, 1.35 V and 0 C, and the next step
* never converged.
XTC7 VSS s4_hv VSS VSS sg13_hv_nmos w=2u l=1u ; about 10 fF above 1 V, 4 fF at 0 V

* Shift S3 timing to VMAX
XLN5 shift3_b s3_on enable3 VSS sg13_hv_nmos w=4u l=0.45u
XLE3 enable3 ENA VSS VSS sg13_hv_nmos w=4u l=0.45u
XLN6 shift3 s3_off VSS VSS sg13_hv_nmos w=4u l=0.45u
XLF3 shift3 ena_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XLP5 shift3_b shift3 vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XLP6 shift3 shift3_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
* Hold the released shifter node
XLK5 shift3 shift3_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XLK6 shift3_b shift3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBN5 s3_hv_b shift3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBP5 s3_hv_b shift3 vmax vmax sg13_hv_pmos w=1u l=0.4u
XBN6 s3_hv s3_hv_b VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP6 s3_hv s3_hv_b vmax vmax sg13_hv_pmos w=2u l=0.4u

* Drive S1 gate
XDRN1 s1_gate phase1_hv VSS VSS sg13_hv_nmos w=2.5u l=0.45u
XDRP1 s1_gate phase1_hv vmax vmax sg13_hv_pmos w=5u l=0.4u ; edges near 1 ns into 48 um

* Drive S4 gate
XDRN4 s4_gate s4_hv VSS VSS sg13_hv_nmos w=2u l=0.45u
XDRP4 s4_gate s4_hv vmax vmax sg13_hv_pmos w=3u l=0.4u

* Drive S2 gate from NDRV
XDRN2 s2_gate phase1_hv_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XDTN2 ndrv phase1_hv s2_gate VSS sg13_hv_nmos w=2u l=0.45u ; VMAX gate keeps it on at low NDRV
XDTP2 ndrv phase1_hv_b s2_gate VIN sg13_hv_pmos w=2u l=0.4u

* Drive S3 gate from PDRV
* Pass PDRV through an NMOS alone. A PMOS in parallel would turn on one buffer
* delay before XDRP3 turns off and dump shoot-through charge into PDRV.
XDRP3 s3_gate s3_hv VIN VIN sg13_hv_pmos w=6u l=0.4u
XDTN3 pdrv s3_hv s3_gate VSS sg13_hv_nmos w=4u l=0.45u ; VMAX gate passes every PDRV level

* Place the power switches
XS1 ct s1_gate VIN s1_well sg13_hv_pmos w=48u l=0.4u ng=4 ; 270 ohm at 1.35 V, ss, 0 C
XS2 cb s2_gate VSS VSS sg13_hv_nmos w=64u l=0.45u ng=8 ; twice the first cut, 0.17 V saturation voltage at 250 uA, ss, 0 C
XS3 cb s3_gate VIN VIN sg13_hv_pmos w=128u l=0.4u ng=16 ; twice the first cut, 0.19 V saturation voltage at 250 uA, ss, 0 C
XS4 VOUT s4_gate ct vmax sg13_hv_pmos w=28u l=0.4u ng=2 ; 260 ohm at VSG = 2.2 V, ss, 0 C

* Switch S1 well to max(VIN, CT)
XMW1 s1_well ct VIN s1_well sg13_hv_pmos w=2u l=0.4u
XMW2 s1_well VIN ct s1_well sg13_hv_pmos w=2u l=0.4u

* Add C_FLY
XCFLY cb ct cap_cmim w=29.8u l=29.8u m=60 ; 80 pF, bottom plate on CT for the smaller swing, units under the 30 um TopMetal1 slot width

* Add C_OUT
XCOUT VOUT VSS cap_cmim w=29.8u l=29.8u m=45 ; 60 pF in the same units, count set by the IP's MIM share
XCOUTM VSS VOUT VSS VSS sg13_hv_nmos w=50u l=20u m=170 ; about 780 pF in inversion, under and beside the MIM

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

* Time the comparator start
* The bias itself discharges the timer, so READY waits for the bias and for the
* comparator that runs on it. XRT3 snaps the node once the inverter trips.
XRT1 ready_timer ENA VIN VIN sg13_hv_pmos w=2u l=0.4u
XRT2 ready_timer vbn VSS VSS sg13_hv_nmos w=1u l=2u m=2 ; 0.2 uA, about 0.3 us after the bias
XRT3 ready_timer ready_vin VSS VSS sg13_hv_nmos w=0.5u l=1u ; weak, so XRT1 resets it at disable
XRTC VSS ready_timer VSS VSS sg13_hv_nmos w=10u l=2u ; about 0.08 pF above threshold
XRI1 ready_vin ready_timer VSS VSS sg13_hv_nmos w=1u l=1u ; long L limits crowbar current on the slow ramp
XRI2 ready_vin ready_timer VIN VIN sg13_hv_pmos w=1u l=1u
XRI3 ready_vin_b ready_vin VSS VSS sg13_hv_nmos w=1u l=0.45u
XRI4 ready_vin_b ready_vin VIN VIN sg13_hv_pmos w=2u l=0.4u

* Shift the start flag to VMAX
XRU1 ready_hv_b ready_vin VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the PMOS at VIN = 1.35 V
XRU2 ready_hv ready_vin_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XRU3 ready_hv_b ready_hv vmax vmax sg13_hv_pmos w=0.5u l=0.8u
XRU4 ready_hv ready_hv_b vmax vmax sg13_hv_pmos w=0.5u l=0.8u
* Hold the released flag node
XRU5 ready_hv ready_hv_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XRU6 ready_hv_b ready_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Gate the selector until the flag is set
XGVIN1 vmax_gate_vin ready_hv vmax vmax sg13_hv_pmos w=1u l=0.4u ; drives the 4 um selector
XGVIN2 vmax_gate_vin vmax_pick_vin vmax vmax sg13_hv_pmos w=1u l=0.4u
XGVIN3 vmax_gate_vin ready_hv gvin_mid VSS sg13_hv_nmos w=1u l=0.45u
XGVIN4 gvin_mid vmax_pick_vin VSS VSS sg13_hv_nmos w=1u l=0.45u
XGVO1 vmax_gate_vout ready_hv vmax vmax sg13_hv_pmos w=2u l=0.4u ; drives the 10 um selector
XGVO2 vmax_gate_vout vmax_pick_vout vmax vmax sg13_hv_pmos w=2u l=0.4u
XGVO3 vmax_gate_vout ready_hv gvout_mid VSS sg13_hv_nmos w=2u l=0.45u
XGVO4 gvout_mid vmax_pick_vout VSS VSS sg13_hv_nmos w=2u l=0.45u

* Select VMAX
XSVI vmax vmax_gate_vin VIN vmax sg13_hv_pmos w=4u l=0.4u ; on while VIN is selected
XSVO vmax vmax_gate_vout VOUT vmax sg13_hv_pmos w=10u l=0.4u ; on while VOUT is selected
XCVM VSS vmax VSS VSS sg13_hv_nmos w=20u l=10u m=24 ; about 20 pF

* Hold VMAX while the selector is open
XPVI vmax VOUT VIN vmax sg13_hv_pmos w=4u l=0.4u ; carries leakage only, the reservoir feeds the edges
XPVO vmax VIN VOUT vmax sg13_hv_pmos w=4u l=0.4u

* Shift READY down to VLOGIC
XRD1 ready_lv_b ready_vin VSS VSS sg13_hv_nmos w=2u l=0.45u ; overpowers the lv latch at VLOGIC = 1.32 V
XRD2 ready_lv ready_vin_b VSS VSS sg13_hv_nmos w=2u l=0.45u
XRL1 ready_lv ready_lv_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; weak latch
XRL2 ready_lv ready_lv_b VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u
XRL3 ready_lv_b ready_lv VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XRL4 ready_lv_b ready_lv VLOGIC VLOGIC sg13_lv_pmos w=0.3u l=0.5u
XRO1 READY ready_lv_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRO2 READY ready_lv_b VLOGIC VLOGIC sg13_lv_pmos w=1u l=0.13u

.ends power_stage
