current_design gemsig_ctrl

# modulator clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# comparator decisions
# the comparators fire after CLK falls and their SR latches hold the code
# through the next rising edge, so cmp settles 45 ns ahead of that edge and
# moves no earlier than 50 ns after the one before
set_input_delay -clock clk -max 55 [get_ports {cmp[*]}]
set_input_delay -clock clk -min 50 [get_ports {cmp[*]}]

# reset
# rst_n clears the synchronizer asynchronously and is released through it,
# so it keeps the recovery check of one period and loses the removal check
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trim, cal and output word
# the transistor buffers behind them expect a settled level 10 ns after the
# rising edge
set_output_delay -clock clk -max 90 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
