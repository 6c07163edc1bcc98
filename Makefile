# ----------------------------------------------------------------------------
# Makefile  Builds, benches and tests of the Wesmar column
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl cosim_smoke stimulus gates flow layout layout-plot column thresholds plots test pytest signoff crossings error-rate sequencer-bench clean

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

# Self-checking bench and reset test in Icarus, as the sequencer bench runs them
sequencer-bench:
	bash tests/sequencer/run.sh

# The deck names its .vvp under $ROOT, which signoff fills in; a plain run needs
# the same substitution.
cosim_smoke: rtl
	sed 's|\$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > build/cosim_smoke.sp
	ngspice -b build/cosim_smoke.sp

# ============================================================================
# Gate-level sequencer
# ============================================================================

# Synthesis alone, with the flow's own settings, for the energy bench's
# gate-level deck. The whole flow is the flow bench's, and `make flow` runs it
# on its own.
GATES     := build/gates
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

gates: $(GATES)/sequencer.sp

$(GATES)/sequencer.sp: $(wildcard rtl/*.sv) flow/config.mk flow/constraint.sdc wesmar/gate_netlist.py
	rm -rf $(GATES)/orfs && mkdir -p $(GATES)/orfs
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(GATES)/orfs NUM_CORES=2 synth > $(GATES)/orfs/synth.log 2>&1 \
	    || { tail -n 20 $(GATES)/orfs/synth.log; exit 1; }
	python3 -m wesmar.gate_netlist $(GATES)/orfs/results/sky130hd/sequencer/base/1_2_yosys.v \
	    --cells $(KIT_CELLS) --out $@

flow:
	bash flow/run.sh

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

column: setup layout gates
	signoff sim signoff/wesmar.toml column --corner tt

# Comparators 7, 4 and 1 searched inside the column after calibration
thresholds: setup layout gates
	signoff sim benches/thresholds.toml thresholds

# Datasheet plots from the column and model runs of a whole run (default:
# the last `make test`); RUN=build/signoff/wesmar.sim.column/spec/column takes
# the column runs of `make column`, and RUN_NAME names the run in the titles.
RUN       ?= build/signoff/wesmar/spec/column
RUN_MODEL ?= build/signoff/wesmar/spec/model
RUN_NAME  ?=
plots: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plot_column.py $(RUN) --run "$(RUN_NAME)"
	$(PYTHON) doc/plot_offsets.py $(RUN_MODEL) --run "$(RUN_NAME)"

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout gates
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

# ============================================================================
# Code error rate of the threshold model
# ============================================================================

# The model's block runs at each corner, two simulations at a time, then the
# model over mismatch draws and patterns, outside CI (benches/model_error_rate.toml;
# results in the Code error rate document). CORNERS=tt,ss_cold runs fewer corners,
# and FROM=tt=build/model_tt8:8 takes a corner's block runs from a run of the
# model bench (signoff sim signoff/wesmar.toml model --out build/model_tt8).
CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
SAMPLES ?= 4
DRAWS   ?= 2000
FROM    ?=

error-rate: layout
	@start=$$(date +%s); \
	PYTHONPATH=$(CURDIR) $(PYTHON) -m wesmar.error_rate --corners $(CORNERS) --samples $(SAMPLES) \
	    --draws $(DRAWS) --jobs 2 --seed 1 --out build/error_rate $(addprefix --from ,$(FROM)); status=$$?; \
	echo "wall time of the error rate: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
