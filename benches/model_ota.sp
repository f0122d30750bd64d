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
* ISUM_P and ISUM_N sit near PDRV and NDRV, and REF_N and REF_P near the chain tops in the
* power stage. IB_SKIP and IB_MODE feed their diodes.
Visum_p isum_p 0 0.65
Visum_n isum_n 0 0.8
Vref_n ref_n 0 0.85
Vref_p ref_p 0 {vdd - 0.85}
Rib_skip vin ib_skip 1meg
Rib_mode vin ib_mode 1meg

XEA vin 0 ena linear_v vout vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n ref_n ref_p vref ib_mode vi_converter

.control
set wr_singlescale
set wr_vecnames
op
wrdata model_ota_op.txt v(ena) i(vin) v(xvi.bank_n)

* Sweep EAOUT in linear mode at VFB = VREF and 2 mV above
dc veaout 0.3 1.2 0.01
wrdata model_ota_linear.txt i(veaout) i(visum_p) i(vref_n)
alter vfb dc 0.302
dc veaout 0.3 1.2 0.01
wrdata model_ota_gm.txt i(veaout)

* Sweep EAOUT in skip mode
alter vfb dc 0.3
alter vlinear dc 0
dc veaout 0.3 1.2 0.01
wrdata model_ota_skip.txt i(veaout) i(visum_p) i(vref_n)
.endc
.end
