PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
PAD := sky130_fd_io__top_gpiov2
WORKERS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
# the kit's older model set, which its pad tables follow; compared with the kit for study, never made a view
OLDER_MODELS := $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice

# every step prints its wall time and the processor time of all its processes
SHELL := /bin/bash
export TIMEFORMAT := %R s wall, %U s user, %S s system

.DELETE_ON_ERROR:
.PHONY: models test netlists sample compare compare-ff compare-older model-sets offset copycheck solver cv ladders gatenet gatenet-report pad-in-step

# what the netlists, the CI sample and the gate-net deck are made from; each is remade when one of these changes
SOURCES := pyproject.toml signoff/knownpad.toml $(wildcard knownpad/*.py knownpad/*.csv knownpad/decks/* knownpad/templates/*)
NETLIST := build/netlist/$(PAD).extracted.spice
SAMPLE := build/sample/knownpad__top_gpiov2_tt_25.lib
GATENET := build/gatenet/gpio_ext.spice

$(BIN)/knownpad: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

netlists: $(NETLIST)

$(NETLIST): $(BIN)/knownpad $(SOURCES)
	time $(BIN)/knownpad netlist --workers $(WORKERS)

# the corners of the library, each arc type judged against its kit bound (reports/kit-model-sets.md)
models: netlists
	time $(BIN)/knownpad liberty --pad $(PAD) --corners tt:25,ss:125,ff:-40 --workers $(WORKERS)

compare: netlists
	time $(BIN)/knownpad compare --pad $(PAD) --corner tt:25 --workers $(WORKERS)

# ff:-40 against the kit, each arc type within its bound from reports/kit-model-sets.md
compare-ff: netlists
	time $(BIN)/knownpad compare --pad $(PAD) --corner ff:-40 --workers $(WORKERS)

# both compared corners on the older model set, which the model-set study reads beside the two above
compare-older: netlists
	time $(BIN)/knownpad compare --pad $(PAD) --corner tt:25 --models $(OLDER_MODELS) --workers $(WORKERS)
	time $(BIN)/knownpad compare --pad $(PAD) --corner ff:-40 --models $(OLDER_MODELS) --workers $(WORKERS)

# the shift and kit bound of each arc type at ff:-40 from the four comparisons' CSV files, and the hd inverter
# and buffer on both sets
model-sets: $(BIN)/knownpad
	time $(BIN)/python -m knownpad.modelsets reports/kit-model-sets.md --corner ff:-40 --workers $(WORKERS)

offset: netlists
	time $(BIN)/python -m knownpad.offset reports/kit-offset-ff.md --workers $(WORKERS)

# every signal pin at the three corners, and the PAD report at ss:125
cv: netlists
	time $(BIN)/knownpad cv --pad $(PAD) --pin all --corner tt --temp 25 --summary reports/cv-pins-tt.md --workers $(WORKERS)
	time $(BIN)/knownpad cv --pad $(PAD) --pin all --corner ss --temp 125 --summary reports/cv-pins-ss.md --workers $(WORKERS)
	time $(BIN)/knownpad cv --pad $(PAD) --pin all --corner ff --temp -40 --summary reports/cv-pins-ff.md --workers $(WORKERS)
	time $(BIN)/knownpad cv --pad $(PAD) --pin PAD --corner ss --temp 125 --to reports --workers $(WORKERS)

# the fixed ladder list, reduced and checked; no netlist needed
ladders: $(BIN)/knownpad
	time $(BIN)/python -m knownpad.reduction reports/ladders.md --workers $(WORKERS)

# the predriver-to-gate nets extracted with resistance, the deck that tests/cases/gpio_ext.spice commits
gatenet: $(GATENET)

$(GATENET): $(NETLIST)
	time $(BIN)/knownpad gatenet --workers $(WORKERS)

# every gate net of the committed deck reduced and checked, with its report
gatenet-report: netlists
	time $(BIN)/python -m knownpad.gatenet reports/gate-net.md --workers $(WORKERS)

copycheck: netlists
	time $(BIN)/knownpad copycheck --corner tt:25 --workers $(WORKERS)

# every figure on KLU against the default matrix solver, one session an item (reports/solver.md)
solver: netlists
	time $(BIN)/python -m knownpad.solver reports/solver.md --corner tt:25 --workers $(WORKERS)

sample: $(SAMPLE)

$(SAMPLE): $(NETLIST)
	time $(BIN)/knownpad liberty --pad $(PAD) --corners tt:25 --grid sample --lib build/sample --workers $(WORKERS)

# the time step of PAD to IN against a fine step (reports/pad-in-step.md)
pad-in-step: netlists
	time $(BIN)/python -m knownpad.pad_in reports/pad-in-step.md --corner tt:25 --workers $(WORKERS)

# the sample's sessions and the gate nets' one transient share the cores; the sub-make builds the netlists once
test: $(BIN)/knownpad
	$(MAKE) -j 2 sample gatenet
	time $(BIN)/pytest -q --durations=12 tests
