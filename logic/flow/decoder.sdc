# ============================================================================
# decoder.sdc    decoder constraints for the OpenROAD flow
# ============================================================================

current_design decoder

# ----------------------------------------------------------------------------
# Load strobe
# ----------------------------------------------------------------------------

set period 10.0

create_clock -name load -period $period [get_ports load]
set_clock_uncertainty -setup 0.2  [get_clocks load]
set_clock_uncertainty -hold  0.05 [get_clocks load]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set port_budget [expr {0.2 * $period}]
set data_inputs [get_ports {code[*] test[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  $port_budget -clock load $data_inputs
set_output_delay $port_budget -clock load [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# reset_n is released while load is idle, so its removal against load is not
# checked. Its delay to the registers is still bounded to half a period.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports reset_n]
set_false_path -hold -from [get_ports reset_n]
