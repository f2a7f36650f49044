VENV ?= .venv
PYTHON := $(VENV)/bin/python3
JOBS ?= 8
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/espgmc.toml
TYPICAL_BENCHES := response dc wake noise

.PHONY: all typical test pytest signoff venv plots clean

all: typical

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

typical: $(PYTHON)
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: $(PYTHON)
	signoff run $(CONFIG) -j $(JOBS)

plots: $(PYTHON)
	$(PYTHON) -m espgmc.plots doc/plots

clean:
	rm -rf build spec
