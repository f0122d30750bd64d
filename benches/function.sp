Emrip function: 10 uA then 100 uA
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* load plateaus with 10 ns edges
* No load while the pump starts, then the 10 and 100 uA plateaus. The 10 uA window opens at 4 us
* and must hold two burst starts. On mismatch sample 10 the first comes at 5.8 us and the next
* about 2.3 us later, so the plateau lasts 6 us. The 100 uA plateau lasts 4.5 us, because the
* loop takes about 2 us to leave the floor's drive.
Iload vload 0 pwl(0 0 2.5u 0 2.51u 10u 8.5u 10u 8.51u 100u 13u 100u)

.param vout_initial=2.195 eaout_initial=0.845
.include benches/initial_state.spice

* Save only the written vectors
.save v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) i(vmeter) i(vcell) i(vlogic)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 13u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata function.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) i(vmeter) i(vcell) i(vlogic)
.endc
.end
