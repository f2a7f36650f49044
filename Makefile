SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV ?= .venv
PYTHON := $(VENV)/bin/python3
JOBS ?= 8
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/espgmc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# offset is left out: its rows are sigmas over 30 mismatch samples
TYPICAL_BENCHES := response trim noise distortion model range dc wake cmfb gm startup celloffset
TYPICAL_JOBS ?= $(JOBS)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT := build/layout/espgmc_biquad1.gds

comma := ,
space := $(subst ,, )
CROSSINGS := crossings/espgmc_crossings.toml
CROSSING_BENCHES := gm startup cmfb trim dc wake response
CROSSING_CORNERS := ss_hot_low ff_cold_low ss_rc_low ff_rc_high ff_rc_high_low fs_cold_low fs_hot_high ff_rc_high_hot_high
CROSSING_JOBS ?= $(JOBS)

WHOLE_RUN ?= build/signoff/espgmc
PLOT_RUNS ?= $(WHOLE_RUN)
TABLE_RUNS ?= $(WHOLE_RUN)
HD3_CSV := doc/hd3_sweep.csv
HD3_AMPLITUDES := 100,200,300,400,500
HD3_CORNERS := tt:1.8 ss_cold:1.62 ff_hot:1.98
HD3_JOBS ?= 2

HEADROOM := headroom/espgmc_headroom.toml
HEADROOM_CORNERS := tt ss_cold ff_hot ss_cold_rclow ff_hot_lowvdd
HEADROOM_JOBS ?= 2

.PHONY: all typical test pytest signoff venv plots layout layout-png crossings headroom twotone model-runs code-sweep \
	trim-yield hd3-sweep hd3-table datasheet-tables clean

all: typical

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# prints every figure and the rows that missed; fails only when a bench could not run
typical: $(PYTHON) $(LAYOUT)
	@$(PYTHON) -m espgmc.typical $(CONFIG) $(TYPICAL_BENCHES) --jobs $(TYPICAL_JOBS) --out build/typical

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

# each configuration's last line is its verdict
signoff: $(PYTHON) $(LAYOUT)
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

layout: $(LAYOUT)

$(LAYOUT): layout/espgmc_biquad1.py layout/devices.py $(wildcard circuits/*.spice)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/espgmc_biquad1.py $@

layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUT) doc/plots/layout_biquad1.png

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: $(PYTHON) $(LAYOUT)
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) \
		-j $(CROSSING_JOBS) --out build/crossings/run | tee build/crossings/figures.txt

# least Vds - Vdsat of every device group at rest, outside CI; device parameters need the schematic
headroom: $(PYTHON)
	@mkdir -p build/headroom
	signoff sim $(HEADROOM) headroom --corner $(subst $(space),$(comma),$(HEADROOM_CORNERS)) --schematic \
		-j $(HEADROOM_JOBS) --out build/headroom/run | tee build/headroom/figures.txt

# two-tone transient of the trimmed filter against the trim's AC gains, outside CI
twotone: $(PYTHON) $(LAYOUT)
	signoff sim twotone/espgmc_twotone.toml twotone --corner tt -j 1 --out build/twotone

# the model at every corner and temperature, outside CI
MODEL_RUNS := build/model
MODEL_TEMPS := 0,27,85
MODEL_JOBS ?= 4
MODEL_SAMPLES ?= 10000

model-runs: $(MODEL_RUNS)/done

$(MODEL_RUNS)/done: $(PYTHON) $(LAYOUT) $(wildcard circuits/*.spice benches/*.sp) \
		espgmc/blocks.py espgmc/benches.py espgmc/model.py espgmc/session.py
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	ESPGMC_MODEL_TEMPS=$(MODEL_TEMPS) signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot \
		-j $(MODEL_JOBS) --out $(MODEL_RUNS)/corners | tee $(MODEL_RUNS)/corners.txt
	ESPGMC_MODEL_TEMPS=$(MODEL_TEMPS) signoff sim $(CROSSINGS) model --corner ss_rc_low,ff_rc_high \
		-j $(MODEL_JOBS) --out $(MODEL_RUNS)/crossings | tee $(MODEL_RUNS)/crossings.txt
	signoff sim $(CONFIG) gm --corner tt --samples 30 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/gm \
		| tee $(MODEL_RUNS)/gm.txt
	signoff sim $(CONFIG) celloffset --corner tt --samples 30 -j $(MODEL_JOBS) --out $(MODEL_RUNS)/offset \
		| tee $(MODEL_RUNS)/offset.txt
	touch $@

code-sweep: $(MODEL_RUNS)/done
	$(PYTHON) -m espgmc.sweep $(MODEL_RUNS)/corners $(MODEL_RUNS)/crossings \
		--csv doc/code_sweep.csv --png doc/plots/code_sweep.png | tee build/code_sweep.txt

trim-yield: $(MODEL_RUNS)/done
	$(PYTHON) -m espgmc.yieldmc $(MODEL_RUNS)/corners $(MODEL_RUNS)/crossings \
		--gm $(MODEL_RUNS)/gm --offset $(MODEL_RUNS)/offset --samples $(MODEL_SAMPLES) \
		--csv doc/trim_yield.csv --png doc/plots/trim_yield.png | tee build/trim_yield.txt

plots: $(PYTHON)
	$(PYTHON) -m espgmc.plots doc/plots $(addprefix --run ,$(PLOT_RUNS)) --hd3 $(HD3_CSV)

# distortion against tone amplitude, outside CI; the corner's own supply also
# stands in for the 1.62 V row, which would otherwise double the runs. signoff sim
# exits 1 when the large tones miss the rows, so the table step checks every run.
hd3-sweep: $(PYTHON) $(LAYOUT)
	@for pair in $(HD3_CORNERS); do \
		corner=$${pair%%:*}; vdd=$${pair##*:}; \
		signoff sim $(CONFIG) distortion --corner $$corner --at tone_mvpp=$(HD3_AMPLITUDES) --at vdd=$$vdd \
			--at vicm=1.0 -j $(HD3_JOBS) --out build/hd3/$$corner || true; \
	done
	$(MAKE) hd3-table

hd3-table: $(PYTHON)
	$(PYTHON) -m espgmc.sheet hd3 $(HD3_CSV) $(wildcard build/hd3/tt build/hd3/ss_cold build/hd3/ff_hot) \
		--command "make hd3-sweep: signoff sim $(CONFIG) distortion --corner CORNER --at tone_mvpp=$(HD3_AMPLITUDES) --at vdd=VDD --at vicm=1.0 for CORNER:VDD in $(HD3_CORNERS)"
	$(PYTHON) -m espgmc.plots doc/plots --hd3 $(HD3_CSV) --only hd3

datasheet-tables: $(PYTHON)
	$(PYTHON) -m espgmc.sheet tables doc/characteristics.rst $(TABLE_RUNS) --command "make datasheet-tables"

clean:
	rm -rf build spec
