# ------------------------------------------------------------------
# Makefile    build, characterise and sign off the SAR10 core
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff

SPEC           = specs/sar10.toml
SIZING         = build/sizing/sar10.json
COMP_PARAMS    = design/sar10/sar10_comp.toml
COMP_SCHEMATIC = design/sar10/sar10_comp.spice
COMP_GDS       = build/gds/sar10_comp.gds
GMID_PLAN      = design/sar10/gmid.toml
GMID_TABLES    = build/gmid

.PHONY: all sizing gmid schematics layouts test check release-check clean

all: sizing gmid schematics layouts

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
# The sizing record is generated and rebuilt on every run.
sizing:
	$(PYTHON) -m tallysar size $(SPEC) --out $(SIZING)

# gm/ID tables of the 1.8 V devices at every corner, also generated
gmid:
	$(PYTHON) -m tallysar gmid --plan $(GMID_PLAN) --out $(GMID_TABLES)

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
# Schematics are committed, so the checks only rebuild the layouts and
# a test compares each committed schematic with its generator.
schematics:
	$(PYTHON) -m tallysar comp --params $(COMP_PARAMS) --schematic $(COMP_SCHEMATIC)

layouts:
	$(PYTHON) -m tallysar comp --params $(COMP_PARAMS) --gds $(COMP_GDS)

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q -rx

check: sizing gmid layouts test
	$(SIGNOFF) run signoff/sar10.toml

release-check: sizing gmid layouts test
	$(SIGNOFF) run signoff/sar10_release.toml --release

clean:
	rm -rf build spec
