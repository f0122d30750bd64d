Emrip power stage: output current against I_SUM with VOUT held
* I_SUM steps through nine levels, the first one long enough for the start and not judged. The last
* level holds VOUT at 2.1 V with I_SUM at 1 uA, where NDRV and PDRV sit at their limits.
.param ten=20n
.include circuit/emrip.spice
.include benches/stage_fixture.spice
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage

* I_SUM levels
.param t0=1.5u tl=0.7u
.param i1=0.10u i2=0.12u i3=0.16u i4=0.20u i5=0.24u i6=0.28u i7=0.33u i8=0.39u i9=0.45u ifull=1u
.param tfull={t0 + 8*tl}
.param tstop={tfull + 1u}
Vlevel level 0 pwl(0 {i1} {t0} {i1}
+ {t0 + 1n} {i2} {t0 + tl} {i2} {t0 + tl + 1n} {i3} {t0 + 2*tl} {i3} {t0 + 2*tl + 1n} {i4}
+ {t0 + 3*tl} {i4} {t0 + 3*tl + 1n} {i5} {t0 + 4*tl} {i5} {t0 + 4*tl + 1n} {i6}
+ {t0 + 5*tl} {i6} {t0 + 5*tl + 1n} {i7} {t0 + 6*tl} {i7} {t0 + 6*tl + 1n} {i8}
+ {t0 + 7*tl} {i8} {t0 + 7*tl + 1n} {i9} {tfull} {i9} {tfull + 1n} {ifull})

* four-fold copies from the V-I converter, each leaving saturation within 50 mV of its rail
Bisum_n vin isum_n i={4*v(level)*(1 - exp(-(v(vin) - v(isum_n))/0.05))}
Risum_n vin isum_n 20meg
Cisum_n isum_n 0 10f
Bisum_p isum_p 0 i={4*v(level)*(1 - exp(-v(isum_p)/0.05))}
Risum_p isum_p 0 20meg
Cisum_p isum_p 0 10f

* VOUT held through 10 ohm, 2.19 V and then 2.1 V for full drive
Vhold hold 0 pwl(0 2.19 {tfull} 2.19 {tfull + 10n} 2.1)
Rhold hold vout 10

* Tighten reltol for this deck alone: at 1e-3 the ss_cold and ff_hot runs stopped on
* "timestep too small" at a switch edge.
.option reltol=3e-4
.tran 2n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata power_stage.txt v(level) v(hold) i(vhold) v(clk) v(ready) v(xps.ndrv) v(xps.pdrv)
.endc
.end
