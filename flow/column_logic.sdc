# ============================================================================
# column_logic.sdc    timing constraints of the column logic
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The gated clocks (sequence_clk, code_clk) need no clocks of their own,
# because OpenSTA carries clk through the clock gates and the tree is built
# below each of them.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
} else {
    set_clock_transition 0.15 [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# The count bus runs the width of the array from the shared counter, so it
# arrives through a bus repeater. The comparator's first synchroniser stage
# is a dfxtp_1 placed beside the logic.
set count_inputs    [get_ports {count[*]}]
set control_inputs  [get_ports {rst_n start exposure[*]}]
set sample_input    [get_ports cmp_s1]
set switch_outputs  [get_ports {sel rst clamp park probe convert strobe}]
set readout_outputs [get_ports {code[*] valid over}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4    -pin X $count_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1  -pin Q $sample_input

# Switch outputs load a switch gate of the column or an input of the ramp
# generator (about 10 fF with its wire). Readout outputs load a register
# input across the array's readout channel.
set_load 0.010 $switch_outputs
set_load 0.020 $readout_outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers, which is the
# port itself before the tree and a reference register after it.
set outside [at_mean_arrival clk]

# count is launched by the shared counter on the rising edge of clk and
# crosses the array, so a fifth of the period is allowed. Its earliest change
# is the counter's clock-to-output delay with no wire.
set_input_delay {*}$outside -max 20.0 $count_inputs
set_input_delay {*}$outside -min  0.3 $count_inputs

# The controller also launches on the rising edge of clk and sits at the
# array edge. rst_n must be released by the controller on the rising edge of
# clk, so recovery and removal are timed against the same budget.
set_input_delay {*}$outside -max 20.0 $control_inputs
set_input_delay {*}$outside -min  0.3 $control_inputs

# cmp_s1 comes from the dfxtp_1 beside the logic, clocked by clk ahead of the
# tree. Its clock-to-output delay at the slow corner stays under 2 ns. It is
# sampled by cmp_sync on the falling edge, so its setup and hold checks are
# half a period apart and need no exception.
set_input_delay {*}$outside -max  2.0 $sample_input
set_input_delay {*}$outside -min  0.2 $sample_input

# The column's switches and the ramp generator are not clocked, but they
# must settle well within a clock, so a fifth of the period is reserved for
# them outside the logic.
set_output_delay {*}$outside -max 20.0 $switch_outputs
set_output_delay {*}$outside -min  0.0 $switch_outputs

# The readout register samples on clk at the far side of the readout channel.
set_output_delay {*}$outside -max 20.0 $readout_outputs
set_output_delay {*}$outside -min  0.0 $readout_outputs
