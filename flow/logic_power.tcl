# -----------------------------------------------------------------------------
# logic_power.tcl    workload power of the routed deskew_ctrl
# -----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Corners and parasitics
define_corners typical slow
read_liberty -corner typical $library/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner slow    $library/sky130_fd_sc_hd__ss_100C_1v60.lib
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# Activity of the tracking window
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD_FILE)

foreach corner {typical slow} {
  report_power -corner $corner -digits 6 -format json > $::env(POWER_DIR)/report_$corner.json
}
