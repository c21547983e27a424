# ============================================================================
# Makefile            build, simulate and sign off the readout column
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CORNER    ?= tt

# revision that the records are made from; name the clone's revision when a
# record is written from a run made elsewhere
REVISION  ?= $(shell git rev-parse --short HEAD)

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic layout merged convert check test signoff pending clean \
        trim-curve trim-load power-whole layout-plots crossings schematic-rows \
        thick-oxide

all: netlists logic convert

# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs its user folder, and an in-memory undo buffer when runs overlap
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) $<
	@test -s $@

include rtl/logic.mk
include doc/datasheet.mk
include flow/flow.mk
include model/model.mk

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each script draws one block and writes its GDS into the folder it runs in.
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUTS        := $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_SCRIPTS))
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# The kit's KLayout deck that the sign-off command runs holds no spacing of
# thin diffusion to the thick-oxide marker; this check stands in for it.
thick-oxide: layout
	$(PYTHON) tools/thick_oxide.py $(LAYOUTS)

# kit colours, drawing layers only
layout-plots: layout
	@for gds in $(LAYOUTS); do \
	  PDK_ROOT=$(PDK_ROOT) $(PYTHON) tools/layout_png.py $$gds doc/plots/$$(basename $$gds .gds).png || exit 1; \
	done

# The comparator's 300 bias units are merged into two devices for simulation.
MERGED := build/merged/comparator.spice

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice tuned_column/units.py
	@mkdir -p $(@D)
	signoff extract -D merged= --to build/extracted signoff/$*.toml $*
	$(PYTHON) -m tuned_column.units build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Main job: one line of each kind through the whole column
# ----------------------------------------------------------------------------
convert: netlists logic layout merged
	signoff sim signoff/column.toml convert --corner $(CORNER)

# ----------------------------------------------------------------------------
# Records outside the check
# ----------------------------------------------------------------------------
TRIM_CORNERS := tt ss_cold ff_hot

TRIM_PARTS   := 0-15 16-31

# offset against every trim code, nominal devices, at each corner, in two
# parts a corner so that each run stays within the trim bench's minutes
trim-curve: netlists logic layout merged
	@rm -rf build/trim_curve
	@for corner in $(TRIM_CORNERS); do for part in $(TRIM_PARTS); do \
	  TUNED_COLUMN_CURVE=$$part signoff sim records/column.toml trim --corner $$corner \
	    --samples 0 -j 1 --out build/trim_curve/$$corner/$$part > build/trim_curve_$${corner}_$$part.log 2>&1 & \
	done; done; wait
	$(PYTHON) tools/trim_curve.py build/trim_curve doc/records/trim_curve.csv doc/plots/trim_curve.png $(REVISION)

TRIM_LOAD_CODES := $(shell seq -s, 0 31)

# outb load and decision delay at every trim code at one corner, two codes
# at a time
trim-load: netlists logic layout merged
	@rm -rf build/trim_load
	signoff sim records/trim_load.toml trim_load --corner $(CORNER) --at code=$(TRIM_LOAD_CODES) \
	  -j 2 --out build/trim_load > build/trim_load.log 2>&1 || { tail -5 build/trim_load.log; exit 1; }
	$(PYTHON) -m tuned_column.load build/trim_load/spec/trim_load doc/records/trim_load.csv --corner $(CORNER) \
	  --revision $(REVISION)

# shortest bench of each block at the crossings, one core per crossing
CROSSINGS        := ss_cold_low,sf_cold_low,ff_hot_low,ff_hot_high
CROSSING_BENCHES := linearity decision gain trim noise convert
comma            := ,
empty            :=
space            := $(empty) $(empty)
CROSSING_FOLDERS := $(subst $(space),$(comma),$(addprefix build/crossings/,$(CROSSING_BENCHES)))

crossings: netlists logic layout merged
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSINGS) -j 4 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	done; \
	$(PYTHON) tools/results_table.py signoff/crossings.toml --corners $(CROSSINGS) \
	  --run crossings=$(CROSSING_FOLDERS) --revision $(REVISION) --out build/crossings/table.md \
	  --csv doc/records/crossings.csv --rst doc/records/crossings.rst || status=1; \
	exit $$status

# every row of the check with every drawn block as its schematic, for the
# side-by-side record of schematic and extracted figures; as long as the check
schematic-rows: netlists logic
	$(PYTHON) tools/schematic_config.py signoff/column.toml build/schematic/column.toml
	signoff run build/schematic/column.toml --only spec

# kit-cell logic over a whole conversion, about two hours on one core (9
# minutes of it cover the 8.1 us window of the check's power bench)
power-whole: netlists logic layout merged
	TUNED_COLUMN_WHOLE_CONVERSION=1 signoff sim records/column.toml power --corner tt --out build/power_whole

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict is kept.
# The crossings are a record run outside the check, so they are skipped.
signoff: netlists logic layout merged
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; */crossings.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending | grep -v '^$$'

check: test thick-oxide signoff

clean:
	rm -rf build
