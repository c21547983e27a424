# ============================================================================
# flow.mk             column logic through the stock OpenROAD flow
# ============================================================================

FLOW_BUILD := build/flow/run

.PHONY: flow
flow:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m tuned_column.flow $(FLOW_BUILD)
