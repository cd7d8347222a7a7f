# stated conditions
set clock_period 10.0
set input_transition 0.1
set output_load 0.005
set reset_arrival 0.5
set reset_pulse_width 0.5

# A library in other units warns here, and the warning fails the pass.
set_units -time ns -capacitance pF

create_clock -name clk -period $clock_period [get_ports clk]
# The clock is ideal, so it is given the inputs' transition at each flop; without it OpenSTA
# looks the checks up at a clock slew of 0, below the tables' first index.
set_clock_transition $input_transition [get_clocks clk]
# reset_n is released half a nanosecond after the clock edge, as from a reset
# synchroniser on clk, so that the removal check runs close to its limit.
set_input_delay $reset_arrival -clock clk [get_ports reset_n]
set_input_transition $input_transition [all_inputs]
set_load $output_load [all_outputs]
