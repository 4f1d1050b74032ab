PYTHON ?= python3
CONFIG := signoff/gienotch.toml
# the drawn blocks first, so that a broken layout shows before the long chain run
CONFIGS := signoff/notch_tank.toml signoff/notch_dac.toml $(CONFIG)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := notch_tank notch_dac

CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: setup run check test layout signoff desense sweep datasheet move flow

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# trim one die at typical and reject the blocker, then list each trimmed cap code
# --at holds the crossing rows of trim at typical too, so each bench runs once
RUN := build/run
run: setup layout
	signoff sim $(CONFIG) trim tones --corner tt --samples 0 --at temp=27 --at vdd=1.2 --out $(RUN); \
	status=$$?; \
	grep -h '^|' $(RUN)/spec/trim/*/command.log $(RUN)/spec/tones/*/command.log || status=1; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

# drawn core, from the klayout.db scripts on the kit's pcells
layout: $(DRAWN:%=build/%.gds)

build/%.gds: layout/%.py
	@mkdir -p build
	$(KLAYOUT_PYTHON) layout/$*.py $@

signoff: setup layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the whole check as CI runs it
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

desense: setup layout
	signoff sim benches/targets.toml desense --corner tt --samples 0

# a temperature and supply change inside one run against runs loaded there, on two mismatch samples
move: setup layout
	signoff sim benches/targets.toml move --corner tt -j 1

# the tester procedure over all 32 cap codes on transistors at every corner, misses listed; make -j4 runs the corners at once
sweep: $(CORNERS:%=sweep-%)

sweep-%: setup layout
	signoff sim benches/targets.toml sweep --corner $* --samples 0 --out build/sweep/$*

# the datasheet's runs and plots; the transistor centres come from make sweep
datasheet: $(CORNERS:%=datasheet-model-%) datasheet-curves
	$(PYTHON) -m gienotch.plots build doc

datasheet-model-%: setup layout
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/datasheet/model_$*

datasheet-curves: setup layout
	signoff sim benches/targets.toml curves --corner tt --samples 0 --out build/datasheet/curves

# the serial interface through the stock flow alone, and the picture of the routed block in doc/
FLOW_RUN := build/notch_spi
flow: setup
	@mkdir -p $(FLOW_RUN)
	SIGNOFF_DIR=$(FLOW_RUN) $(PYTHON) -m gienotch.flow
	$(KLAYOUT_PYTHON) layout/render.py $(FLOW_RUN)/orfs/results/ihp-sg13g2/notch_spi/base/6_final.gds doc/notch_spi_layout.png 600
