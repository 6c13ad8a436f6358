current_design dq_requant

# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# FLASH CODE AND RESET
# THERM is settled within 6.5 ns of the rising edge at the slow corner. Its earliest change
# moves with the flash's reset delay, which is shortest with fast devices and cold, so hold is
# timed against the edge itself. The reset is given the same window, so that its release is
# timed for recovery and removal at both edges.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {therm[*] rst_n}]
set_input_delay -clock clk -min 0 [get_ports {therm[*] rst_n}]
set_input_delay -clock clk -max 6.5 [get_ports {therm[*] rst_n}]

# OUTER DECISION
# dac_tri registers OUT_P/Z/N on the falling edge, so they are timed to that edge with the
# setup and hold of its flip-flops.
set outer [get_ports {out_p out_z out_n}]
set_output_delay -clock clk -clock_fall -max 0.3 $outer
set_output_delay -clock clk -clock_fall -min -0.2 $outer

# INNER AND CORRECTION CONTROLS, CHOP BITS
# Registered on the falling edge here and driving the DAC switches and the comparators' cross
# switches directly, so each must arrive within 2 ns of the edge that launched it.
set controls [get_ports {inner_t[*] corr_p[*] corr_z[*] corr_n[*] code[*] chop[*]}]
set_output_delay -clock clk -clock_fall -max 29.25 $controls
set_output_delay -clock clk -clock_fall -min 0 $controls

set_load 0.01 [all_outputs]
