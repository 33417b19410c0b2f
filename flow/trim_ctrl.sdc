# Trim register: tester serial port
current_design trim_ctrl

set clk_period 20.0
create_clock -name tester_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks tester_clock]

# The tester changes sdi, load and rst_n within 2 ns after the falling clock edge and
# samples sdo 4 ns ahead of the rising one. Reset is released between edges, so its
# recovery and removal are timed like data.
set_input_delay -clock tester_clock -clock_fall -max 2.0 [get_ports {sdi load rst_n}]
set_input_delay -clock tester_clock -clock_fall -min 0.0 [get_ports {sdi load rst_n}]
set_output_delay -clock tester_clock -max 4.0 [get_ports {sdo trim[*]}]
set_output_delay -clock tester_clock -min 0.0 [get_ports {sdo trim[*]}]

# Pad buffer in, switch drivers of the array out
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {sdi load rst_n}]
set_load 0.02 [all_outputs]

# OpenSTA takes one of -early and -late per command
set_timing_derate -early 0.95
set_timing_derate -late 1.05
