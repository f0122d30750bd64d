# Emrip controller power at one corner

foreach library $::env(CORNER_LIB) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Annotate every net from the routed netlist's simulation
read_vcd -scope power_tb/dut $::env(POWER_VCD)
report_power -digits 6
