CONFIG := signoff/funask.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := typ_1p20V_27C

.PHONY: all check pattern test signoff tables noise crossings clean layout model model-records plots \
	characteristics

all: test

# Python with what the project imports, outside the tree so that the copies that planted-fault
# runs make stay small; signoff's post scripts find it on PATH
VENV ?= $(or $(TMPDIR),/tmp)/funask-venv
PACKAGES := numpy scipy pytest gdstk matplotlib
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(PACKAGES)
	echo $(PACKAGES) > $@

# main job: decode the pattern at 20 mV, typical corner
pattern: layout
	signoff sim $(CONFIG) pattern --corner $(TYPICAL) --at vin=0.02 --samples 0
	cat build/signoff/funask.sim.pattern/spec/pattern/$(TYPICAL)_vin_0.02/post.log

# the test command that CI runs
check: test layout signoff

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole even when another fails
signoff: model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

tables: $(VENV)/installed
	$(PYTHON) -m funask.gmid

# seeded input noise of the pattern benches
noise: $(VENV)/installed
	$(PYTHON) -m funask.noise_tones

# drawn detector core: kit PCells with the klayout module, then placing and wiring with gdstk
PYTHON_EXE ?= /opt/eda/bin/python3

layout: $(VENV)/installed
	mkdir -p build/layout
	$(PYTHON_EXE) layout/agc_detector.py devices
	$(PYTHON) layout/agc_detector.py draw

# crossings of the specification's ranges, outside CI; the figures go into doc/records.rst
RECORDS := records/funask_records.toml
CROSSINGS := slow_1p08V_0C,fast_1p08V_85C,sf_1p20V_27C,fs_1p20V_27C,slow_passive_fast_1p08V_85C,fast_passive_slow_1p32V_0C
JOBS ?= 8

crossings: layout
	mkdir -p build
	signoff sim $(RECORDS) pattern --corner $(CROSSINGS) --at vin=0.002,0.2 --samples 0 -j $(JOBS) \
		--out build/records/crossings_pattern | tee build/crossings_pattern.log
	signoff sim $(RECORDS) amplitude --corner $(CROSSINGS) --at vin=0.02 --samples 0 -j $(JOBS) \
		--out build/records/crossings_amplitude | tee build/crossings_amplitude.log

# Verilog-A receiver model, compiled for ngspice's pre_osdi
model: build/model/funask_rx.osdi

build/model/funask_rx.osdi: models/funask_rx.va
	mkdir -p build/model
	openvaf $< -o $@

# model records outside CI: the release after a downward step, the code search and the
# amplitude over the input range, at the typical corner; the figures go into doc/records.rst
model-records: layout model
	signoff sim $(RECORDS) model_records --corner $(TYPICAL) --samples 0 \
		--out build/records/model | tee build/model_records.log

# datasheet curves, outside CI: the runs go into build/plots and the pictures into doc/
PLOTS := build/plots
CORNERS := typ_1p20V_27C,slow_1p08V_85C,fast_1p32V_0C,fast_1p32V_85C
TREE = $(shell git describe --always --dirty --abbrev=7)

plots: layout
	signoff sim $(RECORDS) vga_law --corner $(CORNERS) --samples 0 -j 2 --out $(PLOTS)/vga_law
	signoff sim $(CONFIG) noise --corner $(CORNERS) --samples 0 -j 2 --out $(PLOTS)/noise
	signoff sim $(RECORDS) rectifier_levels --corner $(TYPICAL) --at amp=0.03,0.08,0.16,0.24 --samples 0 -j 2 \
		--out $(PLOTS)/rectifier
	signoff sim $(CONFIG) attack --corner $(TYPICAL) --samples 0 --out $(PLOTS)/attack
	signoff sim $(CONFIG) pattern --corner $(TYPICAL) --at vin=0.002,0.2 --samples 0 -j 2 --out $(PLOTS)/pattern
	$(PYTHON) layout/agc_detector.py plot
	$(PYTHON) -m funask.plots gain_law doc/gain_law.png $(PLOTS)/vga_law/spec/vga_law/* --label "tree $(TREE)"
	$(PYTHON) -m funask.plots noise doc/noise.png $(PLOTS)/noise/spec/noise/* --label "tree $(TREE)"
	$(PYTHON) -m funask.plots tp_level doc/tp_level.png $(PLOTS)/rectifier/spec/rectifier_levels/* \
		--label "typical, tree $(TREE)"
	$(PYTHON) -m funask.plots attack doc/attack_typical.png $(PLOTS)/attack/spec/attack/$(TYPICAL) \
		--label "typical, tree $(TREE)"
	$(PYTHON) -m funask.plots startup doc/startup_2mv.png $(PLOTS)/attack/spec/attack/$(TYPICAL) \
		--label "typical, tree $(TREE)"
	$(PYTHON) -m funask.plots pattern doc/pattern_typical.png $(PLOTS)/pattern/spec/pattern/$(TYPICAL)_vin_* \
		--label "typical, tree $(TREE)"

# characteristics table of the datasheet from a whole signoff run of the receiver
VALUES ?= build/signoff/funask/spec/values.csv
RUN ?= signoff run signoff/funask.toml on the tree of commit $(TREE)

characteristics: $(VENV)/installed
	$(PYTHON) -m funask.datasheet --values $(VALUES) "$(RUN)" --output doc/characteristics.rst

clean:
	rm -rf build
