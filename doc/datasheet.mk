# ============================================================================
# datasheet.mk        records and main curves of the datasheet
# ============================================================================

DATASHEET_RUN     ?= build/signoff/column
DATASHEET_SAMPLES ?= 30
DATASHEET_RECORDS ?= doc/records
DATASHEET_PLOTS   ?= doc/plots

.PHONY: datasheet-plots datasheet-records

# pictures from the committed records, seconds
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --records $(DATASHEET_RECORDS) --out $(DATASHEET_PLOTS)

# Offset and noise records from a finished `signoff run signoff/column.toml`.
# RUN must name the revision, date and clone, and the netlists simulated.
datasheet-records:
	@test -n "$(RUN)" || { echo 'datasheet-records: RUN="revision, date, clone, netlists" is required' >&2; exit 1; }
	$(PYTHON) tools/datasheet_records.py $(DATASHEET_RUN) --run "$(RUN)" \
	  --samples $(DATASHEET_SAMPLES) --records $(DATASHEET_RECORDS)
