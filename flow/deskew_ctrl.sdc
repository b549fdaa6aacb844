# -----------------------------------------------------------------------------
# deskew_ctrl.sdc    CLKDIV constraints of the logic
# -----------------------------------------------------------------------------

# CLKDIV at 800 MHz SCLK
set period      10.0
set port_delay  2.0
set async_bound 2.0

create_clock -name clkdiv -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clkdiv]

# Ports
set async_inputs [get_ports {rst_n update_en early judge mon_early mon_late}]
set sync_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_write}]

set_input_delay  $port_delay -clock clkdiv $sync_inputs
set_output_delay $port_delay -clock clkdiv [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# EARLY, JUDGE and the monitor flags change on REF edges, and update_en and
# rst_n on the host's clock, so each reaches its synchroniser's first stage at
# any phase of CLKDIV. Their paths get a bound in place of setup and no hold
# check, which leaves the synchroniser most of a period to settle. rst_n also
# clears the register flops, which the host does not write in its release cycle.
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
