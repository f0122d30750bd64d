Emrip bias: the bias core and I_REF2 from EN and from a VIN ramp, and the I_REF2 loop in .ac
.param ten=100n tramp=10u ramp=0

* cell, logic rail and reference as in the fixture, the cell ramping from 0 V with ramp=1
Vcell cell 0 dc {vdd} pwl(0 {vdd*(1 - ramp)} {tramp} {vdd})
Rcell cell vin 1
Ccell vin 0 100n
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n
Vref vref_source 0 dc 0.3 ac 1
Rref vref_source vref 10k
Cref vref 0 1p

* enable through 50 ohm with a 1 ns edge, or high from the start with ramp=1. The .ac operating
* point takes the DC value, enabled.
Ven en_source 0 dc {vlogic} pwl(0 {vlogic*ramp} {ten} {vlogic*ramp} {ten + 1n} {vlogic})
Ren en_source en 50

* block under test, with LINEAR_V held low (skip mode) and EAOUT at its floor level
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n ref_n ref_p vref ib_mode vi_converter
Vlinear linear_v 0 0
Vea ea_source 0 1.05
Rea ea_source eaout 100k

* loads as in the pump: bias diodes, replica branches, the P reference chain's top
XMBEA ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=1u
XMBSK ib_skip ib_skip vin vin sg13_hv_pmos w=8u l=1u ng=2
XMRP pdrv_rep pdrv_rep vin vin sg13_hv_pmos w=4u l=0.4u
XRP pdrv_rep isum_p 0 rppd w=0.5u l=480u
XRN isum_n ndrv_rep 0 rppd w=0.5u l=480u
XMRN ndrv_rep ndrv_rep 0 0 sg13_hv_nmos w=2u l=0.45u
XMBMC ib_mode ib_mode vin vin sg13_hv_pmos w=1u l=4u
Rref_n ref_n 0 1meg
Vthreshold threshold_load ref_p 0
Vmid threshold_load 0 0.7

* R1 twin: the same rppd at the same corner, to turn V(vr1) into I_REF2
Vtwin twin_top 0 0.3
XRT1 twin_top twin_mid 0 rppd w=0.5u l=480u
XRT2 twin_mid 0 0 rppd w=0.5u l=480u

.control
set wr_singlescale
set wr_vecnames
tran 2n 3u 0 5n
wrdata bias_tran.txt v(xvi.vr1) i(vthreshold) v(en) i(vtwin)
* closed-loop response from the OTA's VREF gate to R1
ac dec 40 1e3 1e9
let closed = v(xvi.vr1)/v(vref)
let closed_re = real(closed)
let closed_im = imag(closed)
wrdata bias_ac.txt closed_re closed_im
* power-on with EN already high, judged from VIN reaching its level
alterparam ramp=1
reset
tran 5n 14u 0 10n
wrdata bias_ramp.txt v(vin) v(xvi.vr1) i(vthreshold) v(xvi.mirror_gate) v(xvi.start_sense)
.endc
.end
