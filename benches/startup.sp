Emrip start-up: enable with a 50 uA load
.param en_initial=0 ten=0.5u
.include circuit/emrip.spice
.include benches/fixture.spice

* Bring the cell up in 0.2 us before EN rises
* KLU failed the operating point at ss_cold with the cell up and every block disabled, and Sparse
* found it but stopped the run at tt, so the operating point is taken with the cell at 0 V.
.param vin_initial=0 tvin=0.2u
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* 50 uA transistor sink
* A mirror carries its current only above its saturation voltage (45 uA at 0.2 V, 49 uA at
* 0.4 V), so it never drives VOUT below ground as an ideal sink would from 0 V.
Isink_ref 0 sink_gate 50u
XMsink_ref sink_gate sink_gate 0 0 sg13_hv_nmos w=40u l=4u ; long L for output resistance
XMsink vload sink_gate 0 0 sg13_hv_nmos w=40u l=4u ; 50.9 uA at 2.2 V

* Run on until the last microsecond, where the final value is read, is steady. VOUT creeps up
* for several microseconds after the mode change while the tap loses its kick from enable.

* Save only the written vectors
.save v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax)

* Let steps grow to 2 ns, because tstep alone caps them at 1 ns
.tran 1n 13u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
rusage time traniter tranpoints accept rejected
wrdata startup.txt v(vout) v(clk) v(vin) v(en) v(linear) v(xemrip.ph2) v(xemrip.xps.vmax)
.endc
.end
