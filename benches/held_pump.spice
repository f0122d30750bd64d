* Emrip held discharge phase

* blocks wired as in the top level, the divider fed through the injection source
XEA vin 0 ena linear_v divider_top vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p_vi isum_n ref_n ref_p vref ib_mode vi_converter
XMC vin 0 vlogic ena ndrv_f ref_n ib_mode linear linear_v mode_comparator
XSC vin 0 vlogic ena linear_v vref vfb_skip ib_skip pump_req skip_comparator
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* Wire loads between the blocks
* The same estimates as the top level's, on the nets between the blocks. The power stage's inner
* nets carry no estimate, because the extraction holds them.
Cw_isum_n isum_n 0 5f
Cw_isum_p isum_p 0 5f
Cw_vout vout 0 200f
Cw_ready ready 0 10f
Cw_ref_n ref_n 0 5f
Cw_ref_p ref_p 0 5f
Cw_ndrv_f ndrv_f 0 5f
Cw_pdrv_f pdrv_f 0 5f

* I_SUM probe into R_P/4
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
