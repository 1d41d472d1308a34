# kanaryflop: `make` builds the whole library, `make test` runs the tests.
SHELL := /bin/bash
PY    ?= python3.11
VENV  := .venv
BIN   := $(VENV)/bin
JOBS  ?= $(shell nproc)
export OMP_NUM_THREADS := 1

.PHONY: all venv tools characterise cells signoff test clean

all: venv tools characterise cells signoff

$(BIN)/kanaryflop: pyproject.toml
	@command -v $(PY) >/dev/null || PY=python3; $${PY:-$(PY)} -m venv $(VENV) || python3 -m venv $(VENV)
	$(BIN)/pip install -q -e '.[test]'
	@touch $@

venv: $(BIN)/kanaryflop

tools: venv
	$(BIN)/kanaryflop check-tools

characterise: venv
	$(BIN)/kanaryflop characterise -j $(JOBS)

cells: venv
	$(BIN)/kanaryflop build -j $(JOBS)

signoff: venv
	$(BIN)/kanaryflop signoff -j $(JOBS)

test: venv tools
	$(BIN)/pytest -q -n $(JOBS) tests

clean:
	rm -rf build
