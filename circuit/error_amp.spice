* Emrip error amplifier

.subckt error_amp VIN VSS ENA LINEAR_V VOUT VREF IB_EA EAOUT VFB_SKIP

* Output divider
XRT1 VOUT top1 VSS rppd w=0.5u l=849.6u ; top leg in eight equal segments, 3.45 Mohm
XRT2 top1 top2 VSS rppd w=0.5u l=849.6u
XRT3 top2 top3 VSS rppd w=0.5u l=849.6u
XRT4 top3 top4 VSS rppd w=0.5u l=849.6u
XRT5 top4 top5 VSS rppd w=0.5u l=849.6u
XRT6 top5 top6 VSS rppd w=0.5u l=849.6u
XRT7 top6 top7 VSS rppd w=0.5u l=849.6u
XRT8 top7 VFB VSS rppd w=0.5u l=849.6u
XRM VFB VFB_SKIP VSS rppd w=0.5u l=7.53u ; 4 kohm sets the 16 mV skip offset at VOUT
XRB1 VFB_SKIP bottom1 VSS rppd w=0.5u l=534.85u ; bottom leg 543 kohm
XRB2 bottom1 VSS VSS rppd w=0.5u l=534.85u

* Tap compensation
* The star capacitors from VOUT carry the substrate current of the top leg, so the
* leg keeps its resistive profile to 5 MHz. XCFF over XCTAP plus the two input
* gates must equal R_BOTTOM over R_TOP, so retune XCFF if either input pair changes.
XCFF1 top2 VOUT cap_cmim w=19.83u l=19.83u ; feeds the top leg parasitics
XCFF2 top4 VOUT cap_cmim w=11.94u l=11.94u
XCFF3 top6 VOUT cap_cmim w=7.70u l=7.70u
XCFF VFB VOUT cap_cmim w=17.3u l=17.3u ; 0.45 pF, sets the tap flat against XCTAP and the gates
XCTAP VFB VSS cap_cmim w=31.6u l=31.6u ; 1.5 pF swamps the input gates, whose capacitance moves with corner

* Enable inverter
XMENP ENA_B ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum size, static logic
XMENN ENA_B ENA VSS VSS sg13_hv_nmos w=1u l=0.45u

* Bias mirror
* Keep the mirror small. Its gates are charged by the 0.5 uA unit alone, and at 8/2 um they
* held about 2 pF and took 3 us after enable at ss_cold to bring the tail up.
XMB IB_EA IB_EA VIN VIN sg13_hv_pmos w=4u l=1u ; 0.5 uA unit, low overdrive for tail headroom at 1.35 V
XMBOFF IB_EA ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; parks the bias line at VIN when disabled

* Tail current
* The tail runs at 12 uA in both modes. Switching it with LINEAR_V moved the channel
* charge of the input pair and kicked the shared divider tap by 15 to 38 mV, which
* the 470 kohm tap took over a microsecond to lose.
XMT TAIL IB_EA VIN VIN sg13_hv_pmos w=4u l=1u m=24 ; 12 uA, 6 uA a side for the mirror pole

* Input pair
* VFB drives the diode side of the load, so EAOUT rises with VOUT. The wells sit
* on VIN because the back bias raises the source node and lets EAOUT reach 1 V.
XM1 MIR VFB TAIL VIN sg13_hv_pmos w=120u l=2u ng=12 ; 240 um2, a longer L lowers gm and leaves the offset
XM2 EAOUT VREF TAIL VIN sg13_hv_pmos w=120u l=2u ng=12

* Mirror load
XM3 MIR MIR VSS VSS sg13_hv_nmos w=24u l=8u ng=2 ; 192 um2, narrow drain for a small EAOUT capacitance
XM4 EAOUT MIR VSS VSS sg13_hv_nmos w=24u l=8u ng=2

* Disabled output
* Park EAOUT at VIN while disabled, where the V-I converter asks for no more than the floor.
* Parked at VSS it asked for full drive, and a restart from 2.2 V overshot to 2.49 V before the
* amplifier had pulled C_C back.
XMOFF EAOUT ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum size, static

* Compensation
XRC EAOUT COMP VSS rppd w=0.5u l=257u ; R_C 131 kohm, balances the zero against the EAOUT pole
XCC COMP VSS cap_cmim w=57.7u l=57.7u ; C_C 5.0 pF, so the zero's tail after a load step is over within 2 us

* Bound the C_C node below the operating range
* With VOUT far below V_LIN the amplifier sinks its whole tail and EAOUT falls to about 70 mV.
* The bound keeps the C_C node where I_SUM is 75 to 80 % of full drive, so the loop answers at
* once when the pump catches up, while EAOUT stays free and the pump keeps full drive. Held at
* 97 % the recovery still overshot to 2.305 V at tt, because R_C alone must then carry EAOUT to
* the 50 uA level. An EAOUT clamp would have to source the 12 uA tail from a top near 1.4 V at
* ss_cold, above VIN. Above the bound XMbound_sense takes all of the reference, so the mirror is off.
XMbound_ref bound_surplus IB_EA VIN VIN sg13_hv_pmos w=1u l=1.5u ; about 40 nA, the quarter-scale I_EA at 75 % of full drive at tt
XMbound_sense bound_surplus COMP bound_source VSS sg13_hv_nmos w=5u l=1u ; XMvi_d at a quarter scale
XRbound bound_source VSS VSS rppd w=0.5u l=132u b=19 ; 4 x R2, so its source sits as far up as XMvi_d's
XMbound_mirror bound_surplus bound_surplus VSS VSS sg13_hv_nmos w=1u l=1u ; off while the C_C node lies above the bound
XMbound_copy bound_gate bound_surplus VSS VSS sg13_hv_nmos w=1u l=1u m=5 ; x5
XMbound_diode bound_gate bound_gate VIN VIN sg13_hv_pmos w=1u l=0.5u
XMbound_out COMP bound_gate VIN VIN sg13_hv_pmos w=1u l=0.5u m=32 ; x32, up to 5 uA against the 4.4 uA that R_C draws with EAOUT low

* Wire loads
Cw_eaout EAOUT VSS 20f ; wire load estimate
Cw_vfb_skip VFB_SKIP VSS 10f ; wire load estimate

.ends error_amp
