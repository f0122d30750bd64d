* Emrip bench initial state

* Hold EAOUT and the plates of C_FLY through 100 ohm while the operating point is found with
* EN low, and let go at 2 ns. Hold VOUT and VMAX until 2.5 us, while the references, the bias
* lines and the VMAX comparator start, so the loads are applied to a pump that runs. The switches
* are testbench elements on the IP's nodes and stand for .ic, which leaves ngspice without an
* operating point on this circuit.
Vhold hold 0 pwl(0 1 1n 1 2n 0)
Vhold_output hold_output 0 pwl(0 1 2.5u 1 2.501u 0)
.model initial_hold sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
Vvout_initial vout_initial 0 {vout_initial}
Svout_initial vout vout_initial hold_output 0 initial_hold
Svmax_initial xemrip.xps.vmax vout_initial hold_output 0 initial_hold
Veaout_initial eaout_initial 0 {eaout_initial}
Seaout_initial xemrip.eaout eaout_initial hold 0 initial_hold
Sct_initial xemrip.xps.ct vin hold 0 initial_hold
Scb_initial xemrip.xps.cb 0 hold 0 initial_hold
