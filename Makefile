PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
PITCH ?=

.PHONY: all build test signoff-leaf signoff-slices clean

all: build

$(BIN)/deft-ring: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

build: $(BIN)/deft-ring
	$(BIN)/deft-ring build $(if $(PITCH),--pitch $(PITCH))

test: $(BIN)/deft-ring
	$(BIN)/python -m pytest -q

signoff-leaf: build
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/leaf.toml

signoff-slices: build
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/deft_ring.toml

clean:
	rm -rf build
