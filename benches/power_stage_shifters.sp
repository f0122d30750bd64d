Emrip power stage: VMAX level-shifter nodes and junction bias in linear mode
* The stage runs alone at 20 MHz with VOUT held at 2.19 V, from ENA through READY into
* steady pumping. I_SUM sits at the 100 uA level, as in the drive lag testbench.
.param ten=200n
.param isum_drive=0.31u
.include circuit/emrip.spice
.include benches/stage_fixture.spice
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* I_SUM copies with their output resistance
Iisum_n vin isum_n {4*isum_drive}
Risum_n vin isum_n 20meg
Cisum_n isum_n 0 10f
Iisum_p isum_p 0 {4*isum_drive}
Risum_p isum_p 0 20meg
Cisum_p isum_p 0 10f

* VOUT held, so the pump delivers into the source
Vhold hold 0 2.19
Rhold hold vout 10

* Use the pump testbenches' solver options, with reltol tightened as in the start-up
* testbench and chgtol at its default, because the shifter edges are the fastest in the stage
* and this testbench reads their lowest voltages.
.option method=gear reltol=3e-4 xtrtol=7 rshunt=1e12 klu
.tran 1n 3u

.control
set wr_singlescale
set wr_vecnames
run
wrdata power_stage_shifters.txt v(ena) v(ready) v(ph1) v(ph2) v(xps.shift1) v(xps.shift1_b) v(xps.shift3) v(xps.shift3_b) v(xps.shift4) v(xps.shift4_b) v(xps.ready_hv) v(xps.ready_hv_b) v(xps.ct) v(xps.s1_well) v(xps.vmax) v(vout) v(xps.cb) v(vin)
.endc
.end
