# ------------------------------------------------------------------------------
# Makefile      simulation, trim, sizing and checks of the filter
# ------------------------------------------------------------------------------

CONFIG  := signoff/qlc_bandpass.toml
PYTHON  := python3
SIGNOFF := signoff

.PHONY: all sim check test signoff pending trim sizing plots

all: check

# ---------------------------------------------------------------- main job
sim:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# ---------------------------------------------------------------- checks
check: test signoff pending

test:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ---------------------------------------------------------------- design
trim:
	$(PYTHON) -m qlc.trim record --config $(CONFIG)

sizing:
	$(PYTHON) -m qlc.sizing

plots:
	$(PYTHON) -m qlc.plots
