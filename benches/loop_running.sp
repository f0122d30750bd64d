Emrip loop gain of the running pump by transient injection at 100 uA
.param finj=1e6 vinj=3m tinj=3u
.param en_initial=0 ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/running_pump.spice
XEMRIP vin vin vin vin vin vlogic vlogic vlogic vlogic vlogic 0 vout vref clk en linear divider_top
+ emrip_open

* sine between VOUT and the divider, started once the loop has taken the load
Vinj divider_top vout dc 0 sin(0 {vinj} {finj} {tinj})

Iload vload 0 pwl(0 0 2.5u 0 2.51u 100u)

.param vout_initial=2.195 eaout_initial=0.78
.include benches/initial_state.spice
.tran 1n {tinj + 1u + 4/finj}

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_running.txt v(vout) v(divider_top) v(linear)
.endc
.end
