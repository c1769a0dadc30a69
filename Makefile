# ----------------------------------------------------------------------------
# Makefile    build and test the erdstimlayout primitives and blocks
# ----------------------------------------------------------------------------

PYTHON  ?= python3
BUILD   ?= build
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all layouts tools check-rings sizes sizing-figures sizing-crossings test clean

all: tools layouts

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

layouts: tools
	$(PYTHON) -m stimlayout build signoff/primitives.toml --out $(BUILD) --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Sizing (run outside CI, which reads the committed tables and sizes)
# ----------------------------------------------------------------------------

sizes:
	$(PYTHON) -m stimlayout.devices --runs $(BUILD)/sizing/devices
	$(PYTHON) -m stimlayout.sizing sizes --runs $(BUILD)/sizing

sizing-figures:
	$(PYTHON) -m stimlayout.sizing figures --runs $(BUILD)/sizing

sizing-crossings:
	$(PYTHON) -m stimlayout.sizing crossings --runs $(BUILD)/sizing

# ----------------------------------------------------------------------------
# Guard-ring check on every layout that holds a ring
# ----------------------------------------------------------------------------

check-rings:
	$(PYTHON) -m stimlayout check-rings signoff/primitives.toml --out $(BUILD)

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
