# ==============================================================================
# Makefile                   Build every view, test and sign off
# ==============================================================================

PYTHON   ?= python3
PATCH    ?= patch
APT_GET  ?= apt-get
JOBS     ?= 2
BUILD    := build
CONFIGS  := primitives bias ppaz
SOURCES  := $(shell find bluprim -name '*.py')
PIP      := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: all gallery check-layout test pytest pending tools clean

all: gallery

# ------------------------------------------------------------------------------
# Set-up: Python packages, and patch for the planted faults
# ------------------------------------------------------------------------------

$(BUILD)/package.stamp: pyproject.toml
	$(PIP) -e .
	mkdir -p $(BUILD)
	touch $@

$(BUILD)/test-package.stamp: $(BUILD)/package.stamp
	$(PIP) -e ".[test]"
	mkdir -p $(BUILD)
	touch $@

# A fresh machine has empty package lists, so they are read before an install.
tools:
	@command -v $(PATCH) >/dev/null || { $(APT_GET) update && $(APT_GET) install -y --no-install-recommends patch; }

# ------------------------------------------------------------------------------
# Gallery cells: GDS and schematic of each
# ------------------------------------------------------------------------------

gallery: $(BUILD)/gallery.stamp

$(BUILD)/gallery.stamp: $(BUILD)/package.stamp $(SOURCES)
	$(PYTHON) -m bluprim.cli gallery --gds $(BUILD)/gds --spice $(BUILD)/spice
	touch $@

# ------------------------------------------------------------------------------
# Layout check: centroids, dummies, switches and guard rings
# ------------------------------------------------------------------------------

check-layout: $(BUILD)/gallery.stamp
	mkdir -p $(BUILD)/check
	status=0; \
	for gds in $(BUILD)/gds/*.gds; do \
	  name=$$(basename $$gds .gds); \
	  $(PYTHON) -m bluprim.cli check-layout $$gds $(BUILD)/spice/$$name.spice --cell $$name > $(BUILD)/check/$$name.txt \
	    || { status=1; grep '^FAIL' $(BUILD)/check/$$name.txt; }; \
	  tail -n 1 $(BUILD)/check/$$name.txt; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all tools $(BUILD)/test-package.stamp
	status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	for name in $(CONFIGS); do \
	  signoff run signoff/$$name.toml -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: all $(BUILD)/test-package.stamp
	$(PYTHON) -m pytest -q

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
