current_design seq

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]

# rst_n and wide_req are asynchronous and reach only their synchronisers' first stages. They are
# timed against one period to keep those wires short, and never for hold.
set_input_delay -clock clk 0.0 [get_ports {rst_n wide_req}]
set_false_path -hold -from [get_ports {rst_n wide_req}]

# Every output settles within half a period of its launching edge, so the select edges and the
# mid-gap chop edge never overlap at the core. Chop is launched on the falling edge.
set registered [get_ports {hi[*] lo[*] rp[*] rn[*] wide servo_en servo_fast valid}]
set_output_delay -clock clk -max 50.0 $registered
set_output_delay -clock clk -min 0.0 $registered
set_output_delay -clock clk -clock_fall -max 50.0 [get_ports chop]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports chop]
