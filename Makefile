# Karvane build

PYTHON ?= python3
BUILD ?= build

.PHONY: all deps gmid cosim stimuli test loop layout layout_figure signoff clean

all: gmid cosim stimuli layout

# gm/ID tables
gmid: $(BUILD)/gmid/.done

$(BUILD)/gmid/.done: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out $(BUILD)/gmid
	touch $@

# Calibration logic for d_cosim
cosim: $(BUILD)/cosim/karvane_cal_cosim.so

$(BUILD)/cosim/karvane_cal_cosim.so: logic/karvane_cal.sv logic/karvane_cal_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh $(BUILD)/cosim

# DAC stimuli for the benches
stimuli: $(BUILD)/stimuli/.done

$(BUILD)/stimuli/.done: scripts/stimuli.py
	$(PYTHON) scripts/stimuli.py --out $(BUILD)/stimuli
	touch $@

# Python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib gdstk==1.0.2

# Measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# Whole loop at typical, with the line spectrum
loop: deps cosim stimuli
	signoff sim signoff/karvane.toml sqndr --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/karvane.sim.sqndr/spec/sqndr/tt doc/line_spectrum.png --label "(schematic, tt)"

# First integrator layout, one GDS per cell
layout:
	$(PYTHON) scripts/layout_integrator1.py --out $(BUILD)/layout

layout_figure: layout
	klayout -zz -rd cells="$(foreach cell,ota1 cmfb1 integrator1_network,$(BUILD)/layout/$(cell).gds)" \
		-rd png=doc/integrator1_layout.png -rd width=1600 -rd height=1000 -r scripts/layout_figure.py

signoff: all
	signoff run signoff/karvane.toml

clean:
	rm -rf $(BUILD)
