# sequencer: timing constraints at 200 MHz, both clock edges used
source /opt/signoff/sdc.tcl

# clock: 200 MHz from the chip's PLL; 0.1 ns of its jitter against setup, 0.05 ns against hold
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# environment: the chip's logic drives the inputs through a buf_2; each output drives the
# column's line buffer (buf_2, 2.4 fF) over about 150 um of met2 (17 fF)
set inputs [get_ports {rst_n mode run}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 $outputs
set_max_transition 1.0 [current_design]

# port budgets, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# inputs: rst_n comes from the chip's reset synchroniser and mode, run from its control
# registers, all on the rising edge of clk: clock-to-output and wiring take 0.2 .. 1.0 ns
# (mode and run pass two-flop synchronisers as well)
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs

# outputs: the line buffer (0.5 ns at ss_n40C_1v60) and the level shifter follow; each edge
# must reach the shifter within the half cycle it was launched in, so the budget counts
# against both clock edges
set_output_delay {*}$outside -max 0.5 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -max 0.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 $outputs
