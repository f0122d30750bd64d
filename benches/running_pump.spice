* Emrip top level opened for measurement

* The same wiring as the emrip subcircuit, except that every block has its own supply pins and
* the divider's top is a port of its own. A bench ties the pins together, through meters where
* it measures, and can inject between VOUT and the divider of the running pump.
.subckt emrip_open VIN_EA VIN_VI VIN_MC VIN_SC VIN_PS VLOGIC_VI VLOGIC_MC VLOGIC_SC VLOGIC_PS
+ VLOGIC_CTL VSS VOUT VREF CLK EN LINEAR DIVIDER_TOP
XEA VIN_EA VSS ENA LINEAR_V DIVIDER_TOP VREF IB_EA EAOUT VFB_SKIP error_amp
XVI VIN_VI VSS VLOGIC_VI EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N ISUM_M IREF_M VREF vi_converter
XMC VIN_MC VSS VLOGIC_MC ENA ISUM_M IREF_M LINEAR LINEAR_V mode_comparator
XSC VIN_SC VSS VLOGIC_SC ENA LINEAR_V VREF VFB_SKIP IB_SKIP PUMP_REQ skip_comparator
XPS VIN_PS VSS VOUT VLOGIC_PS ENA LINEAR_V PH1 PH2 ISUM_P ISUM_N READY power_stage
XCTL VLOGIC_CTL VSS CLK EN PUMP_REQ LINEAR READY PH1 PH2 emrip_control
.ends emrip_open
