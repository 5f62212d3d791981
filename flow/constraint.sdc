# Sinc3 decimator constraints

source /opt/signoff/sdc.tcl

set period 15.625

create_clock -name clk -period $period [get_ports clk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The retiming flip-flop changes DOUT on the falling edge, half a period before the decimator samples it.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max 1.0 [get_ports dout]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports dout]

# Budget the reset and the outputs
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
