create_clock -name CLK -period 20 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# macro side
# The macro takes CS, WE, A and D with 1 ns of setup and 0.5 ns of hold around CLK rising, and
# its level controls are held to the same window. Q is valid within the specification's 6 ns
# access time and holds until the next read.
set macro_outputs [get_ports {cs we a[*] d[*] pwr_en clear margin_en margin_pol wl_all}]
set_input_delay {*}$outside -max 6.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]
set_output_delay {*}$outside -max 1.0 $macro_outputs
set_output_delay {*}$outside -min -0.5 $macro_outputs

# READY and MID are asynchronous and pass two-flop synchronisers, so they keep one period
# as a bound and no hold check. The zero input delay only ties them to CLK.
set_input_delay {*}$outside 0.0 [get_ports {ready mid}]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {ready mid}]
set_false_path -hold -from [get_ports {ready mid}]

# host side, 40% of the period each way; the host releases rst_n synchronously to clk
set host_inputs [get_ports {rst_n start row_select[*]}]
set host_outputs [get_ports {busy done reference_word[*] flag_word[*]}]
set_input_delay {*}$outside -max 8.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 8.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
