# roic build and tests

KIT ?= sky130A
N ?= 2
SPEC ?= specs/column.yaml
OUT ?= build
PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin

.PHONY: all build test signoff clean

all: build

# set up the virtual environment once
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e .
	touch $@

build: $(VENV)/.installed
	$(BIN)/python -m roic build --kit $(KIT) --spec $(SPEC) --split $(N) --out $(OUT)

test: $(VENV)/.installed
	$(BIN)/python -m pytest -v

signoff: build
	signoff run signoff/column_sky130.toml

clean:
	rm -rf $(OUT)
