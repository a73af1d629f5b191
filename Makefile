PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PAD := sky130_fd_io__top_gpiov2
WORKERS ?= $(shell nproc)

.PHONY: models test netlists sample compare

$(BIN)/knownpad: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

netlists: $(BIN)/knownpad
	$(BIN)/knownpad netlist

models: netlists
	$(BIN)/knownpad liberty --pad $(PAD) --corners tt:25 --workers $(WORKERS)

compare: netlists
	$(BIN)/knownpad compare --pad $(PAD) --corner tt:25 --workers $(WORKERS)

sample: netlists
	@echo "sample started at $$(date +%T)"
	$(BIN)/knownpad liberty --pad $(PAD) --corners tt:25 --grid sample --lib build/sample --workers $(WORKERS)
	@echo "sample ended at $$(date +%T)"

test: sample
	$(BIN)/pytest -q --durations=8 tests
