Emrip model: regulated switches against their drive
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies and mode
Vin vin 0 {vdd}
Vlogic vlogic 0 {vlogic}
Vena ena 0 {vdd}
Vlinear linear_v 0 {vdd}
Vvout vout 0 2.2

* Select the phase, 0 for PH1 and 1 for PH2
Vphase phase 0 0
Bph1 ph1 0 v={vlogic} * (1 - v(phase))
Bph2 ph2 0 v={vlogic} * v(phase)

* I_SUM copies as the V-I converter delivers them, level in uA of I_SUM
Vlevel level 0 0.3
Bisum_n vin isum_n i=4e-6 * v(level)
Bisum_p isum_p 0 i=4e-6 * v(level)

* Hold both plates of C_FLY
* The swept switch sees vsweep across it. The plate on its unswept switch sits voffset from
* that switch's rail, which gives S1 or S4 its current.
Vsweep sweep 0 0.3
Voffset offset 0 0
Bcb xps.cb 0 v=(1 - v(phase)) * v(sweep) + v(phase) * ({vdd} - v(sweep))
Bct xps.ct 0 v=(1 - v(phase)) * ({vdd} - v(offset)) + v(phase) * (2.2 + v(offset))

XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* Reference chain currents as the V-I converter sets them: the rising level in skip mode and the
* falling level in linear mode, off while ena is low
Bref_n vin ref_n i={(0.2625u - 0.0375u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-(v(vin) - v(ref_n))/0.05))}
Bref_p ref_p 0 i={(0.244u - 0.035u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-v(ref_p)/0.05))}

* mode comparator inputs on the filtered rails
Cndrv_f ndrv_f 0 20f
Cpdrv_f pdrv_f 0 20f

.control
set wr_singlescale
set wr_vecnames

* Take S1 at 20 mV below VIN
alter voffset dc 0.02
op
wrdata model_switch_s1.txt i(bct) v(ready) v(xps.vmax)

* Sweep S2 against V_DS at each I_SUM
alter voffset dc 0
dc vsweep 0.02 0.8 0.02 vlevel 0.15 0.6 0.05
wrdata model_switch_s2.txt i(bcb) v(xps.ndrv) v(level)

* Take S4 at 20 mV above VOUT in PH2
alter vphase dc 1
alter voffset dc 0.02
op
wrdata model_switch_s4.txt i(bct) v(ready) v(xps.vmax)

* Sweep S3 against V_SD at each I_SUM
alter voffset dc 0
dc vsweep 0.02 0.8 0.02 vlevel 0.15 0.6 0.05
wrdata model_switch_s3.txt i(bcb) v(xps.pdrv) v(level)
.endc
.end
