Emrip regulation: steady state at one load
.param iload=1e-4
.param en_initial=0 ten=20n
* The skip window opens at 4 us and must hold two burst starts. At no load a burst of the static
* floor lifts VOUT by about 22 mV, and the divider takes it back in about 17 us at tt, so the run
* ends at 30 us. At 10 and 25 uA a period lasts 1.1 to 1.5 us and the first burst in the window
* follows the one at the hold's release, so 7.5 us holds two of them. The sweep's 5 uA keeps
* 10 us. From 40 uA on the load starts in skip mode after the hold and changes mode, and after
* the dip at ss_cold VOUT still creeps 4 mV a microsecond at 6 us, so the window opens at 7 us and
* the run ends at 10 us.
.param tstop={iload < 5e-6 ? 30u : (iload < 8e-6 ? 10u : (iload < 40e-6 ? 7.5u : 10u))}
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

* Hold VOUT inside the skip band at no load, so the pump rests through the hold after the skip
* comparator's start-up burst, and the first burst comes soon after the window opens. The loads
* keep 2.195 V, near where the pump settles in linear mode and at ss_cold, where it runs every
* cycle at 2.199 V from 10 uA on.
.param vout_initial={iload < 5e-6 ? 2.211 : 2.195}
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
