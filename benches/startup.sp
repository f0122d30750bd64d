Emrip start-up: enable with a 50 uA load
.param en_initial=0 ten=0.5u
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

Iload vload 0 pwl(0 0 10n 50u)

.tran 1n 11u

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vout) v(vin) v(en) v(linear) v(xemrip.xps.vmax)
.endc
.end
