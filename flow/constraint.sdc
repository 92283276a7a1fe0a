# ==============================================================================
# constraint.sdc   timing constraints of the calibration sequencer
# ==============================================================================
# 50 MHz on clk with 5 % derates. Port budgets count from the mean clock
# arrival at the registers once the tree is built (/opt/signoff/sdc.tcl); the
# flow sources this file again after CTS with ::clock_tree_built set.

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Every cell and net delay, data and clock, 5 % either way.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers, loads
# The comparators, the reset and the offset word come from the chip's own
# logic: a small buffer drives each input, clk included. The outputs drive
# the DAC input inverters and the hit gate, a few fF plus wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# thr_offset is a register word in the clk domain. rst_n asserts at any time,
# but the block has no reset synchroniser, so its release must come
# synchronous to clk from outside: the delay keeps recovery and removal timed.
set sync_inputs [get_ports {thr_offset[*] rst_n}]
set_input_delay {*}$outside -max 4.0 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ---------------------------------------------------------------- asynchronous inputs
# amp and zc are comparator outputs with no phase to clk, each into a two-flop
# synchroniser. The input delay only names their clock for check_setup, at
# the port, so that the bound below counts from the pin.
# Exception: a 2 ns bound from the pin to the first stage, with
# the clock's latency ignored, keeps that wire short, since no clock edge times it.
set async_inputs [get_ports {amp zc}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
# Exception: no hold check on them, since they change at any time and the
# synchroniser, not timing, deals with a change near the edge.
set_false_path -hold -from $async_inputs
