# ==============================================================================
# Makefile                   Build every view, test and sign off
# ==============================================================================

PYTHON     ?= python3
PATCH      ?= patch
APT_GET    ?= apt-get
JOBS       ?= 2
BUILD      := build
CONFIGS    := primitives bias ppaz
BLOCKS     := ppaz_azswitch ppaz_half ppaz_clock bias_ref
SCHEMATICS := $(BLOCKS) ppaz_amp
SOURCES    := $(shell find bluprim -name '*.py')
SYMBOLS    := $(wildcard xschem/bluprim/*.sym)
XSCHEM     := xschem -n -s -q -x -r --pipe --rcfile xschem/bluprim/xschemrc
PIP        := $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore

.PHONY: all gallery blocks schematics symbols pictures timing reports check-layout check-gallery check-blocks test pytest pending tools clean study-phase-step study-supply-ends study-amp-tc

all: gallery symbols blocks schematics pictures reports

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
# Blocks: xschem netlist, expansion and floorplan
# ------------------------------------------------------------------------------

blocks: $(BLOCKS:%=$(BUILD)/gds/%.gds)

schematics: $(SCHEMATICS:%=$(BUILD)/spice/%.spice)

symbols: $(SCHEMATICS:%=$(BUILD)/symbols/bluprim/%.sym)

pictures: $(BLOCKS:%=$(BUILD)/pictures/%.png)

vpath %.sch blocks/ppaz blocks/bias
vpath %.py blocks/ppaz blocks/bias

# Each run gets its own HOME, whose .xschem folder xschem wants, and keeps
# its undo in memory so that parallel runs do not share a file.
$(BUILD)/xschem/%.spice: %.sch $(SYMBOLS)
	mkdir -p $(BUILD)/xschem/$*/.xschem
	HOME=$(abspath $(BUILD)/xschem/$*) $(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' \
	  -o $(BUILD)/xschem $< < /dev/null > $(BUILD)/xschem/$*.txt 2>&1 || { cat $(BUILD)/xschem/$*.txt; exit 1; }
	test -s $@

# The amplifier places the other blocks' symbols, and xschem netlists each
# block's schematic as the subcircuit that its instances call.
$(BUILD)/xschem/ppaz_amp.spice: $(BLOCKS:%=$(BUILD)/symbols/bluprim/%.sym) $(BLOCKS:%=%.sch)

$(BUILD)/symbols/bluprim/%.sym: %.sch $(BUILD)/package.stamp $(SOURCES)
	$(PYTHON) -m bluprim.cli symbols $(BUILD)/symbols/bluprim --block $<

.SECONDARY: $(SCHEMATICS:%=$(BUILD)/xschem/%.spice) $(SCHEMATICS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: $(BUILD)/xschem/%.spice $(BUILD)/package.stamp $(SOURCES)
	$(PYTHON) -m bluprim.cli expand $< $@

# The floorplan imports bluprim from this tree, as `python -m` does, and not
# from wherever the package was last installed.
$(BUILD)/gds/%.gds: $(BUILD)/spice/%.spice %.py $(BUILD)/package.stamp $(SOURCES)
	PYTHONPATH=. $(PYTHON) $(word 2,$^) $(BUILD)/xschem/$*.spice $< $@

$(BUILD)/pictures/%.png: $(BUILD)/gds/%.gds bluprim/picture.py bluprim/tech.py $(BUILD)/package.stamp
	$(PYTHON) -m bluprim.picture $< $@ --cell $*

# The clock's timing diagram, from its bench at tt on the extracted netlists.
# The second period's edges are drawn, as the bench reads its figures there.
CLOCK_RUN := $(BUILD)/signoff/ppaz.sim.clock/spec/clock/tt

timing: $(BUILD)/pictures/ppaz_clock_timing.svg

$(BUILD)/pictures/ppaz_clock_timing.svg: benches/ppaz/clock.sp signoff/ppaz.toml $(BLOCKS:%=$(BUILD)/gds/%.gds) bluprim/timing.py
	rm -f $(CLOCK_RUN)/clock_waves.txt
	signoff sim signoff/ppaz.toml clock --corner tt
	test -s $(CLOCK_RUN)/clock_waves.txt
	$(PYTHON) -m bluprim.timing $(CLOCK_RUN)/clock_waves.txt $@ --after 100000

# ------------------------------------------------------------------------------
# Reports: sizing from the kit, and the thesis's equations against transients
# ------------------------------------------------------------------------------

reports: $(BUILD)/reports/sizing.txt $(BUILD)/reports/sizing_half.txt $(BUILD)/reports/equation_check.txt

$(BUILD)/reports/sizing.txt: $(BUILD)/package.stamp bluprim/sizing.py signoff/ppaz.limits.toml
	mkdir -p $(BUILD)/reports
	$(PYTHON) -m bluprim.sizing --folder $(BUILD)/runs/sizing > $@.part
	mv $@.part $@

$(BUILD)/reports/sizing_half.txt: $(BUILD)/package.stamp bluprim/sizing_half.py bluprim/sizing.py signoff/ppaz.limits.toml
	mkdir -p $(BUILD)/reports
	$(PYTHON) -m bluprim.sizing_half --folder $(BUILD)/runs/sizing_half > $@.part
	mv $@.part $@

$(BUILD)/reports/equation_check.txt: $(BUILD)/package.stamp bluprim/equationcheck.py bluprim/sizing.py signoff/ppaz.limits.toml
	mkdir -p $(BUILD)/reports
	$(PYTHON) -m bluprim.equationcheck --folder $(BUILD)/runs/equations --report $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Layout check: centroids, dummies, switches and guard rings
# ------------------------------------------------------------------------------

# The gallery's planted faults run check-gallery alone, since a broken
# primitive may stop a block's floorplan before the check could see it.
check-layout: check-gallery check-blocks

check-gallery: $(BUILD)/gallery.stamp
	$(call check_cells,$$(basename -s .gds $(BUILD)/gds/bp_*.gds))

check-blocks: blocks
	$(call check_cells,$(BLOCKS))

define check_cells
	mkdir -p $(BUILD)/check
	status=0; \
	for name in $(1); do \
	  $(PYTHON) -m bluprim.cli check-layout $(BUILD)/gds/$$name.gds $(BUILD)/spice/$$name.spice --cell $$name \
	    > $(BUILD)/check/$$name.txt || { status=1; grep '^FAIL' $(BUILD)/check/$$name.txt; }; \
	  tail -n 1 $(BUILD)/check/$$name.txt; \
	done; \
	exit $$status
endef

# ------------------------------------------------------------------------------
# Studies outside CI
# ------------------------------------------------------------------------------

study-phase-step: $(BUILD)/spice/ppaz_half.spice $(BUILD)/spice/ppaz_azswitch.spice $(BUILD)/package.stamp
	mkdir -p $(BUILD)/reports
	$(PYTHON) benches/ppaz/phase_step.py --folder $(BUILD)/runs/phase_step --report $(BUILD)/reports/phase_step.txt.part
	mv $(BUILD)/reports/phase_step.txt.part $(BUILD)/reports/phase_step.txt

study-amp-tc: $(BUILD)/spice/ppaz_amp.spice $(BUILD)/package.stamp
	mkdir -p $(BUILD)/reports
	$(PYTHON) benches/ppaz/amp_tc.py --folder $(BUILD)/runs/amp_tc > $(BUILD)/reports/amp_tc.txt.part
	mv $(BUILD)/reports/amp_tc.txt.part $(BUILD)/reports/amp_tc.txt

study-supply-ends: $(BUILD)/spice/ppaz_half.spice $(BUILD)/spice/bias_ref.spice $(BUILD)/package.stamp
	mkdir -p $(BUILD)/reports
	$(PYTHON) benches/ppaz/supply_ends.py --folder $(BUILD)/runs/supply_ends > $(BUILD)/reports/supply_ends.txt.part
	mv $(BUILD)/reports/supply_ends.txt.part $(BUILD)/reports/supply_ends.txt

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
