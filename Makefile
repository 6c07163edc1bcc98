# ----------------------------------------------------------------------------
# Makefile  Builds, benches and tests of the Wesmar column
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl cosim_smoke stimulus layout layout-plot column plots test pytest signoff crossings clean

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
# Layout
# ============================================================================

layout: setup
	$(PYTHON) layout/calcomp.py

layout-plot: layout
	$(PYTHON) doc/plot_layout.py build/gds/calcomp.gds --out doc/calcomp_layout.png

# ============================================================================
# Main job and tests
# ============================================================================

column: setup layout
	signoff sim signoff/wesmar.toml column --corner tt

# Datasheet plot from the two tt samples of a column run (default: the last
# `make column`; RUN=build/signoff/wesmar/... takes those of a whole run)
RUN ?= build/signoff/wesmar.sim.column/spec/column
plots: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plot_column.py $(RUN)/tt_sample_1/column.dat $(RUN)/tt_sample_2/column.dat

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	@echo "---- signoff/pending ----"; cat signoff/pending; echo "-------------------------"
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config; status=$$?; \
	    echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# ============================================================================
# Crossings of the ranges
# ============================================================================

# Every bench of crossings/crossings.toml once at each of its corners, four
# runs at a time, outside CI. Each run has its own --out folder, because
# signoff sim refuses a folder that another run is using. A run that fails or
# lacks one of the figures listed here fails the target, and so does a deck or
# circuit that changed while the runs were going. Figures are read from each
# run's log, because signoff sim shortens its own summary line.
CROSSINGS        := crossings/crossings.toml
CROSSING_FIGURES := steps:coarse_trim_step_min_mv,coarse_trim_step_max_mv,fine_trim_step_min_mv,fine_trim_step_max_mv,trim_reach_mv \
                    noise:input_noise_mv flip:decision_changes margin:margin_mv,gain,weight15_v calcomp_delay:decision_ns

crossings: layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@md5sum spice/*.sp benches/*.sp benches/*.inc $(CROSSINGS) > build/crossings/sources.md5
	@python3 -c 'import tomllib; c = tomllib.load(open("$(CROSSINGS)", "rb")); print("\n".join(b["name"] + " " + k["name"] for b in c["bench"] for k in c["corner"]))' \
	    > build/crossings/runs.txt
	@start=$$(date +%s); echo "started $$(date -u '+%Y-%m-%d %H:%M UTC'), $$(wc -l < build/crossings/runs.txt) runs"; \
	xargs -P 4 -L 1 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --out build/crossings/$${0}_$${1} \
	    > build/crossings/$${0}_$${1}.log 2>&1; echo $$? > build/crossings/$${0}_$${1}.rc' < build/crossings/runs.txt; \
	echo "wall time of the crossings: $$(( $$(date +%s) - start )) s"

	@# Figures, one row each, with a column for each corner
	@failed=0; \
	md5sum --quiet -c build/crossings/sources.md5 || { echo "sources changed during the runs" >&2; failed=1; }; \
	while read bench corner; do \
	    run=build/crossings/$${bench}_$${corner}; \
	    figures=$$(printf '%s\n' $(CROSSING_FIGURES) | sed -n "s/^$$bench://p" | tr , ' '); \
	    [ -n "$$figures" ] || { echo "no figures listed for $$bench" >&2; failed=1; }; \
	    [ "$$(cat $$run.rc 2>/dev/null)" = 0 ] || { echo "$$bench at $$corner failed, see $$run.log" >&2; failed=1; }; \
	    for figure in $$figures; do \
	        value=$$(sed -n "s/^$$figure *= *\([^ ]*\).*/\1/p" $$run/spec/$$bench/$$corner/run.log 2>/dev/null | tail -n 1); \
	        case "$$value" in \
	            ''|*[!-0-9.e+]*) echo "$$bench at $$corner printed no $$figure" >&2; failed=1; value=missing ;; \
	        esac; \
	        echo "$$bench.$$figure $$corner $$value" >> build/crossings/figures.txt; \
	    done; \
	done < build/crossings/runs.txt; \
	awk '{ if (!($$1 in row)) { row[$$1] = 1; rows[++rowcount] = $$1 } \
	       if (!($$2 in column)) { column[$$2] = 1; columns[++columncount] = $$2 } \
	       value[$$1, $$2] = ($$3 == "missing") ? $$3 : sprintf("%.4g", $$3) } \
	     END { printf "figure"; for (j = 1; j <= columncount; j++) printf " %s", columns[j]; print ""; \
	           for (i = 1; i <= rowcount; i++) { printf "%s", rows[i]; \
	               for (j = 1; j <= columncount; j++) printf " %s", value[rows[i], columns[j]]; print "" } }' \
	    build/crossings/figures.txt | column -t; \
	exit $$failed

clean:
	rm -rf build
