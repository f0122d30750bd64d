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
XCFF VFB VOUT cap_cmim w=14.14u l=14.14u ; 0.3 pF
XCTAP VFB VSS cap_cmim w=25.82u l=25.82u ; 1 pF

* Control inverters
XMENP ENA_B ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; minimum size, static logic
XMENN ENA_B ENA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMLNP LINEAR_B LINEAR_V VIN VIN sg13_hv_pmos w=1u l=0.4u
XMLNN LINEAR_B LINEAR_V VSS VSS sg13_hv_nmos w=1u l=0.45u

* Bias mirror
XMB IB_EA IB_EA VIN VIN sg13_hv_pmos w=16u l=2u ng=2 ; 0.5 uA unit, weak inversion for tail headroom
XMBOFF IB_EA ENA VIN VIN sg13_hv_pmos w=1u l=0.4u ; parks the bias line at VIN when disabled

* Tail current
XMTS TAIL IB_EA VIN VIN sg13_hv_pmos w=16u l=2u ng=2 m=12 ; 6 uA in both modes, so skip mode regulates at V_LIN too
XMTL TAIL LINGATE VIN VIN sg13_hv_pmos w=16u l=2u ng=2 m=1 ; 0.5 uA more in linear mode

* Linear leg gate switch
* Switch the leg at its gate. A source switch drops 9 mV at 5 uA, which costs
* the weak-inversion leg about 20 % of its current.
XMPASSP LINGATE LINEAR_B IB_EA VIN sg13_hv_pmos w=2u l=0.4u ; carries no DC current
XMPASSN LINGATE LINEAR_V IB_EA VSS sg13_hv_nmos w=2u l=0.45u
XMLOFF LINGATE LINEAR_V VIN VIN sg13_hv_pmos w=1u l=0.4u ; parks the leg gate at VIN in skip mode

* Input pair
* VFB drives the diode side of the load, so EAOUT rises with VOUT. The wells sit
* on VIN because the back bias raises the source node and lets EAOUT reach 0.95 V.
XM1 MIR VFB TAIL VIN sg13_hv_pmos w=40u l=8u ng=4 ; large area for offset
XM2 EAOUT VREF TAIL VIN sg13_hv_pmos w=40u l=8u ng=4

* Mirror load
XM3 MIR MIR VSS VSS sg13_hv_nmos w=16u l=8u ng=2 ; near 0.74 V at 3 uA, mid output range
XM4 EAOUT MIR VSS VSS sg13_hv_nmos w=16u l=8u ng=2

* Disabled output
XMOFF EAOUT ENA_B VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds EAOUT at VSS when disabled

* Compensation, tuned in closed loop
XRC EAOUT COMP VSS rppd w=0.5u l=885u ; R_C 450 kohm
XCC COMP VSS cap_cmim w=25.8u l=25.8u ; C_C 1 pF, zero near 350 kHz

* Wire loads
Cw_eaout EAOUT VSS 20f ; wire load estimate
Cw_vfb_skip VFB_SKIP VSS 10f ; wire load estimate

.ends error_amp
