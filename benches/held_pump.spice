* Emrip held discharge phase

* blocks wired as in the top level, the divider fed through the injection source
XEA vin 0 ena linear_v divider_top vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p_vi isum_n isum_m_vi iref_m vref vi_converter
XMC vin 0 vlogic ena isum_m iref_m linear linear_v mode_comparator
XSC vin 0 vlogic ena linear_v vref vfb_skip ib_skip pump_req skip_comparator
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready power_stage

* Power stage wire loads
* Estimates on the power stage's inner nets, placed in the testbench because the drawn block's LVS
* takes no ideal elements. They go once the whole pump runs on the extracted power stage.
Cw_vbn XPS.vbn 0 100f
Cw_vbp XPS.vbp 0 50f
Cw_isum_n isum_n 0 5f
Cw_ndrv XPS.ndrv 0 50f
Cw_isum_p isum_p 0 5f
Cw_pdrv XPS.pdrv 0 50f
Cw_s1_gate XPS.s1_gate 0 9f
Cw_s4_gate XPS.s4_gate 0 7f
Cw_s2_gate XPS.s2_gate 0 14f
Cw_s3_gate XPS.s3_gate 0 19f
Cw_ct XPS.ct 0 300f ; MIM bottom plate included
Cw_cb XPS.cb 0 150f
Cw_vout vout 0 200f
Cw_vmax XPS.vmax 0 100f
Cw_ready ready 0 10f
Cw_shift1 XPS.shift1 0 10f ; level-shifter nodes, 7.6 to 10.1 fF drawn
Cw_shift1_b XPS.shift1_b 0 8f
Cw_shift3 XPS.shift3 0 8f
Cw_shift3_b XPS.shift3_b 0 8f
Cw_shift4 XPS.shift4 0 8f
Cw_shift4_b XPS.shift4_b 0 8f
Cw_enable1 XPS.enable1 0 2f ; series nodes of the shifters, 1.9 to 2.0 fF drawn
Cw_enable3 XPS.enable3 0 2f
Cw_enable4 XPS.enable4 0 2f

* I_SUM probes between the V-I converter and the mode comparator, and into R_P/4
Vsense isum_m isum_m_vi 0
Vsense_p isum_p isum_p_vi 0

* phases held through the output cells: PH2 high, PH1 low
Vph1 ph1_core 0 0
Vph2 ph2_core 0 {vlogic}
XPH1A vlogic 0 ph1_core ph1_mid emrip_lv_inverter
XPH1B vlogic 0 ph1_mid ph1 emrip_lv_inverter
XPH2A vlogic 0 ph2_core ph2_mid emrip_lv_inverter
XPH2B vlogic 0 ph2_mid ph2 emrip_lv_inverter

* loop injection between VOUT and the divider
Vinj divider_top vout dc 0 ac 1

* EAOUT forcing, open unless a deck lowers rforce
Rforce eaout eaout_force {rforce}
Vforce eaout_force 0 {veaout}

* Linear mode held through 100 ohm
* With PH2 held the floor alone can carry the load at the same VOUT, so the operating point
* has a second solution in skip mode with the amplifier clamped. The bench holds the mode
* flag high, as the running pump has it at 100 uA.
Rlinear linear_v vin 100

* C_FLY hold and S3 load are the deck's own
