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

.PHONY: all rtl gds rules plot test check ramp pending clean

all: rtl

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

$(SLICE): layout/lovaq_comparator.py layout/kit.py spice/lovaq_comparator.spice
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

test: rtl
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Main job: the whole converter on a full-scale ramp at typical
ramp: rtl
	$(SIGNOFF) sim signoff/lovaq.toml adc_ramp --corner tt -j 2

clean:
	rm -rf build
