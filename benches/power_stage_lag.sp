Emrip power stage: drive lag from the I_SUM copies to NDRV and PDRV
* I_SUM sits at the 100 uA level of the power_stage table at tt. PH1 is held for the
* NDRV path with S2's gate on the rail, then PH2 for the PDRV path with S3's gate.
* Both run in linear mode, then again in skip mode at I_SUM = 0.22 uA.
.param isum_drive=0.31u
.include circuit/emrip.spice
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* rails, enable and mode
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n
Vlogic vlogic 0 {vlogic}
Vena ena 0 {vdd}
Vlinear linear_v 0 {vdd}

* Reference chain currents as the V-I converter sets them: the rising level in skip mode and the
* falling level in linear mode, off while ena is low
Bref_n vin ref_n i={(0.2625u - 0.0375u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-(v(vin) - v(ref_n))/0.05))}
Bref_p ref_p 0 i={(0.244u - 0.035u*tanh((v(linear_v) - vdd/2)/0.05))*0.5*(1 + tanh((v(ena) - vdd/2)/0.05))*(1 - exp(-v(ref_p)/0.05))}

* mode comparator inputs on the filtered rails
Cndrv_f ndrv_f 0 20f
Cpdrv_f pdrv_f 0 20f

* phases held through the controller's output cells
Vph1 ph1_core 0 {vlogic}
Vph2 ph2_core 0 0
XPH1A vlogic 0 ph1_core ph1_mid emrip_lv_inverter
XPH1B vlogic 0 ph1_mid ph1 emrip_lv_inverter
XPH2A vlogic 0 ph2_core ph2_mid emrip_lv_inverter
XPH2B vlogic 0 ph2_mid ph2 emrip_lv_inverter

* I_SUM copies with their output resistance, and the injected test currents
Iisum_n vin isum_n {4*isum_drive}
Risum_n vin isum_n 20meg
Cisum_n isum_n 0 10f
Iinject_n 0 isum_n dc 0 ac 1n
Iisum_p isum_p 0 {4*isum_drive}
Risum_p isum_p 0 20meg
Cisum_p isum_p 0 10f
Iinject_p 0 isum_p dc 0 ac 1n

* VOUT held, so the comparator has chosen VOUT for VMAX
Vhold hold 0 2.19
Rhold hold vout 10

* Shunt every node with 1 Gohm
* With ENA high the operating point at ss_cold stops on a singular matrix at an internal node of
* XRS's rppd model. The shunt is far above the impedance of every node on the measured paths.
.options rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
op
let vlogic_level = v(vlogic)
set vlogic_text = $&vlogic_level
wrdata power_stage_lag_op.txt v(xps.ndrv) v(xps.pdrv) v(isum_n) v(isum_p) v(xps.vmax) v(ready)
ac dec 20 10k 100meg
wrdata power_stage_lag_n.txt real(v(isum_n)) imag(v(isum_n)) real(v(xps.ndrv)) imag(v(xps.ndrv)) real(v(xps.s2_gate)) imag(v(xps.s2_gate))
* Change the held phase with alter, not alterparam and reset, so each operating
* point starts from the one before; after a reset one mismatch sample found none.
alter vph1 dc=0
alter vph2 dc=$vlogic_text
op
ac dec 20 10k 100meg
wrdata power_stage_lag_p.txt real(v(isum_p)) imag(v(isum_p)) real(v(xps.pdrv)) imag(v(xps.pdrv)) real(v(xps.s3_gate)) imag(v(xps.s3_gate))
alter vlinear dc=0
alter iisum_n dc=0.88u
alter iisum_p dc=0.88u
op
ac dec 20 10k 100meg
wrdata power_stage_lag_skip_p.txt real(v(isum_p)) imag(v(isum_p)) real(v(xps.pdrv)) imag(v(xps.pdrv)) real(v(xps.s3_gate)) imag(v(xps.s3_gate))
alter vph2 dc=0
alter vph1 dc=$vlogic_text
op
ac dec 20 10k 100meg
wrdata power_stage_lag_skip_n.txt real(v(isum_n)) imag(v(isum_n)) real(v(xps.ndrv)) imag(v(xps.ndrv)) real(v(xps.s2_gate)) imag(v(xps.s2_gate))
.endc
.end
