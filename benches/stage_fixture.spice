* Emrip power stage bench fixture

* cell through 1 ohm with its decoupling
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n

* logic rail
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n

* 20 MHz clock through 50 ohm, 1 ns edges
Vclk clk_source 0 pulse(0 {vlogic} 10n 1n 1n 24n 50n)
Rclk clk_source clk 50

* enable on both rails, 1 ns edges
Ven en_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vlogic})
Ren en_source en 50
Vena ena_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
Rena ena_source ena 50
Vlinear linear_source 0 {vdd}
Rlinear linear_source linear_v 50

* Reference chain currents as the V-I converter sets them: the rising level in skip mode and the
* falling level in linear mode, off while ena is low
Bref_n vin ref_n i={(0.2625u - 0.0375u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-(v(vin) - v(ref_n))/0.05))}
Bref_p ref_p 0 i={(0.244u - 0.035u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-v(ref_p)/0.05))}

* mode comparator inputs on the filtered rails
Cndrv_f ndrv_f 0 20f
Cpdrv_f pdrv_f 0 20f

* phases as the controller makes them: PH2 in the clock-high half once READY is
* synchronised, PH1 = EN and not PH2
Abridge_in [clk en ready] [d_clk d_en d_ready] stage_logic_in
.model stage_logic_in adc_bridge(in_low={0.3*vlogic} in_high={0.7*vlogic}
+ rise_delay=10p fall_delay=10p)
Aen_b d_en d_en_b stage_inverter
Aready_sync d_ready d_clk null d_en_b d_ready_sync null stage_flop
Aph2 [d_clk d_ready_sync d_en] d_ph2 stage_and
Aph2_b d_ph2 d_ph2_b stage_inverter
Aph1 [d_en d_ph2_b] d_ph1 stage_and
.model stage_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model stage_and d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model stage_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p data_load=1f clk_load=1f set_load=1f reset_load=1f)
Abridge_out [d_ph1 d_ph2] [ph1_core ph2_core] stage_logic_out
.model stage_logic_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ input_load=1f t_rise=100p t_fall=100p)

* controller output cells
XPH1A vlogic 0 ph1_core ph1_mid emrip_lv_inverter
XPH1B vlogic 0 ph1_mid ph1 emrip_lv_inverter
XPH2A vlogic 0 ph2_core ph2_mid emrip_lv_inverter
XPH2B vlogic 0 ph2_mid ph2 emrip_lv_inverter
Cw_ph1 ph1 0 10f
Cw_ph2 ph2 0 10f
