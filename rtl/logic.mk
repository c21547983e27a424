# ============================================================================
# logic.mk            column logic: Icarus image and kit-cell netlist
# ============================================================================

LOGIC_RTL   := rtl/clock_gate.sv rtl/column_logic.sv
LOGIC_BUILD := build/logic
KIT_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/column_logic_cosim.vvp $(LOGIC_BUILD)/column_logic.spice

# ----------------------------------------------------------------------------
# Co-simulation image for d_cosim
# ----------------------------------------------------------------------------
$(LOGIC_BUILD)/column_logic_cosim.vvp: $(LOGIC_RTL) benches/column_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_logic_cosim -o $@ $^

# ----------------------------------------------------------------------------
# Synthesis and SPICE netlist
# ----------------------------------------------------------------------------
# ABC can hang when TMPDIR is long, so it gets /tmp.
$(LOGIC_BUILD)/column_logic.json $(LOGIC_BUILD)/column_logic.v &: $(LOGIC_RTL) rtl/synth.tcl
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) yosys -q -l $(LOGIC_BUILD)/synth.log -c rtl/synth.tcl

$(LOGIC_BUILD)/column_logic.spice: $(LOGIC_BUILD)/column_logic.json tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py $< $(KIT_CELLS) $@ --counts $(LOGIC_BUILD)/column_logic.counts
