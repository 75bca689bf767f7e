current_design fq_trim_sar

# CLOCK
# The tester runs tclk at 100 kHz (10 us). It is constrained at 100 ns, a hundred times
# tighter, so that a slow path shows in the slack long before it could reach the tester.
set clk_period 100.0
set tester_guard 100.0
create_clock -name tclk -period $clk_period [get_ports tclk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Every pin passes a buf_1 on the way in and drives a buf_2 and an inv_2 on the way out.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TESTER INPUTS
# tmode and trst_n move at least 100 ns from a rising tclk edge, so they arrive no
# earlier than 100 ns after one edge (hold, removal) and no later than 100 ns before
# the next (setup, recovery). Both also reach the clear pins through restart, and
# those recovery and removal checks stay in.
set_input_delay -clock tclk -max [expr {$clk_period - $tester_guard}] [get_ports {tmode trst_n}]
set_input_delay -clock tclk -min $tester_guard [get_ports {tmode trst_n}]

# COMPARATOR AND CONFIGURATION
# cmp can start to move as soon as the DAC steps after an edge, so it has no hold
# credit. code_in only reaches code through the mux.
set_input_delay -clock tclk -max 0.0 [get_ports {cmp code_in[*]}]
set_input_delay -clock tclk -min 0.0 [get_ports {cmp code_in[*]}]

# OUTPUTS
# The DAC and the tester read the outputs microseconds later, so the outputs only
# have to settle within the constrained period.
set_output_delay -clock tclk -max 0.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]
