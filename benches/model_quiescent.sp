Emrip model: quiescent current at no load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, reference and enable
Vin vin 0 {vdd}
Vlogic vlogic 0 {vlogic}
Ven en 0 pwl(0 0 20n 0 21n {vlogic})
Vref vref 0 0.3

* Hold VOUT in the skip band and rest in PH1, as in a skipped cycle
Vvout vout 0 2.21
Vph1 ph1 0 pwl(0 0 20n 0 21n {vlogic})
Vph2 ph2 0 0

* blocks as the top level wires them, with the controller left out
XEA vin 0 ena linear_v vout vref ib_ea eaout vfb_skip error_amp
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n ref_n ref_p vref ib_mode vi_converter
XMC vin 0 vlogic ena ndrv_f ref_n ib_mode linear linear_v mode_comparator
XSC vin 0 vlogic ena linear_v vref vfb_skip ib_skip pump_req skip_comparator
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* Start from EN low, where the operating point is easy, and let the bias settle
* A full operating point with EN high fails, and the transient fallback leaves latches astray.
.tran 1n 3u 0 5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_quiescent.txt i(vin) i(vlogic) i(vvout) v(linear) v(ready) v(eaout) v(ena)
.endc
.end
