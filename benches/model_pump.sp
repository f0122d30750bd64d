Emrip model: the transistor pump at 100 uA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param iload=1e-4
.param en_initial=0 ten=20n

* top level with the controller's co-simulation, written beside this deck with $ROOT set
.include emrip.spice
.include $ROOT/benches/fixture.spice
XEMRIP vin 0 vout vlogic vref clk en linear emrip

* no load while the pump starts
Iload vload 0 pwl(0 0 2.5u 0 2.51u {iload})

* Start near the linear-mode level, as the regulation testbench does
.param vout_initial=2.195 eaout_initial={0.845 - 550*iload}
.include $ROOT/benches/initial_state.spice

* Run 1.5 us of settling after the load edge and a 1.5 us window, and 2 us more if the
* window's halves still differ by over 1 mV
.tran 1n 7.5u 0 2n

.control
set wr_singlescale
set wr_vecnames
stop when time > 5.5e-6
run
meas tran first_half avg v(vout) from=4.01e-6 to=4.755e-6
meas tran second_half avg v(vout) from=4.755e-6 to=5.5e-6
let change = abs(second_half - first_half)
if change > 1e-3
  echo "model pump: the window still moves, running 2 us more"
  delete all
  resume
end
wrdata model_pump.txt v(vout) v(clk) v(linear) v(xemrip.ph2) i(vmeter) v(xemrip.eaout)
.endc
.end
