Emrip mode window: the V-I converter, power stage and mode comparator with EAOUT ramped slowly
.param vhigh=1.05 vlow=0.6 tfloor=10u tramp=60u

* Tighten reltol, because two mismatch samples stopped on "timestep too small" at the
* rising mode edge with the project's 1e-3
.option reltol=1e-4

* cell, logic rail and reference as in the fixture
Vcell cell 0 {vdd}
Rcell cell vin 1
Ccell vin 0 100n
Vlogic vlogic_source 0 {vlogic}
Rlogic vlogic_source vlogic 1
Clogic vlogic 0 10n
Vref vref_source 0 0.3
Rref vref_source vref 10k
Cref vref 0 1p

* enable through 50 ohm with a 1 ns edge
Ven en_source 0 pwl(0 0 10n 0 11n {vlogic})
Ren en_source en 50

* blocks under test
* The phases rest in PH1, so S2's gate sits on NDRV and the rails carry no switching charge.
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n ref_n ref_p vref ib_mode vi_converter
XMC vin 0 vlogic ena ndrv_f ref_n ib_mode linear linear_v mode_comparator
XPS vin 0 vout vlogic ena linear_v ph1 ph2 isum_p isum_n ready ref_n ref_p ndrv_f pdrv_f power_stage
Vph1 ph1 0 pwl(0 0 10n 0 11n {vlogic})
Vph2 ph2 0 0

* VOUT held at 2.2 V through 10 ohm
Vhold hold 0 2.2
Rhold hold vout 10

* EAOUT: slow ramp down through the rising threshold, then back up through the falling one
* The source is held high first, so the skip-mode clamp holds EAOUT and the floor is read.
* Hold it for 10 us, because the P floor loop was still moving 3 to 7 mV between 3 and 4 us
* at ss_cold and ff_hot and settles about 7 us after enable.
Vea ea_source 0 pwl(0 {vhigh} {tfloor} {vhigh} {tfloor + tramp} {vlow} {tfloor + 2*tramp} {vhigh})
Rea ea_source eaout 100k
* the amplifier's compensation branch, as in the error amplifier
XRC eaout ea_comp 0 rppd w=0.5u l=885u
XCC ea_comp 0 cap_cmim w=25.8u l=25.8u

* bias diodes of the error amplifier and the skip comparator
XMBEA ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=1u
XMBSK ib_skip ib_skip vin vin sg13_hv_pmos w=8u l=1u ng=2

* wire loads between the blocks, and the controller's input on LINEAR
Cw_isum_n isum_n 0 5f
Cw_isum_p isum_p 0 5f
Cw_ref_n ref_n 0 5f
Cw_ref_p ref_p 0 5f
Cw_ndrv_f ndrv_f 0 5f
Cw_pdrv_f pdrv_f 0 5f
Cload linear 0 5f

.control
set wr_singlescale
set wr_vecnames
* Hold steps to 10 ns. With 50 ns steps one step took in the whole mode edge, as LINEAR_V, the
* chain currents, the buffer tails and the floor presets all switch, and Newton never converged
* again at tt and ff_hot.
tran 10n 130u 0 10n
wrdata window.txt v(ndrv_f) v(xps.ndrv_rep) v(pdrv_f) v(xps.pdrv_rep) v(vin) v(linear_v) v(eaout) v(linear)
.endc
.end
