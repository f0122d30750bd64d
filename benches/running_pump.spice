* Emrip top level opened for measurement

* The same wiring as the emrip subcircuit, except that every block has its own supply pins and
* the divider's top is a port of its own. A bench ties the pins together, through meters where
* it measures, and can inject between VOUT and the divider of the running pump.
.subckt emrip_open VIN_EA VIN_VI VIN_MC VIN_SC VIN_PS VLOGIC_VI VLOGIC_MC VLOGIC_SC VLOGIC_PS
+ VLOGIC_CTL VSS VOUT VREF CLK EN LINEAR DIVIDER_TOP
XEA VIN_EA VSS ENA LINEAR_V DIVIDER_TOP VREF IB_EA EAOUT VFB_SKIP error_amp
XVI VIN_VI VSS VLOGIC_VI EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N REF_N REF_P VREF IB_MODE vi_converter
XMC VIN_MC VSS VLOGIC_MC ENA NDRV_F REF_N IB_MODE LINEAR LINEAR_V mode_comparator
XSC VIN_SC VSS VLOGIC_SC ENA LINEAR_V VREF VFB_SKIP IB_SKIP PUMP_REQ skip_comparator
XPS VIN_PS VSS VOUT VLOGIC_PS ENA LINEAR_V PH1 PH2 ISUM_P ISUM_N READY REF_N REF_P NDRV_F PDRV_F power_stage

* Power stage wire loads
* Estimates on the power stage's inner nets, placed at this level because the drawn block's LVS
* takes no ideal elements. They go once the whole pump runs on the extracted power stage.
Cw_vbn XPS.vbn VSS 100f
Cw_vbp XPS.vbp VSS 50f
Cw_isum_n ISUM_N VSS 5f
Cw_ndrv XPS.ndrv VSS 50f
Cw_isum_p ISUM_P VSS 5f
Cw_pdrv XPS.pdrv VSS 50f
Cw_s1_gate XPS.s1_gate VSS 9f
Cw_s4_gate XPS.s4_gate VSS 7f
Cw_s2_gate XPS.s2_gate VSS 14f
Cw_s3_gate XPS.s3_gate VSS 19f
Cw_ct XPS.ct VSS 300f ; MIM bottom plate included
Cw_cb XPS.cb VSS 150f
Cw_vout VOUT VSS 200f
Cw_vmax XPS.vmax VSS 100f
Cw_ready READY VSS 10f
Cw_shift1 XPS.shift1 VSS 10f ; level-shifter nodes, 7.6 to 10.1 fF drawn
Cw_shift1_b XPS.shift1_b VSS 8f
Cw_shift3 XPS.shift3 VSS 8f
Cw_shift3_b XPS.shift3_b VSS 8f
Cw_shift4 XPS.shift4 VSS 8f
Cw_shift4_b XPS.shift4_b VSS 8f
Cw_enable1 XPS.enable1 VSS 2f ; series nodes of the shifters, 1.9 to 2.0 fF drawn
Cw_enable3 XPS.enable3 VSS 2f
Cw_enable4 XPS.enable4 VSS 2f
XCTL VLOGIC_CTL VSS CLK EN PUMP_REQ LINEAR READY PH1 PH2 emrip_control
.ends emrip_open
