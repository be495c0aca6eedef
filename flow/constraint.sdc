current_design lna_ctrl

set period 31.25

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each output drives an lna pin: en takes about 37 fF (ctrl_cosim bench), the rest of its own
# wire and gates, so 40 fF on every output
set_load 0.04 [all_outputs]

# rst_n and ready meet the microcontroller's registers on clk, and a third of the period is
# given to the far register's clock-to-output or setup and the wires across the die
# en and the steering lines go to the lna, which has no clock, and the same budget keeps their
# skew far under the make-to-break count
set_input_delay -max 10.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]
set_output_delay -max 10.0 -clock clk [get_ports {ready en to_out[*] to_dump[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {ready en to_out[*] to_dump[*]}]

# asynchronous inputs
set async_inputs [get_ports {rx_on gain_code[*]}]
set_input_delay 0.0 -clock clk $async_inputs
# rx_on and gain_code come from another clock domain into two-flop synchronisers, so no hold
# check applies to them
set_false_path -hold -from $async_inputs
# their wires are bounded to a third of the period, so that the two gain_code bits never land
# more than one clock apart and the two-clock hold in the logic still covers their skew
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
