Emrip power stage: start from VOUT = 0 V with a 50 uA transistor load
* I_SUM sits at 1 uA, where NDRV and PDRV reach their limits, as the amplifier drives it
* while VOUT is low. VOUT carries C_OUT alone.
.param ten=200n
.include circuit/emrip.spice
.include benches/stage_fixture.spice
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* four-fold copies at full drive, each leaving saturation within 50 mV of its rail
Bisum_n vin isum_n i={4u*(1 - exp(-(v(vin) - v(isum_n))/0.05))}
Risum_n vin isum_n 20meg
Cisum_n isum_n 0 10f
Bisum_p isum_p 0 i={4u*(1 - exp(-v(isum_p)/0.05))}
Risum_p isum_p 0 20meg
Cisum_p isum_p 0 10f

* 50 uA NMOS sink, saturated above about 0.3 V, measured by Vmeter
Isink_ref vin sink_gate 50u
Xsink_ref sink_gate sink_gate 0 0 sg13_hv_nmos w=20u l=1u
Vmeter vout vload 0
Xsink vload sink_gate 0 0 sg13_hv_nmos w=20u l=1u
Rload vout 0 100meg

* Tighten reltol for this deck alone: at 1e-3 the ss_cold and ff_hot runs stopped on
* "timestep too small" at a switch edge.
.option reltol=3e-4
.tran 2n 7u

.control
set wr_singlescale
set wr_vecnames
run
wrdata power_stage_startup.txt v(vout) v(vin) v(ena) v(ready) v(xps.vmax) i(vmeter) v(xps.ndrv) v(xps.pdrv)
.endc
.end
