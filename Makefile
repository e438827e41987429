# ============================================================================
# Makefile : build, unit tests and sign-off of the Lovaq flash ADC
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ENCODER := build/rtl/lovaq_encoder.vvp

.PHONY: all rtl test check ramp pending clean

all: rtl

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

rtl: $(ENCODER)

$(ENCODER): rtl/lovaq_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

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
