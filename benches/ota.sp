Emrip error amplifier: transconductance, EAOUT phase and divider taps
* VOUT comes from a bench source whose DC offset is set, from a DC sweep, where EAOUT sits at
* 0.8 V, so the AC runs open loop about that point. rpin pins EAOUT for the short-circuit
* transconductance, and linear selects the mode.
.param rpin=1e15 linear=1 voffset=0 toggle=0

* Seed the blocks' operating point from the held pump (make held-guess)
.include benches/ota_guess.spice

* cell through 1 ohm with its decoupling
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n

* logic rail and enable
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n
Ven en_source 0 {vlogic}
Ren en_source en 50

* reference from the SoC
Vref vref_source 0 0.3
Rref vref_source vref 10k
Cref vref 0 1p

* mode flag on VIN
Vlinear linear_step 0 {linear * vdd}
Vtoggle linear_source linear_step pwl(0 0 1u 0 1.001u {-toggle * vdd} 6u {-toggle * vdd} 6.001u 0)
Rlinear linear_source linear_v 1k

* VOUT source with its DC offset and the AC drive
Vvout vout_dc 0 {2.19 + voffset}
Vac vout vout_dc dc 0 ac 1

* blocks
XEA vin 0 ena linear_v vout vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n isum_m iref_m vref vi_converter
XSC vin 0 vlogic ena linear_v vref vfb_skip ib_skip pump_req skip_comparator

* V-I converter outputs into their next stages' resistances
Risum_n isum_n 0 250k
Risum_p isum_p vin 250k
Risum_m isum_m vin 1meg
Riref_m iref_m vin 1meg
Cpump_req pump_req 0 5f

* EAOUT pin for the short-circuit current
Rpin eaout eaout_pin {rpin}
Vpin eaout_pin 0 0.8

.control
set wr_singlescale
set wr_vecnames

* find the VOUT offset that puts EAOUT at 0.8 V, and the output swing
* Sweep downwards, because the first point 60 mV below balance left gmin and source stepping
* without an operating point on some samples, and ngspice then fell back on a transient one.
dc Vac 0.06 -0.06 -0.5m
wrdata ota_swing.txt v(eaout) v(xea.vfb) v(vref)
meas dc balance_at when v(eaout)=0.8 cross=1

* refine the balance over 2 mV in 20 uV steps
* Near the balance EAOUT moves up to 38 mV per 0.5 mV step, so the coarse crossing alone left
* EAOUT 8 mV from its target on a mismatch sample at ss_cold.
let fine_top = balance_at + 1m
let fine_bottom = balance_at - 1m
dc Vac $&fine_top $&fine_bottom -20u
meas dc balance_at when v(eaout)=0.8 cross=1
set balance = $&balance_at
alterparam voffset = $balance
reset

* operating point and AC in linear mode
op
wrdata ota_op_linear.txt v(xea.vfb) v(vref) v(eaout) v(vout) i(vcell)
ac dec 40 1k 20meg
let fb_re = real(v(xea.vfb))
let fb_im = imag(v(xea.vfb))
let skip_re = real(v(vfb_skip))
let skip_im = imag(v(vfb_skip))
let ea_re = real(v(eaout) / (v(xea.vfb) - v(vref)))
let ea_im = imag(v(eaout) / (v(xea.vfb) - v(vref)))
wrdata ota_ac_linear.txt fb_re fb_im skip_re skip_im ea_re ea_im

* short-circuit transconductance in each mode
alterparam rpin=1
reset
op
ac dec 10 1k 100k
let gm_re = real(i(vpin) / (v(xea.vfb) - v(vref)))
wrdata ota_gm_linear.txt gm_re
alterparam linear=0
reset
op
wrdata ota_op_skip.txt v(xea.vfb) v(vref) v(eaout) v(vout) i(vcell)
ac dec 10 1k 100k
let gm_re = real(i(vpin) / (v(xea.vfb) - v(vref)))
wrdata ota_gm_skip.txt gm_re

* taps through a mode change each way, VOUT held
alterparam linear=1
alterparam rpin=1e15
alterparam toggle=1
reset
tran 2n 11u
wrdata ota_mode.txt v(xea.vfb) v(vfb_skip) v(vref) v(eaout) v(linear_v) v(vout)
.endc
.end
