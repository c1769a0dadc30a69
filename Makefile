# ----------------------------------------------------------------------------
# Makefile    build and test the erdstimlayout primitives and blocks
# ----------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   ?= build
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A

# The kit reaches the commands through the environment
export PDK_ROOT PDK

.PHONY: all layouts primitives blocks netlists tools check-rings sizes sizing-figures sizing-crossings rout-study datasheet-figures trim-sizes trim-sensitivity test clean

all: tools layouts netlists

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

tools:
	@for tool in magic netgen ngspice xschem; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is missing; install it to build erdstimlayout" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "make: the klayout Python module is missing for $(PYTHON)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Layouts, netlists and symbols
# ----------------------------------------------------------------------------

layouts: primitives blocks

primitives: tools
	$(PYTHON) -m stimlayout build signoff/primitives.toml --out $(BUILD) --jobs $(JOBS)

blocks: tools netlists
	$(PYTHON) -m stimblocks build signoff/driver.toml signoff/trim.toml --out $(BUILD)

# ----------------------------------------------------------------------------
# Driver and OTA netlists from their schematics, for signoff
# ----------------------------------------------------------------------------

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(abspath $(BUILD))/spice
SCRATCH  := $(abspath $(BUILD))/xschem

netlists: tools $(BUILD)/spice/driver.spice $(BUILD)/spice/ota.spice $(BUILD)/spice/trim.spice

.DELETE_ON_ERROR:

# xschem keeps only the last --tcl option, so every setting goes in one. A
# scratch HOME and XSCHEM_TMP_DIR keep parallel runs and ~/.xschem apart.
$(BUILD)/spice/driver.spice: xschem/driver.sch xschem/driver.sym xschem/ota.sch xschem/ota.sym
	@mkdir -p $(NETLISTS) $(SCRATCH)/home/.xschem
	cd $(SCRATCH) && HOME=$(SCRATCH)/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -r \
	    --tcl "set undo_type memory; set bespice_listen_port {}; set XSCHEM_TMP_DIR {$(SCRATCH)}; append XSCHEM_LIBRARY_PATH {:$(CURDIR)/xschem}; set top_is_subckt 1" \
	    -o $(NETLISTS) -N driver.spice $(CURDIR)/xschem/driver.sch </dev/null >$(SCRATCH)/driver.log 2>&1
	@if grep -q "IS MISSING" $@ || ! grep -q "^\.subckt driver " $@; then \
	    echo "make: xschem wrote no whole netlist of xschem/driver.sch, see $(SCRATCH)/driver.log" >&2; rm -f $@; exit 1; fi

# xschem exits non-zero on a missing symbol after writing a partial netlist,
# which must not stand as an up-to-date target.
$(BUILD)/spice/ota.spice: xschem/ota.sch xschem/ota.sym
	@mkdir -p $(NETLISTS) $(SCRATCH)/home/.xschem
	(cd $(SCRATCH) && HOME=$(SCRATCH)/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -r \
	    --tcl "set undo_type memory; set bespice_listen_port {}; set XSCHEM_TMP_DIR {$(SCRATCH)}; append XSCHEM_LIBRARY_PATH {:$(CURDIR)/xschem}; set top_is_subckt 1" \
	    -o $(NETLISTS) -N ota.spice $(CURDIR)/xschem/ota.sch </dev/null >$(SCRATCH)/ota.log 2>&1); \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -q "IS MISSING" $@ || ! grep -q "^\.subckt ota VDD VSS INP INN OUT IBIAS$$" $@; then \
	    echo "make: xschem wrote no whole netlist of xschem/ota.sch (exit $$status), see $(SCRATCH)/ota.log" >&2; rm -f $@; exit 1; fi

# The trim read path's netlist is the schematic that LVS will hold its layout to.
$(BUILD)/spice/trim.spice: xschem/trim.sch xschem/trim.sym
	@mkdir -p $(NETLISTS) $(SCRATCH)/home/.xschem
	(cd $(SCRATCH) && HOME=$(SCRATCH)/home xschem --rcfile $(XSCHEMRC) -n -s -q -x -r \
	    --tcl "set undo_type memory; set bespice_listen_port {}; set XSCHEM_TMP_DIR {$(SCRATCH)}; append XSCHEM_LIBRARY_PATH {:$(CURDIR)/xschem}; set top_is_subckt 1" \
	    -o $(NETLISTS) -N trim.spice $(CURDIR)/xschem/trim.sch </dev/null >$(SCRATCH)/trim.log 2>&1); \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -q "IS MISSING" $@ || ! grep -q "^\.subckt trim VDD VSS RD F0 F1 F2 F3 Q0 Q1 Q2 Q3$$" $@; then \
	    echo "make: xschem wrote no whole netlist of xschem/trim.sch (exit $$status), see $(SCRATCH)/trim.log" >&2; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# Datasheet tables (outside CI): every bench on the schematic beside the
# figures of the last `signoff run`, which must be run first on the same commit
# ----------------------------------------------------------------------------

RUN ?= $(shell git rev-parse --short HEAD)

datasheet-figures: layouts
	$(PYTHON) benches/datasheet.py run signoff/driver.toml --out $(BUILD)/datasheet/driver
	$(PYTHON) benches/datasheet.py table signoff/driver.toml --schematic $(BUILD)/datasheet/driver \
	    --layout $(BUILD)/signoff/driver/spec/values.csv \
	    --run "signoff run and signoff sim --schematic of commit $(RUN)" -o doc/driver_figures.rst

# ----------------------------------------------------------------------------
# Sizing (run outside CI, which reads the committed tables and sizes)
# ----------------------------------------------------------------------------

sizes:
	$(PYTHON) -m stimlayout.devices --runs $(BUILD)/sizing/devices
	$(PYTHON) -m stimlayout.sizing sizes --runs $(BUILD)/sizing
	$(PYTHON) -m stimlayout.driver_schematic

sizing-figures:
	$(PYTHON) -m stimlayout.sizing figures --runs $(BUILD)/sizing

sizing-crossings:
	$(PYTHON) -m stimlayout.sizing crossings --runs $(BUILD)/sizing

rout-study: netlists
	$(PYTHON) -m stimlayout.rout_study --runs $(BUILD)/rout_study

# Trim read path: device curves, then sizes, then the schematic and symbol
trim-sizes:
	$(PYTHON) -m stimlayout.trim_sizing curves --runs $(BUILD)/sizing/trim
	$(PYTHON) -m stimlayout.trim_sizing sizes
	$(PYTHON) -m stimblocks.trim

# Trip shift of one latch per millivolt on each device pair, at tt
trim-sensitivity: $(BUILD)/spice/trim.spice
	$(PYTHON) -m stimlayout.trim_sizing sensitivity --runs $(BUILD)/sizing/trim --netlist $(BUILD)/spice/trim.spice

# ----------------------------------------------------------------------------
# Guard-ring check on every layout that holds a ring
# ----------------------------------------------------------------------------

check-rings:
	$(PYTHON) -m stimlayout check-rings signoff/primitives.toml --out $(BUILD)
	$(PYTHON) -m stimblocks check-rings signoff/driver.toml signoff/trim.toml --out $(BUILD)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test:
	@status=0; \
	$(PYTHON) -m pytest -q -n $(JOBS) tests || { \
	    code=$$?; status=1; \
	    if [ $$code -eq 5 ]; then echo "make: pytest collected no test" >&2; fi; }; \
	echo "== make check-rings"; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
