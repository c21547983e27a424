# ============================================================================
# model.mk            transfer and code spread records from the model
# ============================================================================

TRANSFER_CORNERS := tt ss_cold ff_hot
TRANSFER_SAMPLES := 30
TRANSFER_JOBS    ?= 2
TRANSFER_CONFIG  ?= records/column.toml
TRANSFER_BUILD   ?= build/transfer

.PHONY: transfer

# ----------------------------------------------------------------------------
# Transfer curve, DNL, INL and mid-scale code spread
# ----------------------------------------------------------------------------
# The nominal run of each corner sweeps the light over every code, and each
# mismatch sample converts one mid-scale line. The samples need a row on
# model.mid_code with samples = 30 in the configuration.
transfer: netlists logic layout merged
	@rm -rf $(TRANSFER_BUILD)
	@mkdir -p $(TRANSFER_BUILD)
	@for corner in $(TRANSFER_CORNERS); do \
	  TUNED_COLUMN_MODEL_RECORDS=1 signoff sim $(TRANSFER_CONFIG) model --corner $$corner \
	    --samples $(TRANSFER_SAMPLES) -j $(TRANSFER_JOBS) --out $(TRANSFER_BUILD)/$$corner \
	    > $(TRANSFER_BUILD)/$$corner.log 2>&1 || exit 1; \
	done
	$(PYTHON) tools/transfer.py $(TRANSFER_BUILD) doc/records $(REVISION)
