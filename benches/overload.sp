Emrip overload recovery: 50 uA, 1 mA for 1 us, then 50 uA again
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts, then 50 uA with the overload from 3 to 4 us
* The post reads its reference over the 0.4 us before the overload. At ss_cold VOUT falls to VIN
* and full drive brings it back at about 0.3 V/us, so the run lasts 3.6 us after the overload to
* leave VOUT 0.5 us inside 2 % at the end.
Iload vload 0 pwl(0 0 2.5u 0 2.51u 50u 3u 50u 3.01u 1m 4u 1m 4.01u 50u 7.6u 50u)

* Start from the regulation testbench's held state at 50 uA
.param vout_initial=2.195 eaout_initial={0.845 - 650*50u}
.include benches/initial_state.spice

* Save only the written vectors
.save v(vout) v(xemrip.eaout) i(vmeter) v(xemrip.xea.comp)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 7.6u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata overload.txt v(vout) v(xemrip.eaout) i(vmeter) v(xemrip.xea.comp)
.endc
.end
