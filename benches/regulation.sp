Emrip regulation: steady state at one load
.param iload=1e-4
.param en_initial=0 ten=20n
* The skip window opens at 4 us and must hold two burst starts. At no load, from the hold below,
* the floor at ss_cold spaces the bursts about 9.6 us apart, and the second in the window starts
* by about 21.8 us, so the run ends at 24 us. At 10 and 25 uA the first burst in the window follows
* the one at the hold's release, so 7.5 us holds two of them. The sweep's 5 uA keeps 10 us.
.param tstop={iload < 5e-6 ? 24u : (iload < 8e-6 ? 10u : (iload < 40e-6 ? 7.5u : 6u))}
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

* Hold VOUT inside the skip band at no load, so the pump rests through the hold after the skip
* comparator's start-up burst, and the first burst comes soon after the window opens. The loads
* keep 2.195 V, near where the pump settles in linear mode and at ss_cold, where it runs every
* cycle at 2.199 V from 10 uA on.
.param vout_initial={iload < 5e-6 ? 2.211 : 2.195} eaout_initial={0.845 - 550*iload}
.include benches/initial_state.spice

* Save only the written vectors
.save v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter) i(vcell) i(vlogic)
+ v(xemrip.xps.ct) v(xemrip.xps.cb)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n {tstop} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata regulation.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter) i(vcell) i(vlogic) v(xemrip.xps.ct) v(xemrip.xps.cb)
.endc
.end
