PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PAD := sky130_fd_io__top_gpiov2
WORKERS ?= $(shell nproc)

# every step prints its wall time and the processor time of all its processes
SHELL := /bin/bash
export TIMEFORMAT := %R s wall, %U s user, %S s system

.PHONY: models test netlists sample compare copycheck

$(BIN)/knownpad: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

netlists: $(BIN)/knownpad
	time $(BIN)/knownpad netlist --workers $(WORKERS)

models: netlists
	time $(BIN)/knownpad liberty --pad $(PAD) --corners tt:25 --workers $(WORKERS)

compare: netlists
	time $(BIN)/knownpad compare --pad $(PAD) --corner tt:25 --workers $(WORKERS)

copycheck: netlists
	time $(BIN)/knownpad copycheck --corner tt:25 --workers $(WORKERS)

sample: netlists
	time $(BIN)/knownpad liberty --pad $(PAD) --corners tt:25 --grid sample --lib build/sample --workers $(WORKERS)

test: sample
	time $(BIN)/pytest -q --durations=12 tests
