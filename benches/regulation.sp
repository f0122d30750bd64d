Emrip regulation: steady state at one load
.param iload=1e-4
.param en_initial=0 ten=20n
* A skip period lasts about 15 us at no load and 2 us at 10 uA, and the window must hold two
.param tstop={iload < 5e-6 ? 40u : (iload < 40e-6 ? 10u : 6u)}
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

.param vout_initial=2.195 eaout_initial={0.845 - 650*iload}
.include benches/initial_state.spice

* Let steps grow to 10 ns, because tstep alone caps them at 1 ns
.tran 1n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata regulation.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter) i(vcell) i(vlogic) v(xemrip.xps.ct) v(xemrip.xps.cb)
.endc
.end
