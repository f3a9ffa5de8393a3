# orrery: `make` runs the main job, `make test` the tests (what .ci/run calls).
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all test clean venv
all: $(VENV)/.installed
	$(PY) -m orrery.flow

test: $(VENV)/.installed
	rm -rf build/ci
	$(PY) -m pytest -v tests
	$(PY) -m orrery.report build/ci

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build
