# ============================================================================
# Makefile : build, unit tests and sign-off of the Lovaq flash ADC
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ENCODER := build/rtl/lovaq_encoder.vvp
SLICE   := build/gds/lovaq_comparator.gds
PICTURE := doc/lovaq_comparator_layout.png

.PHONY: all deps rtl gds rules plot plots test check ramp crossings ramp-mismatch offset-100 overdrive pending clean

all: rtl

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

# pip leaves requirements that are already met alone, so this costs a second
# on a machine that has them.
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

rtl: $(ENCODER)

$(ENCODER): rtl/lovaq_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------------
# Slice layout
# ----------------------------------------------------------------------------

gds: $(SLICE)

$(SLICE): layout/lovaq_comparator.py layout/primitives.py layout/kit.py \
          spice/lovaq_comparator.spice | deps
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/lovaq_comparator.py $@

# Own check of LU.b and the wide-metal spacing rules
rules: $(SLICE)
	$(LAYOUT_PYTHON) layout/rules.py $(SLICE)

plot: $(SLICE)
	$(LAYOUT_PYTHON) layout/plot_layout.py $(SLICE) $(PICTURE)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: deps rtl
	$(PYTHON) -m pytest -q tests

check: deps test $(SLICE)
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Main job: the whole converter on a full-scale ramp at typical. Its figures
# are printed here and judged only by signoff run.
ramp: rtl $(SLICE)
	$(SIGNOFF) sim signoff/lovaq.toml ramp --corner tt -j 2
	@echo "The rows of the ramp are judged by signoff run; see signoff/pending for what is open."

# ----------------------------------------------------------------------------
# Longer runs outside CI, recorded in the README
# ----------------------------------------------------------------------------

TAPS := 0.3375,0.375,0.4125,0.45,0.4875,0.525,0.5625,0.6,0.6375,0.675,0.7125,0.75,0.7875,0.825,0.8625

# Each block's shortest benches at the crossings of the ranges, then the
# decision bench at all 15 taps at the slow and fast corners
crossings: rtl $(SLICE)
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml decision kickback ladder clock_driver \
	    --corner ff_hot_low,tt_slow_passives,tt_fast_passives -j $(JOBS) \
	    --out build/signoff/crossings || status=1; \
	$(SIGNOFF) sim signoff/lovaq.toml decision --corner ss_cold,ff_cold \
	    --at vcm=$(TAPS) -j $(JOBS) --out build/signoff/decision_taps || status=1; \
	exit $$status

# The whole converter at ss_cold with three fixed mismatch draws. Each sample
# runs four ngspice processes, so two samples at a time fill eight cores.
ramp-mismatch: rtl $(SLICE)
	$(SIGNOFF) sim signoff/lovaq.toml ramp --corner ss_cold --samples 3 -j 2 \
	    --out build/signoff/ramp_mismatch

# Offset sigma of the extracted slice over 100 fixed mismatch draws at both
# slow corners and the row's three thresholds
offset-100: rtl $(SLICE)
	$(SIGNOFF) sim signoff/lovaq.toml offset --corner ss_cold,ss_hot --samples 100 \
	    --at vcm=0.3375,0.6,0.8625 -j $(JOBS) --out build/signoff/offset_100

# Decision time against the differential input at typical, first, middle and
# last thresholds. Below 0.5 mV the systematic offset at 0.3375 V can flip a
# decision, which the bench reports as a failure.
OVERDRIVES := 0.5e-3,1e-3,2e-3,5e-3,10e-3,20e-3,50e-3,100e-3

overdrive: rtl $(SLICE)
	$(SIGNOFF) sim signoff/lovaq.toml decision --corner tt --at vdiff=$(OVERDRIVES) -j 2 \
	    --out build/signoff/overdrive

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

RUN       ?= build/signoff/lovaq
OVERDRIVE ?= build/signoff/overdrive

# RUN_NAME names the run on every plot, for example
# make plots RUN_NAME="CI run on commit abc1234, 2026-12-26". The sweep of
# make overdrive is drawn only when OVERDRIVE_NAME names it as well.
plots:
	@test -n "$(RUN_NAME)" || { echo "plots: set RUN_NAME to the run that made $(RUN)" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) --run-name "$(RUN_NAME)" --out doc \
	    $(if $(OVERDRIVE_NAME),--overdrive $(OVERDRIVE) --overdrive-name "$(OVERDRIVE_NAME)")

clean:
	rm -rf build
