Emrip load step: 10 to 100 to 10 uA, 10 ns edges
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts, then 10, 100 and 10 uA
Iload vload 0 pwl(0 0 2.5u 0 2.51u 10u 4.5u 10u 4.51u 100u 7u 100u 7.01u 10u 9.5u 10u)

.param vout_initial=2.195 eaout_initial=0.845
.include benches/initial_state.spice
.tran 1n 9.5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax) i(vmeter)
.endc
.end
