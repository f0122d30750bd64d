Emrip load step: 10 to 100 to 10 uA, 10 ns edges
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts, then 10, 100 and 10 uA
* The 10 uA lead-in holds two burst starts about 2.2 us apart after the hold, so the rising edge
* is read against a whole burst period. The 100 uA level still creeps for about 3.5 us after the
* edge at ff_hot, so the falling edge waits 4.8 us.
Iload vload 0 pwl(0 0 2.5u 0 2.51u 10u 6.5u 10u 6.51u 100u 11.3u 100u 11.31u 10u 13u 10u)

* Start VOUT near the top of a burst, so the hold ends in the rest of a skip cycle and costs
* no pumping.
.param vout_initial=2.218 eaout_initial=0.845
.include benches/initial_state.spice

* Save only the written vectors
.save v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 13u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata step.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter)
.endc
.end
