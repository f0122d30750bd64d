Emrip mode window: slow load ramps on the whole pump
.param en_initial=0 ten=20n
.param ramp_stretch=1
.include circuit/emrip.spice
.include benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* Ramp the load up and back down
* No load while the pump starts, and 10 uA from the hold's release. The load then ramps to 100 uA
* and back to 5 uA at 9 uA/us, except for the stretches from 10 to 20 uA and from 100 to 60 uA,
* where no edge lies and the ramp runs at 30 uA/us. At 9 uA/us the loop lags about 3 uA at each
* LINEAR edge at tt, because ramp_stretch=2, which halves the slow ramps' rate, moved L_F and L_T by
* 1.5 and 1.3 uA.
.param slowdown={ramp_stretch}
.param t_lead=2.7u
.param t_low_top={t_lead + 0.333u}
.param t_top={t_low_top + 8.889u*slowdown}
.param t_held={t_top + 0.3u}
.param t_fast={t_held + 1.333u}
.param t_low={t_fast + 6.111u*slowdown}
.param t_end={t_low + 0.2u}
Iload vload 0 pwl(0 0 2.5u 0 2.51u 10u {t_lead} 10u {t_low_top} 20u {t_top} 100u {t_held} 100u
+ {t_fast} 60u {t_low} 5u)

.param vout_initial=2.195
.include benches/initial_state.spice

* Save only the written vectors
.save v(vout) v(clk) v(linear) v(xemrip.ph2) i(vmeter)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n {t_end} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata window.txt v(vout) v(clk) v(linear) v(xemrip.ph2) i(vmeter)
.endc
.end
