current_design sequencer

set period 12.0
set io_share 0.2

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set data_inputs [get_ports {RST_N CSB WEB SPEED ADDR[*] DIN[*]}]
set_input_delay -max [expr {$period * $io_share}] -clock clk $data_inputs

# The register that drives these pins is not known, so hold is checked as if it
# switched at the clock edge itself. The buf_2 driving cell still adds its own delay.
set_input_delay -min 0.0 -clock clk $data_inputs

# RDONE is launched by the replica from this clock edge. It cannot rise before the
# wordline has opened, and it has fallen well before the next edge.
set_input_delay -min 1.0 -clock clk [get_ports RDONE]
set_input_delay -max [expr {$period * 0.6}] -clock clk [get_ports RDONE]

# OUTPUTS
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
