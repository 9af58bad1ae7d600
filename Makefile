# nascent-clock build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/bandsearch.sv rtl/bandsearch_cosim.sv

.PHONY: all build rtl layout test signoff check pending clean

all: signoff

build: rtl layout

rtl: $(BUILD)/rtl/bandsearch.vvp

$(BUILD)/rtl/bandsearch.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL)

layout:
	$(PYTHON) layout/sscore.py

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/nascent_clock.toml

pending:
	@echo "signoff/pending (open items, each with its reason):"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf $(BUILD)
