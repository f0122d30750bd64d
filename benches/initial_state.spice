* Emrip bench initial state

* Hold the plates of C_FLY through 100 ohm while the operating point is found with EN low, and let
* go at 2 ns. Hold VOUT, VMAX, EAOUT and the divider tap until 2.5 us, while the references, the
* bias lines and the VMAX comparator start, so the loads are applied to a pump that runs from its
* steady state. EAOUT needs it because VREF rises by up to about 40 mV while the input pairs come
* up, and the amplifier winds EAOUT down against the held VOUT. The tap needs it because that
* rise of VREF still lifts the taps by about 12 mV through the amplifier's pair, and they settle
* through about 0.5 Mohm with a time constant near 2 us. The switches are testbench elements on
* the IP's nodes and stand for .ic, which leaves ngspice without an operating point on this
* circuit.
Vhold hold 0 pwl(0 1 1n 1 2n 0)
Vhold_output hold_output 0 pwl(0 1 2.5u 1 2.501u 0)
.model initial_hold sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
Vvout_initial vout_initial 0 {vout_initial}
Svout_initial vout vout_initial hold_output 0 initial_hold
Svmax_initial xemrip.xps.vmax vout_initial hold_output 0 initial_hold
Evfb_initial vfb_initial 0 vout_initial 0 {0.3/2.192}
Svfb_initial xemrip.xea.vfb vfb_initial hold_output 0 initial_hold

* Move the EAOUT hold with the corner
* eaout_initial is the level at tt. The V-I converter's threshold moves EAOUT by 70 mV or more at
* the other corners, so from 1.5 us, once the bias is up, the hold follows the skip-mode clamp
* reference by its offset from that reference at tt (0.865 V). Held at its tt level, EAOUT asked
* for heavy drive at ss_cold, and the pump ran linear until the loop had pulled it back after release.
Vclamp_track clamp_track 0 pwl(0 0 1.4u 0 1.6u 1)
Beaout_initial eaout_initial 0 v={eaout_initial} + v(clamp_track) * (v(xemrip.xvi.clamp_ref) - 0.865)
Seaout_initial xemrip.eaout eaout_initial hold_output 0 initial_hold
Sct_initial xemrip.xps.ct vin hold 0 initial_hold
Scb_initial xemrip.xps.cb 0 hold 0 initial_hold
