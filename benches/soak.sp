Emrip soak: load ramped from 0 to 100 uA and back
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts, then 0 to 100 uA over 25 us, 5 us at 100 uA, and back over 25 us
* The ramps cross the mode boundary slowly both ways, so the pump passes through every load of
* its range and every mode change with the S1, S3 and S4 shifters flipping at each PH2 edge.
Iload vload 0 pwl(0 0 2.5u 0 27.5u 100u 32.5u 100u 57.5u 0 62.5u 0)

.param vout_initial=2.195 eaout_initial=0.845
.include benches/initial_state.spice

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 62.5u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata soak.txt v(vout) v(linear) i(vmeter)
.endc
.end
