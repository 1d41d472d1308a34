# kanaryflop: `make` builds the whole library (characterisation, cells, views, sign-off, reports);
# `make test` rebuilds every cell from source and runs the tests.
SHELL := /bin/bash
PY    ?= python3.11
VENV  := .venv
BIN   := $(VENV)/bin
# nproc obeys OMP_NUM_THREADS, which this Makefile sets to 1 for ngspice: ask it without
JOBS  ?= $(shell env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS := 1

.PHONY: all venv tools characterise cells views balance signoff measure err-valid detection datasheets layout-metrics not-met test pytest clean

all: tools characterise cells views balance signoff measure err-valid detection datasheets layout-metrics not-met

$(BIN)/kanaryflop: pyproject.toml
	@if command -v $(PY) >/dev/null; then $(PY) -m venv $(VENV); else python3 -m venv $(VENV); fi
	$(BIN)/pip install -q -e '.[test]'
	@touch $@

venv: $(BIN)/kanaryflop

tools: venv
	$(BIN)/kanaryflop check-tools

characterise: venv
	$(BIN)/kanaryflop characterise -j $(JOBS)

cells: venv
	$(BIN)/kanaryflop build -j $(JOBS)

views: cells
	$(BIN)/kanaryflop views -j $(JOBS)

# rise/fall mismatch of every output and CLK->Q skew across drives, from the Liberty just written
balance: views
	$(BIN)/kanaryflop balance

signoff: cells
	$(BIN)/kanaryflop signoff -j $(JOBS)

measure: cells
	$(BIN)/kanaryflop measure
	$(BIN)/kanaryflop compare-seq -j $(JOBS)

# the OR4s sized with the textbook stack factor (k4 = 4), for the comparison in README, Balance:
# a copy of the package in build/naive_stack/ with tests/faults/naive_stack.patch applied builds
# and measures them -> reports/measure/<cell>__naive.json (the product has no switch for it)
.PHONY: naive-stack
naive-stack: venv
	$(BIN)/python tests/naive_stack.py -j $(JOBS)

# when ERR is valid after CLK falls, against the Liberty just written: the datasheet prints it
# and the detection bench reads at it
err-valid: views
	$(BIN)/kanaryflop err-valid -j $(JOBS)

detection: err-valid
	$(BIN)/kanaryflop detection -j $(JOBS)

# the independent constraint bench (issue 31): every constraint table of every Razor and the
# error latch at its first point, at tt, ss and ff, and at every point at tt, each hidden state's
# boundary bisected to 1 ps against lib/'s Liberty -> reports/constraint_bench{,_tt_all}.{md,json}
# (tests/cbench.py); both run, and the target fails if either finds an entry that disagrees
.PHONY: constraint-bench
CBENCH_CELLS := kanaryflop__razor_1 kanaryflop__razor_2 kanaryflop__razor_4 kanaryflop__errlatch_1
constraint-bench: venv
	$(BIN)/python tests/cbench.py --cells $(CBENCH_CELLS) --corners tt ss ff --points first \
	  --jobs $(JOBS) --out reports/constraint_bench; a=$$?; \
	$(BIN)/python tests/cbench.py --cells $(CBENCH_CELLS) --corners tt --points all \
	  --jobs $(JOBS) --out reports/constraint_bench_tt_all; b=$$?; \
	test $$a = 0 && test $$b = 0

datasheets: views measure err-valid
	$(BIN)/kanaryflop datasheet --png

# density and wiring of every cell beside the kit's, from build/cells -> reports/layout_metrics.{md,json}
layout-metrics: venv
	$(BIN)/kanaryflop layout-metrics

# what the library does not meet yet, from the specs and build/cells -> reports/not_met.md
not-met: venv
	$(BIN)/kanaryflop not-met

test: tools cells pytest

pytest: venv
	$(BIN)/pytest -q -n $(JOBS) --dist loadgroup --durations=25 tests

clean:
	rm -rf build

# the benchmark (issue 20): every stage's seconds, memory and simulations, and the projection
# for the specs' cells -> reports/bench.{md,json}; BENCH_STAGES="build signoff" for a subset
.PHONY: bench
BENCH_STAGES ?=
bench: venv
	$(BIN)/kanaryflop bench -j $(JOBS) $(if $(BENCH_STAGES),--stages $(BENCH_STAGES))

# the routed demonstration block (issue 7): build/block/, reports/block.md
.PHONY: block
block: venv
	$(BIN)/python -m block.flow
