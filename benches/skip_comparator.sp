Emrip skip comparator: threshold and delay through the divider's source impedance
* The tap's Thevenin source is R_TAP in parallel with C_TAP, the rest of the tap's capacitance.
* Thresholds are read at the source, so kickback that moves the tap counts against the
* comparator. The ramp lags the source by R_TAP times the comparator's input capacitance
* (about 0.2 mV), which widens the hysteresis and leaves its mid-point.
* The overdrive steps and the recovery run again with 20 pF across R_TAP, so the tap takes the
* whole step at once, as it does behind the compensated divider. The enable run keeps 1 pF,
* because the gate charge at enable must settle through the tap's real impedance.
.param r_tap=469k c_tap=1p

* cell through 1 ohm with its decoupling
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n

* logic rail
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n

* reference from the SoC
Vref vref_source 0 0.3
Rref vref_source vref 10k
Cref vref 0 1p

* enable on VIN and skip mode
* ENA is high from the start for the ramps and steps, and the enable run steps it at 0.5 us.
.param ena_start={vdd}
Vena ena_source 0 pwl(0 {ena_start} 0.5u {ena_start} 0.501u {vdd})
Rena ena_source ena 1k
Vlinear linear_source 0 0
Rlinear linear_source linear_v 1k

* bias sink of the V-I converter
Ibias ib_skip 0 0.5u

* tap: slow ramps down and up, a 5 mV overdrive step each way, then 20 mV above VREF for
* 3.5 us and a step to 5 mV below
* The enable run sets swing to 0, which leaves the tap source on VREF.
.param swing=1
Vtap tap_source 0 pwl(0 {0.3 + 0.004 * swing} 2u {0.3 + 0.004 * swing} 18u {0.3 - 0.004 * swing}
+ 20u {0.3 - 0.004 * swing} 36u {0.3 + 0.004 * swing} 36.001u {0.3 + 0.005 * swing}
+ 39u {0.3 + 0.005 * swing} 39.001u {0.3 - 0.005 * swing} 42u {0.3 - 0.005 * swing}
+ 42.001u {0.3 + 0.005 * swing} 45u {0.3 + 0.005 * swing} 45.001u {0.3 + 0.02 * swing}
+ 48.5u {0.3 + 0.02 * swing} 48.501u {0.3 - 0.005 * swing} 50u {0.3 - 0.005 * swing})
Rtap tap_source vfb_skip {r_tap}
Ctap tap_source vfb_skip {c_tap}

XSC vin 0 vlogic ena linear_v vref vfb_skip ib_skip pump_req skip_comparator

* synchronising flop input of the controller
XMLP flop_in pump_req vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XMLN flop_in pump_req 0 0 sg13_lv_nmos w=0.5u l=0.13u
Cflop pump_req 0 2f

.tran 2n 50u

.control
set wr_singlescale
set wr_vecnames
run
wrdata skip_ramp.txt v(tap_source) v(vref_source) v(vfb_skip) v(vref) v(pump_req) i(vcell)
alterparam c_tap=20p
reset
run
wrdata skip_step.txt v(tap_source) v(vref_source) v(vfb_skip) v(vref) v(pump_req)

* enable with the tap on VREF behind its own impedance
alterparam c_tap=1p
alterparam swing=0
alterparam ena_start=0
reset
tran 2n 3.6u
wrdata skip_enable.txt v(ena) v(tap_source) v(vfb_skip) v(vref) v(pump_req)
.endc
.end
