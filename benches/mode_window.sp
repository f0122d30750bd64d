Emrip mode window: the V-I converter and the mode comparator with EAOUT ramped slowly
.param vhigh=1.05 vlow=0.6 tfloor=4u tramp=60u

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

* blocks under test, I_SUM read through Vsense
XVI vin 0 vlogic en linear_v eaout ena ib_ea ib_skip isum_p isum_n isum_m_vi iref_m vref vi_converter
XMC vin 0 vlogic ena isum_m iref_m linear linear_v mode_comparator
Vsense isum_m isum_m_vi 0

* EAOUT: slow ramp down through the rising threshold, then back up through the falling one
* The source is held high first, so the skip-mode clamp holds EAOUT and the floor is read.
Vea ea_source 0 pwl(0 {vhigh} {tfloor} {vhigh} {tfloor + tramp} {vlow} {tfloor + 2*tramp} {vhigh})
Rea ea_source eaout 100k
* the amplifier's compensation branch, as in the error amplifier
XRC eaout ea_comp 0 rppd w=0.5u l=885u
XCC ea_comp 0 cap_cmim w=25.8u l=25.8u

* power stage replica branches behind ISUM_P and ISUM_N
XMRP pdrv_rep pdrv_rep vin vin sg13_hv_pmos w=4u l=0.4u
XRP pdrv_rep isum_p 0 rppd w=0.5u l=480u
XRN isum_n ndrv_rep 0 rppd w=0.5u l=480u
XMRN ndrv_rep ndrv_rep 0 0 sg13_hv_nmos w=2u l=0.45u

* bias diodes of the error amplifier and the skip comparator
XMBEA ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=1u
XMBSK ib_skip ib_skip vin vin sg13_hv_pmos w=8u l=1u ng=2

* controller input load on LINEAR
Cload linear 0 5f

.control
set wr_singlescale
set wr_vecnames
* Hold steps to 10 ns, because with 50 ns a mismatch sample stopped on "timestep too small" at a
* mode change, while both steering switches were off
tran 10n 124u 0 10n
wrdata window.txt i(vsense) v(linear_v) v(eaout) v(linear)
.endc
.end
