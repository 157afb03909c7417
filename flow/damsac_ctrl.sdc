# ----------------------------------------------------------------------------
# damsac_ctrl.sdc   clock, port delays and derates of the controller
# ----------------------------------------------------------------------------

set clk_period 2500.0
set budget [expr {0.2 * $clk_period}]

set phases [get_ports {pre phi_s az ug attach conv phi_1 phi_2 phi_2a phi_2s strobe}]
set status [get_ports {code[*] valid}]

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs
# comp is the latch output, which resolves after the falling edge that
# strobes it and is taken at the next rising edge, so it is timed from the
# falling edge with the latch's decision time and the phase driver's delay.
set_input_delay -clock clk -max $budget [get_ports {rst_n bits[*]}]
set_input_delay -clock clk -min 0.0     [get_ports {rst_n bits[*]}]
set_input_delay -clock clk -clock_fall -max 200.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n comp bits[*]}]

# Outputs
# The phases change at both edges, so each edge gets the same budget.
set_output_delay -clock clk -max $budget $status
set_output_delay -clock clk -min 0.0     $status
set_output_delay -clock clk -max $budget $phases
set_output_delay -clock clk -min 0.0     $phases
set_output_delay -clock clk -clock_fall -max $budget $phases -add_delay
set_output_delay -clock clk -clock_fall -min 0.0     $phases -add_delay
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
