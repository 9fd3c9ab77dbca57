current_design adc_ctrl

# CLOCK
create_clock -name clk -period 416.67 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISIONS
# phase_gen strobes the comparators a few stages after every clock edge, and
# they decide within about 2.2 ns, so cmp_hi and cmp_lo move 1 to 10 ns after
# either edge.
set decisions [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk -max 10 $decisions
set_input_delay -clock clk -min 1 $decisions
set_input_delay -clock clk -clock_fall -max 10 -add_delay $decisions
set_input_delay -clock clk -clock_fall -min 1 -add_delay $decisions

# RESET
# rst_n is taken as released by a register on the rising edge of clk.
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 1 [get_ports rst_n]

# LEVELS AND CODE
# Each level is read by a phase_gen latch that closes on the opposite edge,
# behind a bridge and two inverters, so 20 ns of that half period is kept for
# them. code and valid get the same budget.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 20 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 -add_delay [all_outputs]
