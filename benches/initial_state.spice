* Emrip bench initial state

* Hold the plates of C_FLY through 100 ohm while the operating point is found with EN low, and let
* go at 2 ns. Hold VOUT, VMAX and the divider tap until 2.5 us, while the references, the
* bias lines and the VMAX comparator start, so the loads are applied to a pump that runs from its
* steady state. The tap needs it because the rise of VREF while the input pairs come up lifts the
* taps by about 12 mV through the amplifier's pair, and they settle through about 0.5 Mohm with a
* time constant near 2 us. EAOUT is held at VIN, its level while disabled, until 1.5 us, when the
* bias is up, so the skip-mode clamp sets it before the loads start. Left free it followed the rise
* of VREF down, read linear mode and stayed low, because the held tap leaves the amplifier only
* about 0.4 mV to pull it back up. The switches are testbench elements on the IP's nodes and stand for .ic, which leaves
* ngspice without an operating point on this circuit.
Vhold hold 0 pwl(0 1 1n 1 2n 0)
Vhold_output hold_output 0 pwl(0 1 2.5u 1 2.501u 0)
.model initial_hold sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
Vvout_initial vout_initial 0 {vout_initial}
Svout_initial vout vout_initial hold_output 0 initial_hold
Svmax_initial xemrip.xps.vmax vout_initial hold_output 0 initial_hold
Evfb_initial vfb_initial 0 vout_initial 0 {0.3/2.192}
Svfb_initial xemrip.xea.vfb vfb_initial hold_output 0 initial_hold
Vhold_eaout hold_eaout 0 pwl(0 1 1.5u 1 1.501u 0)
Seaout_initial xemrip.eaout vin hold_eaout 0 initial_hold
Sct_initial xemrip.xps.ct vin hold 0 initial_hold
Scb_initial xemrip.xps.cb 0 hold 0 initial_hold
