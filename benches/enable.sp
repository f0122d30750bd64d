Emrip enable: EN low for 2 us from a steady 2.2 V at no load
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.param ten_off=4u ten_on=6u
XEMRIP vin 0 vout vlogic vref clk en linear emrip

Iload vload 0 0

* Start VOUT inside the no-load skip band, about the 2.218 V average of the regulation run at
* tt, so the hold ends in the rest of a skip cycle. A hold below the skip threshold ends in a
* burst that the lagging divider tap carries past its usual top.
.param vout_initial=2.218 eaout_initial=0.845
.include benches/initial_state.spice

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 10u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata enable.txt v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax)
.endc
.end
