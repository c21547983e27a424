# ============================================================================
# synth.tcl        column logic to sky130_fd_sc_hd cells
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/logic

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top column_logic rtl/clock_gate.sv rtl/column_logic.sv

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
synth -top column_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Constants become tie cells and direct port aliases become buffers, because the
# SPICE netlist can give one net only one port name.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
check -assert
tee -o $output/column_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr $output/column_logic.v
write_json $output/column_logic.json
