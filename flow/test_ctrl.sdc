# Test logic constraints

set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Quantizer code
# upper and lower leave the output flip-flops on clkb, which rises 1.1 to 2.0 ns after clk falls,
# so they are timed from the falling edge with the flip-flop delay added.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {upper lower}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {upper lower}]

# Asynchronous inputs
# rst_n and test_en change at any time. Each enters a two-stage synchroniser (rst_n at its clear
# pins), so both are bounded by a maximum delay in place of their clock relation and carry no hold
# or removal check. The zero input delay only gives them a start.
set_input_delay -clock clk 0.0 [get_ports {rst_n test_en}]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports {rst_n test_en}]
set_false_path -hold -from [get_ports {rst_n test_en}]

# Loop control
# The DAC retiming flip-flops sample loop_open through the hold gating on clkb, at least
# 1.1 ns after clk falls, so loop_open must settle by the falling edge.
set_output_delay -clock clk -clock_fall -max 0.5 [get_ports loop_open]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports loop_open]
set_output_delay -clock clk -max 5.0 [get_ports test_sel]
set_output_delay -clock clk -min 0.0 [get_ports test_sel]

# Tester outputs
set_output_delay -clock clk -max 5.0 [get_ports {tdo tvalid}]
set_output_delay -clock clk -min 0.0 [get_ports {tdo tvalid}]
