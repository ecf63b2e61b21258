# ------------------------------------------------------------------
# Makefile    build, characterise and sign off the SAR10 core
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff

SPEC           = specs/sar10.toml
SIZING         = build/sizing/sar10.json
COMP_SCHEMATIC = design/sar10/sar10_comp.spice
COMP_GDS       = build/gds/sar10_comp.gds
CU_SCHEMATIC   = design/sar10/sar10_cu_array.spice
CU_GDS         = build/gds/sar10_cu_array.gds
GMID_PLAN      = design/sar10/gmid.toml
GMID_TABLES    = build/gmid

# nproc counts the cores that the run may use, where pytest-xdist's auto
# counts those of the machine
JOBS   ?= $(shell nproc)
RECORD ?=

.PHONY: all sizing gmid schematics layouts test check release-check clean

all: sizing gmid schematics layouts

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
# The gm/ID tables and the sizing record are generated, and the phony
# targets rebuild them on every run. The cells take the record as it
# stands, so that a copy of the project with its build folder (a fault
# run) does not size again.
sizing: gmid
	$(PYTHON) -m tallysar size $(SPEC) --out $(SIZING) --tables $(GMID_TABLES)

gmid:
	$(PYTHON) -m tallysar gmid --plan $(GMID_PLAN) --out $(GMID_TABLES)

$(GMID_TABLES)/gmid.json:
	$(PYTHON) -m tallysar gmid --plan $(GMID_PLAN) --out $(GMID_TABLES)

$(SIZING): | $(GMID_TABLES)/gmid.json
	$(PYTHON) -m tallysar size $(SPEC) --out $(SIZING) --tables $(GMID_TABLES)

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
# Schematics are committed, so the checks only rebuild the layouts and
# a test compares each committed schematic with its generator.
schematics: | $(SIZING)
	$(PYTHON) -m tallysar comp --record $(SIZING) --schematic $(COMP_SCHEMATIC)
	$(PYTHON) -m tallysar cuarray --record $(SIZING) --schematic $(CU_SCHEMATIC)

layouts: | $(SIZING)
	$(PYTHON) -m tallysar comp --record $(SIZING) --gds $(COMP_GDS)
	$(PYTHON) -m tallysar cuarray --record $(SIZING) --gds $(CU_GDS)

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
# make check hands the tests its own sizing record, which they refuse
# if it was sized from other inputs; without one they size afresh.
test:
	TALLYSAR_RECORD=$(RECORD) $(PYTHON) -m pytest -q -rx -n $(JOBS)

check: sizing layouts
	$(MAKE) test RECORD=$(SIZING)
	$(SIGNOFF) run signoff/sar10.toml

release-check: sizing layouts
	$(MAKE) test RECORD=$(SIZING)
	$(SIGNOFF) run signoff/sar10_release.toml --release

clean:
	rm -rf build spec
