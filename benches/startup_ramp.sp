Emrip start-up: VIN ramped with EN already high, 50 uA load
.param en_initial={vlogic} ten=20n
.include circuit/emrip.spice
.include benches/fixture.spice
.param vin_initial=0 tvin=10u
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* 50 uA transistor sink, as in the start-up from EN
Isink_ref 0 sink_gate 50u
XMsink_ref sink_gate sink_gate 0 0 sg13_hv_nmos w=40u l=4u
XMsink vload sink_gate 0 0 sg13_hv_nmos w=40u l=4u

* Save only the written vectors
.save v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 23u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata startup.txt v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax)
.endc
.end
