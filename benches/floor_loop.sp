Emrip power stage: floor loops of NDRV and PDRV in skip mode
* The stage runs alone with VOUT held at 2.19 V and its copies at the falling level, below the
* floor, so each floor amplifier adds the rest. From ENA through READY it pumps every cycle, which
* gives the settling of the filtered rails. At thold the pump stops in PH1, where a skipped cycle
* rests, and tones on a 50 kHz grid are injected into the top of each R/4, odd multiples on the
* N side and even ones on the P side. The floor current that returns is read across each floor
* amplifier's source resistor, and one 20 us period of both gives the loop gain.
* An .ac run needs an operating point with ENA high, which Newton and its transient fallback
* failed to find at one corner or another on small changes of the stage.
.param ten=200n thold=6u
.param tones=4 tone_start={thold + 1u} window={thold + 4u}
.include circuit/emrip.spice
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* cell through 1 ohm with its decoupling
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n

* logic rail
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n

* 20 MHz clock through 50 ohm, 1 ns edges, and the run flag that stops the pump at thold
Vclk clk_source 0 pulse(0 {vlogic} 10n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrun run 0 pwl(0 {vlogic} {thold} {vlogic} {thold + 1n} 0)

* enable on both rails, skip mode throughout
Ven en_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vlogic})
Ren en_source en 50
Vena ena_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
Rena ena_source ena 50
Vlinear linear_v 0 0

* Reference chain currents at the rising level, as in the stage fixture
Bref_n vin ref_n i={0.3u*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-(v(vin) - v(ref_n))/0.05))}
Bref_p ref_p 0 i={0.279u*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-v(ref_p)/0.05))}

* mode comparator inputs on the filtered rails
Cndrv_f ndrv_f 0 20f
Cpdrv_f pdrv_f 0 20f

* I_SUM copies at the falling level, four times 0.225 uA and the P copy 0.93 of it
Bisum_n vin isum_n i={0.9u*(1 - exp(-(v(vin) - v(isum_n))/0.05))}
Risum_n vin isum_n 20meg
Cisum_n isum_n 0 10f
Bisum_p isum_p 0 i={0.837u*(1 - exp(-v(isum_p)/0.05))}
Risum_p isum_p 0 20meg
Cisum_p isum_p 0 10f

* Probe the resistance of R_s at the corner
* Xr_s has the geometry of the floor amplifiers' source resistors, and its current at 0.25 V gives
* their value at this corner.
Vr_s r_s 0 0.25
Xr_s r_s 0 0 rppd w=0.5u l=480u

* Inject the tones, 1 nA per volt of tone_n and tone_p
* Each side has eight tones of {tones} nA with Schroeder phases, faded in over 2 us from tone_start.
Btone_n tone_n 0 v={tones*0.5*(1 + tanh((time - tone_start - 1u)/0.3u))*(sin(2*pi*150k*time) +
+ sin(2*pi*250k*time + 0.39) + sin(2*pi*350k*time + 1.57) + sin(2*pi*450k*time + 3.53) +
+ sin(2*pi*550k*time + 6.28) + sin(2*pi*650k*time + 9.82) + sin(2*pi*750k*time + 14.14) +
+ sin(2*pi*850k*time + 19.24))}
Btone_p tone_p 0 v={tones*0.5*(1 + tanh((time - tone_start - 1u)/0.3u))*(sin(2*pi*200k*time) +
+ sin(2*pi*300k*time + 0.39) + sin(2*pi*400k*time + 1.57) + sin(2*pi*500k*time + 3.53) +
+ sin(2*pi*600k*time + 6.28) + sin(2*pi*700k*time + 9.82) + sin(2*pi*800k*time + 14.14) +
+ sin(2*pi*900k*time + 19.24))}
Ginject_n 0 isum_n tone_n 0 1n
Ginject_p isum_p 0 tone_p 0 1n

* VOUT held, so the pump delivers into the source
Vhold hold 0 2.19
Rhold hold vout 10

* phases as the controller makes them, PH2 in the clock-high half once READY is synchronised and
* until the run flag falls, PH1 = EN and not PH2
Abridge_in [clk en ready run] [d_clk d_en d_ready d_run] floor_logic_in
.model floor_logic_in adc_bridge(in_low={0.3*vlogic} in_high={0.7*vlogic}
+ rise_delay=10p fall_delay=10p)
Aen_b d_en d_en_b floor_inverter
Aready_sync d_ready d_clk null d_en_b d_ready_sync null floor_flop
Aph2 [d_clk d_ready_sync d_en d_run] d_ph2 floor_and
Aph2_b d_ph2 d_ph2_b floor_inverter
Aph1 [d_en d_ph2_b] d_ph1 floor_and
.model floor_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=1f)
.model floor_and d_and(rise_delay=10p fall_delay=10p input_load=1f)
.model floor_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p data_load=1f clk_load=1f set_load=1f reset_load=1f)
Abridge_out [d_ph1 d_ph2] [ph1_core ph2_core] floor_logic_out
.model floor_logic_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ input_load=1f t_rise=100p t_fall=100p)

* controller output cells
XPH1A vlogic 0 ph1_core ph1_mid emrip_lv_inverter
XPH1B vlogic 0 ph1_mid ph1 emrip_lv_inverter
XPH2A vlogic 0 ph2_core ph2_mid emrip_lv_inverter
XPH2B vlogic 0 ph2_mid ph2 emrip_lv_inverter
Cw_ph1 ph1 0 10f
Cw_ph2 ph2 0 10f

* Tighten reltol as in the other stage testbenches, with chgtol at its default as in the shifter
* testbench, because at 1e-13 the run at tt stopped on "timestep too small" at the first PH2 edge.
.options reltol=3e-4 chgtol=1e-14
.tran 1n {window + 20u} 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata floor_loop.txt v(ready) v(ph2) v(ndrv_f) v(pdrv_f) v(xps.ndrv_rep) v(xps.pdrv_rep) v(xps.floor_tap_n) v(xps.floor_tap_p) v(xps.ref_rep_n) v(xps.ref_rep_p) v(ref_n) v(ref_p) v(xps.fn_source) v(xps.fp_source) v(tone_n) v(tone_p) i(vr_s)
.endc
.end
