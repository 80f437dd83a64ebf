source /opt/signoff/sdc.tcl

# CLOCK
set period 200
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set comparator_inputs [get_ports {cmp_a cmp_b}]
set frame_inputs [get_ports {rst_n trim_start sym_end}]
set frame_outputs [get_ports {trim_done trim_ok}]
set code_outputs [get_ports {code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $frame_inputs
# Each comparator ends in a transistor-level NAND SR latch, which a nand2_1 stands for.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $comparator_inputs
# The sink's widest switch gate (4/0.15 um) and the wire into dt_core.
set_load 0.02 $code_outputs
set_load 0.01 $frame_outputs

# PORT BUDGETS
set outside [at_mean_arrival clk]

# The latches are valid 70 ns into chip 128 and cannot move before clk_cmp rises 20 ns into it.
set_input_delay {*}$outside -max 70 $comparator_inputs
set_input_delay {*}$outside -min 20 $comparator_inputs
# The frame logic runs on the same clock and is given a fifth of the chip each way. It also
# releases rst_n on the clock, so rst_n is timed for recovery and removal.
set_input_delay {*}$outside -max 40 $frame_inputs
set_input_delay {*}$outside -min 0 $frame_inputs

# A new code must reach the sink's switches 20 ns into chip 129, which leaves the rest of the
# reset chip for the tails to settle.
set_output_delay {*}$outside -max 180 $code_outputs
set_output_delay {*}$outside -min 0 $code_outputs
set_output_delay {*}$outside -max 40 $frame_outputs
set_output_delay {*}$outside -min 0 $frame_outputs
