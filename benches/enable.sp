Emrip enable: EN low for 2 us from a steady 2.2 V at no load
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.param ten_off=4u ten_on=6u
XEMRIP vin 0 vout vlogic vref clk en linear emrip

Iload vload 0 0

.param vout_initial=2.195 eaout_initial=0.845
.include benches/initial_state.spice
.tran 1n 10u

.control
set wr_singlescale
set wr_vecnames
run
wrdata enable.txt v(vout) v(vin) v(en) v(linear) v(xemrip.xps.vmax)
.endc
.end
