# ============================================================================
# Makefile    build, benches and tests of railmeter
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
CONFIG  := signoff/railmeter.toml
CORNER  ?= tt

.PHONY: all build venv sweep convert bench test signoff clean

all: build

-include mk/*.mk

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

build: cosim

$(VENV)/bin/pytest:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

venv: $(VENV)/bin/pytest

# ----------------------------------------------------------------------------
# Channel sweeps for the tables
# ----------------------------------------------------------------------------

SWEEPS := build/channels/sweep_tt.csv build/channels/sweep_ss.csv build/channels/sweep_ff.csv

sweep: $(SWEEPS)

build/channels/sweep_%.csv: $(wildcard circuits/*.spice) sizing/sweep_channels.py
	mkdir -p $(dir $@)
	$(PYTHON) sizing/sweep_channels.py --corner $* --out $@

# ----------------------------------------------------------------------------
# Main job and benches
# ----------------------------------------------------------------------------

convert: build
	signoff sim $(CONFIG) convert --corner $(CORNER)

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: build venv
	$(VENV)/bin/pytest -q tests
	$(MAKE) --no-print-directory signoff

# The drawn core first, since it is short; the monitor's verdict comes last.
# Both run whole even when the first fails.

signoff: build
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@status=0; \
	for config in signoff/rings.toml $(CONFIG); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
