# ============================================================================
# Makefile            build, simulate and sign off the readout column
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON    ?= python3
CORNER    ?= tt

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic layout convert check test signoff pending clean \
        trim-curve power-whole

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

# ----------------------------------------------------------------------------
# Main job: one line of each kind through the whole column
# ----------------------------------------------------------------------------
convert: netlists logic
	signoff sim signoff/column.toml convert --corner $(CORNER)

# ----------------------------------------------------------------------------
# Records outside the check
# ----------------------------------------------------------------------------
TRIM_CORNERS := tt ss_cold ff_hot

# offset against every trim code, nominal devices, at each corner
trim-curve: netlists logic layout
	@for corner in $(TRIM_CORNERS); do \
	  TUNED_COLUMN_CURVE=1 signoff sim signoff/column.toml trim --corner $$corner \
	    --samples 0 --out build/trim_curve/$$corner > build/trim_curve_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) tools/trim_curve.py build/trim_curve doc/records/trim_curve.csv doc/plots/trim_curve.png

# kit-cell logic over a whole conversion, about two hours on one core (9
# minutes of it cover the 8.1 us window of the check's power bench)
power-whole: netlists logic layout
	TUNED_COLUMN_WHOLE_CONVERSION=1 signoff sim signoff/column.toml power --corner tt --out build/power_whole

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict is kept.
signoff: netlists logic layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"
	@grep -v '^#' signoff/pending | grep -v '^$$'

check: test signoff

clean:
	rm -rf build
