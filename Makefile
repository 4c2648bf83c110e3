# Karvane build

PYTHON ?= python3
BUILD ?= build

.PHONY: all deps gmid cosim stimuli test loop signoff clean

all: gmid cosim stimuli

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
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# Measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# Whole loop at typical, with the line spectrum
loop: deps cosim stimuli
	signoff sim signoff/karvane.toml sqndr --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/karvane.sim.sqndr/spec/sqndr/tt doc/line_spectrum.png --label "(schematic, tt)"

signoff: all
	signoff run signoff/karvane.toml

clean:
	rm -rf $(BUILD)
