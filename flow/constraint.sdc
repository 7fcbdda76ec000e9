# nilshape_ctrl at the 32 MHz bench clock
current_design nilshape_ctrl

set clock_period 31.25
create_clock -name clk -period $clock_period [get_ports clk]

# Boundary
# Every port meets a kit buffer (sg13g2_buf_2) at the analog top.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {dec rst_n}]
set_load 0.01 [all_outputs]

# The comparator is clocked on the rising edge and has 12 ns to resolve.
# Its decision is registered on the falling edge.
set_input_delay 12.0 -clock clk [get_ports dec]

# RST_N is asynchronous and goes through the two-stage synchroniser.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The DAC moves on the falling edge and is given 14 ns to settle before the
# next comparator clock, so UP and DN must leave the logic within 1.625 ns.
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_output_delay 14.0 -clock clk [get_ports {up[*] dn[*]}]

# 5% on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
