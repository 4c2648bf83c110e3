# Karvane build

PYTHON ?= python3
BUILD ?= build

.PHONY: all deps gmid cosim stimuli test loop layout layout_figure logic_bench flow signoff clean study windows convergence crossings calibration_seeds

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

$(BUILD)/stimuli/.done: scripts/stimuli.py karvane/post.py
	$(PYTHON) scripts/stimuli.py --out $(BUILD)/stimuli
	touch $@

# Python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib gdstk==1.0.2

# Measurement tests
test: deps
	$(PYTHON) -m pytest -q tests

# Whole loop at typical, with the line spectrum
# signoff sim exits non-zero on an unmet row too, so only a run that left no figure fails here.
LOOP = $(BUILD)/loop

loop: deps cosim stimuli layout
	signoff sim signoff/karvane.toml sqndr --corner tt --out $(LOOP) || \
		grep -q '^sqndr_tt,tt,' $(LOOP)/spec/values.csv
	$(PYTHON) scripts/plot_spectrum.py $(LOOP)/spec/sqndr/tt $(LOOP)/line_spectrum.png \
		--label "(transistors, tt, first integrator extracted)"

# First integrator layout, one GDS per cell
layout:
	$(PYTHON) scripts/layout_integrator1.py --out $(BUILD)/layout

layout_figure: layout
	klayout -zz -rd cells="$(foreach cell,ota1 cmfb1 integrator1_network,$(BUILD)/layout/$(cell).gds)" \
		-rd png=doc/integrator1_layout.png -rd width=1600 -rd height=1000 -r scripts/layout_figure.py

# Calibration logic bench and reset test
logic_bench:
	bash scripts/logic_bench.sh

# Calibration logic through the stock OpenROAD flow
flow:
	bash flow/run.sh

signoff: all
	signoff run signoff/karvane.toml

# Studies outside sign-off, each run once and recorded in doc/
STUDY = $(BUILD)/study
PHASES = 0,5.661232e-07,1.1322464e-06,1.6983696e-06
CORES ?= 4

study: all
	$(PYTHON) scripts/study.py prepare --out $(STUDY)

windows: study
	for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/karvane.toml sqndr --corner $$corner --at tclock=$(PHASES) -j $(CORES) \
			--out $(STUDY)/runs/sqndr_$$corner || exit 1; \
	done
	for corner in tt slow_cold; do \
		signoff sim signoff/karvane.toml ripple --corner $$corner --at tclock=$(PHASES) -j $(CORES) \
			--out $(STUDY)/runs/ripple_$$corner || exit 1; \
	done

convergence: study
	for bench in sqndr_reltol sqndr_gear sqndr_step; do \
		signoff sim $(STUDY)/study.toml $$bench --corner tt --at tclock=$(PHASES) -j $(CORES) \
			--out $(STUDY)/runs/$${bench}_tt || exit 1; \
	done

crossings: study
	signoff sim $(STUDY)/study.toml int1_loop int2_loop fullscale tone power_sequence_vddh power_sequence_vdd \
		--corner fast_hot_low_vdd,typical_high_passives,typical_low_passives -j $(CORES) --out $(STUDY)/runs/crossings

calibration_seeds: all
	for seed in 11 12; do \
		for corner in tt slow_cold; do \
			signoff sim signoff/karvane.toml calibration --corner $$corner --seed $$seed -j $(CORES) \
				--out $(STUDY)/runs/calibration_$${corner}_seed$$seed || exit 1; \
		done; \
	done

clean:
	rm -rf $(BUILD)
