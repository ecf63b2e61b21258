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

.PHONY: all sizing schematics layouts test check release-check clean

all: sizing schematics layouts

# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------
# The sizing record is generated and rebuilt on every run.
sizing:
	$(PYTHON) -m tallysar size $(SPEC) --out $(SIZING)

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

check: sizing layouts test
	$(SIGNOFF) run signoff/sar10.toml

release-check: sizing layouts test
	$(SIGNOFF) run signoff/sar10_release.toml --release

clean:
	rm -rf build spec
