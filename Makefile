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

# Main job: the whole converter on a full-scale ramp at typical. Its figures
# are printed here and judged only by signoff run.
ramp: rtl
	$(SIGNOFF) sim signoff/lovaq.toml ramp --corner tt -j 2
	@echo "Not built yet, so not part of this job: the real-number model (level_error_lsb)."
	@echo "The rows of the ramp are judged by signoff run; see signoff/pending for what is open."

clean:
	rm -rf build
