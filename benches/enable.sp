Emrip enable: EN low for 2 us at no load, then a restart under 50 uA
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.param ten_off=4u ten_on=6u ten_off2=10u ten_on2=10.5u
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* 50 uA from 9 us, so the second restart starts under load
Iload vload 0 pwl(0 0 9u 0 9.01u 50u 12u 50u)

* Start VOUT inside the no-load skip band, about the 2.218 V average of the regulation run at
* tt, so the hold ends in the rest of a skip cycle. A hold below the skip threshold ends in a
* burst that the lagging divider tap carries past its usual top.
.param vout_initial=2.218 eaout_initial=0.845
.include benches/initial_state.spice

* Save only the written vectors
.save v(vref) v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 12u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata enable.txt v(vref) v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter)
.endc
.end
