# Mode decoder constraints

current_design mode_decoder

# The decoder has no clock. Its pins are static bits from a configuration register of the host, and
# its outputs set bias switches that settle in microseconds. A virtual clock of 20 ns (a 50 MHz
# register interface) times every path from the pins to the outputs, for setup and hold.
set clk_period 20.0
create_clock -name config_clock -period $clk_period

# Budget the host register and the wiring
# Inputs arrive from 0.1 ns after the edge, below the host register's clock-to-output of about
# 0.12 ns at the fast corner, up to 4 ns after it. Outputs must settle 4 ns before the next edge,
# and their hold time is 0 ns.
set_input_delay -clock config_clock -max 4.0 [all_inputs]
set_input_delay -clock config_clock -min 0.1 [all_inputs]
set_output_delay -clock config_clock -max 4.0 [all_outputs]
set_output_delay -clock config_clock -min 0.0 [all_outputs]

# Drive and load the pins
# 20 fF stands for the route into the analog core and the switch gates of the bank.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
