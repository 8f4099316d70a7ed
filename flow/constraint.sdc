# Timing constraints of thrim_ctl
current_design thrim_ctl

set clock_period 20.0
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Port drive, and G's load of a level shifter input and its wire
set_driving_cell -lib_cell sg13g2_buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_input_delay $io_delay -clock clk [get_ports {TRIM[*] RST_N}]
set_output_delay $io_delay -clock clk [get_ports {G[*]}]

# TRIM is asynchronous to CLK. Its crossing into the first synchroniser stage is not timed,
# while its path to G through the Gray gates, used while tracking, keeps the port delays.
set_false_path -from [get_ports {TRIM[*]}] -to [get_cells {trim_meta*}]

# RST_N is asynchronous and reaches only the reset synchroniser, whose release is timed
set_false_path -from [get_ports RST_N]
