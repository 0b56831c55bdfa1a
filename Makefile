PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
PITCH ?=
JOBS ?= 2

.PHONY: all build esd-drc edge-check extract characterise datasheet test signoff-leaf signoff-slices \
	signoff-abut-kit clean

all: build

$(BIN)/deft-ring: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

build: $(BIN)/deft-ring
	$(BIN)/deft-ring build $(if $(PITCH),--pitch $(PITCH))
	$(BIN)/deft-ring abut $(if $(PITCH),--pitch $(PITCH))
	$(BIN)/deft-ring abut --kit $(if $(PITCH),--pitch $(PITCH))

# the ESD rule deck on every leaf that carries the zap current and every slice; report in build/esd-drc
esd-drc: build
	$(BIN)/deft-ring esd-drc

# the edge rule on every slice, each measured at the width of its prBoundary; reports in build/edge-check
edge-check: build
	$(BIN)/deft-ring edge-check

# the characteriser simulates the very netlist that signoff's own checks extract
extract: build
	PATH=$(abspath $(BIN)):$$PATH signoff extract signoff/deft_ring.toml dr_input_3v3 --out build/extract-log

characterise: extract
	$(BIN)/deft-ring characterise --jobs $(JOBS)

datasheet: characterise
	$(BIN)/deft-ring datasheet

test: $(BIN)/deft-ring
	$(BIN)/python -m pytest -q

signoff-leaf: build
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/leaf.toml

signoff-slices: characterise
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/deft_ring.toml

# dr_abut_kit beside the kit's cells: its drawn checks, about an hour and a half, so not a step of .ci/run
signoff-abut-kit: build
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/abut_kit.toml --only drawn

clean:
	rm -rf build
