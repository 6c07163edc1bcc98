# ----------------------------------------------------------------------------
# Makefile  Builds, benches and tests of the Wesmar column
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl cosim_smoke stimulus column plots test pytest signoff clean

all: rtl

# ============================================================================
# Set-up
# ============================================================================

setup: $(VENV)/done rtl

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ============================================================================
# Logic
# ============================================================================

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ $^

# The deck names its .vvp under $ROOT, which signoff fills in; a plain run needs
# the same substitution.
cosim_smoke: rtl
	sed 's|\$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > build/cosim_smoke.sp
	ngspice -b build/cosim_smoke.sp

# ============================================================================
# Bench stimulus
# ============================================================================

stimulus: setup
	$(PYTHON) benches/stimulus.py

# ============================================================================
# Main job and tests
# ============================================================================

column: setup
	signoff sim signoff/wesmar.toml column --corner tt

# Datasheet plot from the two tt samples of a column run (default: the last
# `make column`; RUN=build/signoff/wesmar/... takes those of a whole run)
RUN ?= build/signoff/wesmar.sim.column/spec/column
plots: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plot_column.py $(RUN)/tt_sample_1/column.dat $(RUN)/tt_sample_2/column.dat

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@echo "---- signoff/pending ----"; cat signoff/pending; echo "-------------------------"
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
