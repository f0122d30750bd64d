Emrip drive mapping: steady drive at one load with the mode forced
.param iload=1e-4 linear_forced=1
* The linear loop rings near 0.3 MHz for several microseconds at light load, so the drives are
* read over the last 2 us of 8.5 us.
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

.param vout_initial=2.195 eaout_initial={0.845 - 550*iload}
.include benches/initial_state.spice

* Force the mode from 1 us
* These are testbench elements on the IP's nodes, not part of the design. With linear_forced=1,
* LINEAR_V is tied to VIN and LINEAR to VLOGIC through 100 ohm. With linear_forced=0, both are
* tied low and PUMP_REQ is tied to VLOGIC, so the pump runs every cycle in skip mode and the
* amplifier sets the drive above the floor. The switches close once the operating point is
* found with EN low, because a forced flag there leaves the mode comparator's latch undecided.
Vforce_on force_on 0 pwl(0 0 1u 0 1.01u 1)
.model mode_force sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
Eforce_linear_v force_linear_v 0 vin 0 {linear_forced}
Eforce_linear force_linear 0 vlogic 0 {linear_forced}
Eforce_pump force_pump 0 vlogic 0 {1 - linear_forced}
Sforce_linear_v xemrip.linear_v force_linear_v force_on 0 mode_force
Sforce_linear linear force_linear force_on 0 mode_force
Sforce_pump xemrip.pump_req force_pump force_on 0 mode_force

* Save only the written vectors
.save v(vout) v(clk) v(linear) v(xemrip.ph2) i(vmeter) v(xemrip.eaout)
+ v(xemrip.xps.ndrv) v(xemrip.xps.ndrv_rep) v(xemrip.xps.pdrv) v(xemrip.xps.pdrv_rep)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 8.5u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata mapping.txt v(vout) v(clk) v(linear) v(xemrip.ph2) i(vmeter) v(xemrip.eaout) v(xemrip.xps.ndrv) v(xemrip.xps.ndrv_rep) v(xemrip.xps.pdrv) v(xemrip.xps.pdrv_rep)
.endc
.end
