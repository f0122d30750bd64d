* Emrip top level

.subckt emrip VIN VSS VOUT VLOGIC VREF CLK EN LINEAR

* analog blocks
XEA VIN VSS ENA LINEAR_V VOUT VREF IB_EA EAOUT VFB_SKIP error_amp
XVI VIN VSS VLOGIC EN LINEAR_V EAOUT ENA IB_EA IB_SKIP ISUM_P ISUM_N REF_N REF_P VREF IB_MODE vi_converter
XMC VIN VSS VLOGIC ENA NDRV_F REF_N IB_MODE LINEAR LINEAR_V mode_comparator
XSC VIN VSS VLOGIC ENA LINEAR_V VREF VFB_SKIP IB_SKIP PUMP_REQ skip_comparator
XPS VIN VSS VOUT VLOGIC ENA LINEAR_V PH1 PH2 ISUM_P ISUM_N READY REF_N REF_P NDRV_F PDRV_F power_stage

* Power stage pin wire loads
* The drawn stage's extraction holds its inner nets, so only the wiring to its pins is estimated here.
Cw_isum_n ISUM_N VSS 5f
Cw_isum_p ISUM_P VSS 5f
Cw_vout VOUT VSS 200f
Cw_ready READY VSS 10f
Cw_ref_n REF_N VSS 5f
Cw_ref_p REF_P VSS 5f
Cw_ndrv_f NDRV_F VSS 5f
Cw_pdrv_f PDRV_F VSS 5f

* controller
XCTL VLOGIC VSS CLK EN PUMP_REQ LINEAR READY PH1 PH2 emrip_control

.ends emrip

* Controller with its output cells
.subckt emrip_control VLOGIC VSS CLK EN PUMP_REQ LINEAR READY PH1 PH2

* inputs
* The bridge thresholds follow the logic rail, so a low VLOGIC corner sees the same 30/70 % levels.
ABIN [CLK EN PUMP_REQ LINEAR READY] [d_clk d_en d_pump_req d_linear d_ready] emrip_logic_in
.model emrip_logic_in adc_bridge(in_low={0.3*vlogic} in_high={0.7*vlogic}
+ rise_delay=10p fall_delay=10p)

* logic
ACTL [d_clk d_en d_pump_req d_linear d_ready] [d_ph1 d_ph2] emrip_controller
.model emrip_controller d_cosim simulation="$ROOT/build/cosim/emrip_controller_cosim.so" delay=10p

* outputs
ABOUT [d_ph1 d_ph2] [ph1_core ph2_core] emrip_logic_out
.model emrip_logic_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ input_load=1f t_rise=100p t_fall=100p)

* output cells
XPH1A VLOGIC VSS ph1_core ph1_mid emrip_lv_inverter
XPH1B VLOGIC VSS ph1_mid PH1 emrip_lv_inverter
XPH2A VLOGIC VSS ph2_core ph2_mid emrip_lv_inverter
XPH2B VLOGIC VSS ph2_mid PH2 emrip_lv_inverter
Cw_ph1 PH1 VSS 10f ; wire load estimate
Cw_ph2 PH2 VSS 10f ; wire load estimate

.ends emrip_control

* lv inverter for the controller's output cells
.subckt emrip_lv_inverter VLOGIC VSS A Y
XMP Y A VLOGIC VLOGIC sg13_lv_pmos w=2u l=0.13u ; about a x4 stdcell drive
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ; half the PMOS for equal edges
.ends emrip_lv_inverter
