Emrip model: error amplifier and V-I converter
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, reference and enable
Vin vin 0 {vdd}
Vlogic vlogic 0 {vlogic}
Ven en 0 {vlogic}
Vlinear linear_v 0 {vdd}
Vref vref 0 0.3

* Hold VOUT, VFB and EAOUT
* VFB is held at the amplifier's input, so the divider stays out of these figures.
Vvout vout 0 2.2
Vfb xea.vfb 0 0.3
Veaout eaout 0 0.8

* Hold the V-I outputs near their levels in the pump
* ISUM_P and ISUM_N sit near PDRV and NDRV, ISUM_M a PMOS diode below VIN, IREF_M
* near the comparator's trip point. IB_SKIP feeds the skip comparator's diode.
Visum_p isum_p 0 0.65
Visum_n isum_n 0 0.8
Visum_m isum_m 0 {vdd - 0.6}
Viref_m iref_m 0 1.0
Rib_skip vin ib_skip 1meg

XEA vin 0 ena linear_v vout vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n isum_m iref_m vref vi_converter

.control
set wr_singlescale
set wr_vecnames
op
wrdata model_ota_op.txt v(ena) i(vin) v(xvi.bank_n)

* Sweep EAOUT in linear mode at VFB = VREF and 2 mV above
dc veaout 0.3 1.2 0.01
wrdata model_ota_linear.txt i(veaout) i(visum_p) i(visum_m) i(viref_m)
alter vfb dc 0.302
dc veaout 0.3 1.2 0.01
wrdata model_ota_gm.txt i(veaout)

* Sweep EAOUT in skip mode
alter vfb dc 0.3
alter vlinear dc 0
dc veaout 0.3 1.2 0.01
wrdata model_ota_skip.txt i(veaout) i(visum_p) i(visum_m) i(viref_m)
.endc
.end
