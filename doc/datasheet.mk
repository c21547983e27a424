# ============================================================================
# datasheet.mk        records and main curves of the datasheet
# ============================================================================

DATASHEET_RUN     ?= build/signoff/column
DATASHEET_SAMPLES ?= 30
DATASHEET_RECORDS ?= doc/records
DATASHEET_PLOTS   ?= doc/plots

.PHONY: datasheet-plots datasheet-records datasheet-tables

# pictures from the committed records, seconds
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --records $(DATASHEET_RECORDS) --out $(DATASHEET_PLOTS)

# Offset and noise records from a finished `signoff run signoff/column.toml`.
# RUN must name the revision, date and clone, and the netlists simulated.
datasheet-records:
	@test -n "$(RUN)" || { echo 'datasheet-records: RUN="revision, date, clone, netlists" is required' >&2; exit 1; }
	$(PYTHON) tools/datasheet_records.py $(DATASHEET_RUN) --run "$(RUN)" \
	  --samples $(DATASHEET_SAMPLES) --records $(DATASHEET_RECORDS)

# Row tables of the datasheet from a finished check run and a finished
# `make schematic-rows`, side by side
DATASHEET_SCHEMATIC ?= build/signoff/column-schematic
DATASHEET_CORNERS   ?= tt,ss_cold,ff_hot
DATASHEET_REVISION  ?= $(REVISION)
SCHEMATIC_REVISION  ?= $(REVISION)

datasheet-tables:
	$(PYTHON) tools/results_table.py signoff/column.toml --corners $(DATASHEET_CORNERS) \
	  --run extracted=$(DATASHEET_RUN) --revision $(DATASHEET_REVISION) --only-from signoff/column.limits.toml \
	  --csv $(DATASHEET_RECORDS)/rows_specification.csv --rst $(DATASHEET_RECORDS)/rows_specification.rst \
	  --out build/rows_specification.md
	$(PYTHON) tools/results_table.py signoff/column.toml --corners $(DATASHEET_CORNERS) \
	  --run extracted=$(DATASHEET_RUN) --revision $(DATASHEET_REVISION) --except-from signoff/column.limits.toml \
	  --csv $(DATASHEET_RECORDS)/rows_column.csv --rst $(DATASHEET_RECORDS)/rows_column.rst \
	  --out build/rows_column.md
	$(PYTHON) tools/results_table.py signoff/column.toml --corners $(DATASHEET_CORNERS) \
	  --run extracted=$(DATASHEET_RUN) --revision $(DATASHEET_REVISION) \
	  --run schematic=$(DATASHEET_SCHEMATIC) --revision $(SCHEMATIC_REVISION) \
	  --csv $(DATASHEET_RECORDS)/rows_side_by_side.csv --rst $(DATASHEET_RECORDS)/rows_side_by_side.rst \
	  --out build/rows_side_by_side.md
