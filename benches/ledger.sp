Emrip supply ledger: current of each block at one load
* benches/post/ledger_run.py runs this deck after metering the power stage's VMAX groups and S4,
* and puts their meters in place of LEDGER_PROBES.
.param iload=0
.param en_initial=0 ten=20n
* At no load a skip period lasts about 15 us, so the window must be long enough for two
.param tstop={iload < 5e-6 ? 40u : 6u}
.include circuit/emrip.spice
.include benches/fixture.spice
.include benches/running_pump.spice
XEMRIP vin_ea vin_vi vin_mc vin_sc vin_ps vlogic_vi vlogic_mc vlogic_sc vlogic_ps vlogic_ctl
+ 0 vout vref clk en linear divider_top emrip_open

* meters on every block's supply pins and on the divider
Vm_div vout divider_top 0
Vm_ea vin vin_ea 0
Vm_vi vin vin_vi 0
Vm_mc vin vin_mc 0
Vm_sc vin vin_sc 0
Vm_ps vin vin_ps 0
Vml_vi vlogic vlogic_vi 0
Vml_mc vlogic vlogic_mc 0
Vml_sc vlogic vlogic_sc 0
Vml_ps vlogic vlogic_ps 0
Vml_ctl vlogic vlogic_ctl 0

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

.param vout_initial=2.195 eaout_initial={0.845 - 550*iload}
.include benches/initial_state.spice
.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ledger.txt v(vout) v(clk) v(vin) v(linear) v(xemrip.ph2) i(vmeter) i(vcell) i(vlogic) i(vm_div) LEDGER_PROBES i(vm_ea) i(vm_vi) i(vm_mc) i(vm_sc) i(vm_ps) i(vml_vi) i(vml_mc) i(vml_sc) i(vml_ps) i(vml_ctl)
.endc
.end
