# ==============================================================================
# Makefile                   Build every view, test and sign off
# ==============================================================================

PYTHON   ?= python3
JOBS     ?= 2
BUILD    := build
CONFIGS  := primitives bias ppaz
SOURCES  := $(shell find bluprim -name '*.py')

.PHONY: all gallery test pytest signoff pending clean

all: gallery

# ------------------------------------------------------------------------------
# Gallery cells: GDS and schematic of each
# ------------------------------------------------------------------------------

gallery: $(BUILD)/gallery.stamp

$(BUILD)/gallery.stamp: $(SOURCES)
	$(PYTHON) -m bluprim.cli gallery --gds $(BUILD)/gds --spice $(BUILD)/spice
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	for name in $(CONFIGS); do \
	  signoff run signoff/$$name.toml -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: all
	$(PYTHON) -m pytest -q

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
