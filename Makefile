# nascent-clock build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/bandsearch.sv rtl/bandsearch_cosim.sv

.PHONY: all build rtl layout setup test signoff check pending crossings clean

all: signoff

build: setup rtl layout

# Python packages of the measurements, model and tests
setup: $(BUILD)/python-packages.stamp

$(BUILD)/python-packages.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

rtl: $(BUILD)/rtl/bandsearch.vvp

$(BUILD)/rtl/bandsearch.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

layout:
	$(PYTHON) layout/sscore.py

test: build
	$(PYTHON) -m pytest -q tests

# every configuration, each to its own verdict
CONFIGS := signoff/sscore.toml signoff/nascent_clock.toml

# The configurations run side by side, each into its own log, which is printed once both
# have ended, so that each verdict stays the last line of its own output.
signoff: build
	@mkdir -p $(BUILD)/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > $(BUILD)/logs/signoff-$$name.log 2>&1; echo $$? > $(BUILD)/logs/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat $(BUILD)/logs/signoff-$$name.log; \
	    [ "$$(cat $(BUILD)/logs/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending (open items, each with its reason):"
	@cat signoff/pending

check: test pending signoff

# Each block's shortest bench at every corner crossing, outside CI (about two CPU hours)
crossings: build
	$(PYTHON) -m nascent_clock.crossings -j 4

clean:
	rm -rf $(BUILD)
