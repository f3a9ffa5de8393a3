# orrery: `make` runs the main job, `make test` the tests (what .ci/run calls).
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all core hand pn coupling sweep em test clean venv
# the core from schematic to extracted sign-off, then the hand analysis and the model report,
# the phase-noise report, and the tank and coupling-switch co-design record
all: $(VENV)/.installed
	$(PY) -m orrery.flow
	$(PY) -m orrery.hand
	$(PY) -m orrery.phase_noise
	$(PY) -m orrery.coupling

core: $(VENV)/.installed
	$(PY) -m orrery.flow

# needs the core's results (build/main/results.json): reports/hand_analysis.md, coupled_model.md
hand: $(VENV)/.installed
	$(PY) -m orrery.hand

# needs the core's extracted netlist (build/main): LTV phase noise at 32 phases per corner, the
# flow's 16-phase short form against it, the noise-transient cross-check: reports/phase_noise.md
pn: $(VENV)/.installed
	$(PY) -m orrery.phase_noise

# the tank and coupling-switch co-design (schematic view): switch schemes and widths, tank
# candidates, dual-core lock edges against the model, the ring of four at tt/ss/ff, loaded phase
# noise: reports/coupling.md and its plots; prints the spec table with the ring_lock row
coupling: $(VENV)/.installed
	$(PY) -m orrery.coupling

# the longer model-against-transient sweep: reports/coupled_sweep.md
sweep: $(VENV)/.installed
	$(PY) -m orrery.coupled_sweep

# the EM bench of the core's coils in its converged form at every RC corner's TopMetal2 sheet
# (Palace, 4 MPI ranks, about 22 minutes): tests/cases/em_core_coil.csv, which the coil model
# is fitted to (`python -m orrery.em --fit` prints the model's constants)
em: $(VENV)/.installed
	$(PY) -m orrery.em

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
