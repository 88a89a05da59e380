# UsableLadder flow. `make` compiles and signs off the ladder and prints the specification
# table; `make test` does the same and runs every test. TAPS=16 is the default until 256 is built.
TAPS ?= 16
CELL := ladder$(TAPS)
OUT  := build/$(CELL)
RES  := $(OUT)/results
VENV := .venv
PY   := $(VENV)/bin/python
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS := 1

BENCH_ARGS ?=

.PHONY: all setup compile drc lvs pex bench bench-schematic kickback-full speccheck check unmet test clean \
	sizing sizing-check tree2-256 tree2-256-mc
.DEFAULT_GOAL := all

all: setup
	$(MAKE) -j$(JOBS) --output-sync=target check sizing-check
	$(MAKE) unmet

$(VENV)/.ok: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.ok
	bash signoff/check_tools.sh

compile: setup
	$(PY) -m ladder compile --taps $(TAPS) --out $(OUT)

drc: compile
	$(PY) -m ladder.drc --gds $(OUT)/$(CELL).gds --top $(CELL) --run-dir $(OUT)/drc --json $(RES)/drc.json
	$(PY) -m ladder.drc --gds $(OUT)/$(CELL)_wrap.gds --top $(CELL)_wrap --run-dir $(OUT)/drc_wrap --json $(RES)/drc_wrap.json

lvs: compile
	$(PY) -m ladder.lvs --gds $(OUT)/$(CELL).gds --netlist $(OUT)/$(CELL).lvs.spice --top $(CELL) --run-dir $(OUT)/lvs --json $(RES)/lvs.json
	$(PY) -m ladder.lvs --gds $(OUT)/$(CELL)_wrap.gds --netlist $(OUT)/$(CELL)_wrap.lvs.spice --top $(CELL)_wrap --run-dir $(OUT)/lvs_wrap --json $(RES)/lvs_wrap.json

pex: compile
	$(PY) -m ladder.pex --out $(OUT) --top $(CELL)

# the three benches (tapdc, kickback, c2c; short event lists) on both netlists
bench: compile pex
	$(PY) -m ladder.benchrun --out $(OUT) --netlist both --jobs $(JOBS) $(BENCH_ARGS)

# the schematic netlist only, no extraction (e.g. the 256-tap figures:
#   make TAPS=256 bench-schematic speccheck BENCH_ARGS="--supplies 1.08 --no-mc")
bench-schematic: compile
	$(PY) -m ladder.benchrun --out $(OUT) --netlist schematic --jobs $(JOBS) $(BENCH_ARGS)

# the full event lists of the kickback and c2c benches (spec kickback.*.full)
kickback-full: compile pex
	$(PY) -m ladder.benchrun --out $(OUT) --netlist both --bench kickback,c2c --events full --jobs $(JOBS) $(BENCH_ARGS)

speccheck:
	$(PY) -m ladder.speccheck --out $(OUT)

check: drc lvs bench
	$(PY) -m ladder.speccheck --out $(OUT)

unmet:
	$(PY) -m ladder.unmet --build build

# Sizing as code (ladder/sizing_rules.py): the candidate table, the rule's choice and the sizes it
# writes into ladder/sizing.py (tree2_sizes); the model-versus-ngspice table of the last
# sizing-check run goes into the report.
SIZING_CHECK := build/sizing_check/ladder64
sizing: setup
	$(PY) -m ladder.sizing_rules --report reports/sizing.md --json reports/sizing.json \
	  --write-sizing ladder/sizing.py --check $(SIZING_CHECK)/check.json

# The model against ngspice: the chosen design and the half-switch one at 64 taps (netlists only):
# DC op (current, R_th, path Ron) at tt/ss/ff, 40-sample Monte Carlo at tt, kickback bench at tt/ss/ff
sizing-check: setup
	$(PY) -m ladder.sizing_check --taps 64 --out $(SIZING_CHECK) --json $(SIZING_CHECK)/check.json --jobs $(JOBS)

# The chosen design (arch tree2) at 256 taps, schematic, 1.08 V: the three benches at tt/ss/ff,
# then the speccheck record README "Sizing" quotes (its layout is the next issue's)
T2_256 := build/tree2/ladder256
tree2-256: setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(T2_256)
	$(PY) -m ladder.benchrun --out $(T2_256) --netlist schematic --bench tapdc,kickback,c2c \
	  --supplies 1.08 --no-mc --jobs $(JOBS) --timeout 7200
	$(PY) -m ladder.sizing_check bench-rows --out $(T2_256) --json reports/tree2_256_rows.json
	# the speccheck record the unmet list reads (its exit code, not 0 while rows are not run, is in the record)
	-$(PY) -m ladder.speccheck --out $(T2_256) --record reports/ladder256_rows.json \
	  --made-by "make tree2-256 (the chosen design, arch tree2, schematic, 1.08 V; no layout: the area row is not run)"

# ... and its 40-sample Monte Carlo at tt, 1.08 V (spec monte_carlo.mc40): kickback and c2c benches
T2_256_MC := build/tree2_mc40/ladder256
tree2-256-mc: setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(T2_256_MC)
	$(PY) -m ladder.sizing_check mc-dc --taps 256 --out $(T2_256_MC)
	$(PY) -m ladder.benchrun --out $(T2_256_MC) --netlist schematic --bench kickback,c2c \
	  --mc-set mc40 --mc-only --jobs $(JOBS) --timeout 7200
	$(PY) -m ladder.sizing_check mc-rows --out $(T2_256_MC) --dc-out $(T2_256_MC) --json reports/tree2_256_mc40.json

# The tests run after the flow (they read its results); the unmet list is printed last.
test: setup
	$(MAKE) -j$(JOBS) --output-sync=target check sizing-check
	$(PY) -m pytest -q tests; rc=$$?; $(PY) -m ladder.unmet --build build || rc=1; exit $$rc

clean:
	rm -rf build
