# ------------------------------------------------------------------------------
# Makefile      simulation, trim, sizing and checks of the filter
# ------------------------------------------------------------------------------

CONFIG  := signoff/qlc_bandpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  := python3
SIGNOFF := signoff

# The layout script needs klayout, which $PYTHON_EXE has where the machine sets it.
PYTHON_EXE ?= python3
JOBS    := 4

.PHONY: all sim check test signoff pending cpu-table trim sizing plots layout records bank-sweep mismatch iip3-levels crossings \
        model datasheet rtl flow calibration cal-temperature cosim detect-seeds

all: check

# ---------------------------------------------------------------- main job
# The extracted core is simulated, so its drawing comes first.
sim: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# ---------------------------------------------------------------- checks
# Every configuration in signoff/ is run whole and at once, and make fails if
# any run fails. The wall and CPU time of each go into build/ci/times.txt.
check: test layout signoff pending

test:
	$(PYTHON) -m pytest -q

signoff:
	$(PYTHON) -m qlc.runs all $(CONFIGS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CPU minutes by bench and configuration of the last make check, into doc/tables.
cpu-table:
	$(PYTHON) -m qlc.runs cpu-table $(CONFIGS)

# ---------------------------------------------------------------- design
trim:
	$(PYTHON) -m qlc.trim record --config $(CONFIG) --jobs $(JOBS)

layout:
	$(PYTHON_EXE) layout/qlc_core.py --png doc/qlc_core_layout.png

sizing:
	$(PYTHON) -m qlc.sizing

# ---------------------------------------------------------------- calibration
# The controller's testbench and its place and route, as the sign-off run calls them.
rtl:
	mkdir -p build/work/rtl
	SIGNOFF_DIR=$(CURDIR)/build/work/rtl $(PYTHON) -m qlc.logic bench

flow:
	mkdir -p build/work/flow_run
	SIGNOFF_DIR=$(CURDIR)/build/work/flow_run $(PYTHON) -m qlc.logic flow

# Transistor figures of the calibration too long for the sign-off run, at every
# corner and crossing, into trim/calibration.txt.
calibration: layout
	$(PYTHON) -m qlc.calibrate record --jobs $(JOBS)

# The detection with the tank's noise over five seeds at tt and ss_cold_hv,
# into doc/tables/detect_seeds.rst.
detect-seeds: layout
	$(PYTHON) -m qlc.records detect-seeds --jobs $(JOBS)

# Codes calibrated at 27 C, held at -40 C and 85 C, and calibrated again there.
cal-temperature: layout
	$(PYTHON) -m qlc.records cal-temperature --jobs $(JOBS)

# The controller's RTL in d_cosim driving the filter on transistors at tt,
# for its first count and one threshold test, into doc/tables/cosim.rst.
cosim: layout
	$(PYTHON) -m qlc.cosim record

# ---------------------------------------------------------------- model and datasheet
# The model's tables come from the model bench at every corner and over
# temperature at tt. The plots run the ac and iip3 benches in folders of their own.
model:
	$(PYTHON) -m qlc.records model --jobs $(JOBS)

plots:
	$(PYTHON) -m qlc.plots --jobs $(JOBS)

# The results table is read from the last whole sign-off run (make check).
datasheet: model plots
	$(PYTHON) -m qlc.records results

# ---------------------------------------------------------------- records
# Sweeps too long for the sign-off run; each writes a generated table in doc/tables.
records: bank-sweep mismatch iip3-levels crossings

bank-sweep:
	$(PYTHON) -m qlc.records bank --jobs $(JOBS)

mismatch:
	$(PYTHON) -m qlc.records mismatch --samples 100 --jobs $(JOBS)

iip3-levels:
	$(PYTHON) -m qlc.records iip3 --jobs $(JOBS)

crossings:
	$(PYTHON) -m qlc.trim record --config signoff/qlc_crossings.toml --jobs $(JOBS)
	$(PYTHON) -m qlc.records crossings --jobs $(JOBS)
