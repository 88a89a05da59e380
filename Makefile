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

.PHONY: all setup compile drc lvs pex bench bench-schematic bench-reference accuracy kickback-full speccheck \
	check unmet test clean sizing sizing-check tree2-256 tree2-256-mc guardring area-check lef-check tree2-signoff \
	tree2-pex16 gradient picture datasheet lef-openroad accuracy-64 accuracy-256 stair-hold sample256 \
	bench-speed string-drawn
.DEFAULT_GOAL := all

# --output-sync=line: each step's lines appear as they are printed (the benches print one line as
# each run ends), whole lines, never held to the end of a target
all: setup
	$(MAKE) -j$(JOBS) --output-sync=line --no-print-directory check sizing-check tree2-signoff tree2-pex16
	$(MAKE) datasheet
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

# the project's own guard-ring rule check (ladder/guardring.py) on the compiled layout
guardring: compile
	$(PY) -m ladder.guardring --gds $(OUT)/$(CELL).gds --top $(CELL) --json $(RES)/guardring.json

# the area row's figure (GDS bounding box) against the LEF SIZE, area.json and the leaf footprints
area-check: compile
	$(PY) -m ladder.area --out $(OUT) --json $(RES)/area_check.json

# the LEF against its GDS (ladder.lefcheck): every metal shape drawn lies under an OBS or a PIN rect
# of its layer in the LEF (the kit's routing layers, from its tech LEF and layer map), and every LEF
# PIN lies on its own port label of the GDS (the map's label purpose), no other PIN there
lef-check: compile
	$(PY) -m ladder.lefcheck --gds $(OUT)/$(CELL).gds --top $(CELL) --lef $(OUT)/$(CELL).lef --json $(RES)/lef_check.json

pex: compile
	$(PY) -m ladder.pex --out $(OUT) --top $(CELL)

# the three benches (tapdc as a staircase, kickback, c2c; short event lists; the fast decks) on
# both netlists
bench: compile pex
	$(PY) -m ladder.benchrun --out $(OUT) --netlist both --jobs $(JOBS) $(BENCH_ARGS)

# the reference decks (the tap DC sweep; kickback and c2c with Sparse, a 25 ps largest step and a
# separate op) on both netlists at every corner and supply, no Monte Carlo: what the accuracy check
# holds the fast decks to (after bench: each uses every core in turn)
bench-reference: bench
	$(PY) -m ladder.benchrun --out $(OUT) --netlist both --no-mc --setting reference --jobs $(JOBS)

# the fast decks against the reference decks, run by run (ladder.accuracy: nodes 20 uV, recovery
# times 2 %, c2c 2 % or 0.002 LSB, staircase levels 5 uV of the DC sweep)
accuracy: bench bench-reference
	$(PY) -m ladder.accuracy --out $(OUT)

# the schematic netlist only, no extraction (e.g. the 256-tap figures:
#   make TAPS=256 bench-schematic speccheck BENCH_ARGS="--supplies 1.08 --no-mc")
bench-schematic: compile
	$(PY) -m ladder.benchrun --out $(OUT) --netlist schematic --jobs $(JOBS) $(BENCH_ARGS)

# the full event lists of the kickback and c2c benches (spec kickback.*.full)
kickback-full: compile pex
	$(PY) -m ladder.benchrun --out $(OUT) --netlist both --bench kickback,c2c --events full --jobs $(JOBS) $(BENCH_ARGS)

speccheck:
	$(PY) -m ladder.speccheck --out $(OUT)

check: drc lvs guardring area-check lef-check bench accuracy
	$(PY) -m ladder.speccheck --out $(OUT)

# one sign-off verdict line per size built, then the unmet list
unmet:
	$(PY) -m ladder.verdict --build build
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
T2_256 := build/tree2_bench/ladder256
tree2-256: setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(T2_256)
	-$(PY) -m ladder.benchrun --out $(T2_256) --netlist schematic --bench tapdc,kickback,c2c \
	  --supplies 1.08 --no-mc --jobs $(JOBS) --timeout 7200
	$(PY) -m ladder.sample tapdc-record --out $(T2_256) --json reports/tapdc256.json \
	  --made-by "make tree2-256 (benches/tapdc_stair.spice, arch tree2, schematic, 1.08 V, tt/ss/ff)"
	$(PY) -m ladder.sizing_check bench-rows --out $(T2_256) --json reports/tree2_256_rows.json \
	  --made-by "make tree2-256 on $$(date -u +%F) (.venv/bin/python -m ladder.benchrun --out $(T2_256) --netlist schematic --bench tapdc,kickback,c2c --supplies 1.08 --no-mc: the fast decks, tap DC staircase; then .venv/bin/python -m ladder.sizing_check bench-rows)"
	# the speccheck record the unmet list reads (its exit code, not 0 while rows are not run, is in the record)
	-$(PY) -m ladder.speccheck --out $(T2_256) --record reports/ladder256_rows.json \
	  --made-by "make tree2-256 on $$(date -u +%F) (.venv/bin/python -m ladder.benchrun --out $(T2_256) --netlist schematic --bench tapdc,kickback,c2c --supplies 1.08 --no-mc: the chosen design, arch tree2, schematic, 1.08 V, tt/ss/ff, the fast decks; DNL, INL and current from the levels the four channels deliver, tap DC staircase; no layout: the area row is not run)"

# One corner or one Monte Carlo sample of the chosen 256-tap design (schematic): its three benches
# and its six rows, area from the laid-out ladder (make tree2-signoff). CORNER=tt|ss|ff or SAMPLE=i
# (spec monte_carlo.mc40: seed + i).
S256 := build/sample/ladder256
CORNER ?= tt
$(S256)/ladder256.sim.spice: | setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(S256)
sample256: $(S256)/ladder256.sim.spice
	$(PY) -m ladder.sample run --out $(S256) $(if $(SAMPLE),--sample $(SAMPLE),--corner $(CORNER)) \
	  --area $(T2)/ladder256/results/area.json --jobs 3

# The accuracy checks at 64 and 256 taps (the chosen design, schematic, every corner and supply;
# 64 taps also the staircase against the DC sweep), recorded in reports/accuracy_<N>.json
ACC := build/accuracy
accuracy-64 accuracy-256: accuracy-%: setup
	$(PY) -m ladder compile --taps $* --arch tree2 --no-layout --out $(ACC)/ladder$*
	-$(PY) -m ladder.benchrun --out $(ACC)/ladder$* --netlist schematic --no-mc --jobs $(JOBS) --timeout 7200 \
	  --bench $(if $(filter 256,$*),kickback$(,)c2c,tapdc$(,)kickback$(,)c2c)
	-$(PY) -m ladder.benchrun --out $(ACC)/ladder$* --netlist schematic --no-mc --jobs $(JOBS) --timeout 7200 \
	  --setting reference --bench $(if $(filter 256,$*),kickback$(,)c2c,tapdc$(,)kickback$(,)c2c)
	$(PY) -m ladder.accuracy --out $(ACC)/ladder$* --bench $(if $(filter 256,$*),kickback$(,)c2c,tapdc$(,)kickback$(,)c2c) \
	  --record reports/accuracy_$*.json --made-by "make accuracy-$* (arch tree2, schematic, every corner and supply)"
, := ,

# The staircase's hold (ladder.stairhold): the error of each hold at every corner against the
# string's DC taps, and the shortest within the budget, for each design the benches run: the
# flow's 16-tap ladder (both netlists) and the chosen design at 16, 64 and 256 taps (schematic)
stair-hold: setup pex
	$(PY) -m ladder.stairhold --out $(OUT) --netlist both --holds 7,10,14,20 --json reports/stair_hold_binary_16.json \
	  --report reports/stair_hold_binary_16.md --jobs $(JOBS)
	for t in 16 64; do $(PY) -m ladder compile --taps $$t --arch tree2 --no-layout --out build/stairhold/ladder$$t && \
	  $(PY) -m ladder.stairhold --out build/stairhold/ladder$$t --holds 2,3,5 --json reports/stair_hold_tree2_$$t.json \
	  --report reports/stair_hold_tree2_$$t.md --jobs $(JOBS) || exit 1; done
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out build/stairhold/ladder256
	$(PY) -m ladder.stairhold --out build/stairhold/ladder256 --holds 5,6,7 --json reports/stair_hold_tree2_256.json \
	  --report reports/stair_hold_tree2_256.md --jobs $(JOBS)

# ... and its 40-sample Monte Carlo at tt, 1.08 V (spec monte_carlo.mc40): kickback and c2c benches
T2_256_MC := build/tree2_mc40/ladder256
tree2-256-mc: setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(T2_256_MC)
	$(PY) -m ladder.sizing_check mc-dc --taps 256 --out $(T2_256_MC)
	$(PY) -m ladder.benchrun --out $(T2_256_MC) --netlist schematic --bench kickback,c2c \
	  --mc-set mc40 --mc-only --jobs $(JOBS) --timeout 7200
	$(PY) -m ladder.sizing_check mc-rows --out $(T2_256_MC) --dc-out $(T2_256_MC) --json reports/tree2_256_mc40.json

# The chosen design laid out whole (arch tree2; ladder/tiles/tree2_tile.py) at T2_TAPS: compile
# (netlists, GDS, wrapper, LEF, symbol), DRC of the ladder and its wrapper (full deck but density,
# antenna included), LVS of both (no text label on an internal net), the guard-ring check, the
# area cross-check and the LEF check (metal covered, pins on their ports); ladder.blocks judges the
# ladder from its result files.
T2 := build/tree2
T2_TAPS ?= 16 64 256
tree2-signoff: $(foreach t,$(T2_TAPS),$(T2)/ladder$(t)/results/signoff.json)
	@for f in $^; do test -f $$f || { echo "missing $$f"; exit 1; }; done

$(T2)/ladder%/results/signoff.json: setup
	$(PY) -m ladder compile --taps $* --arch tree2 --out $(T2)/ladder$*
	-$(PY) -m ladder.drc --gds $(T2)/ladder$*/ladder$*.gds --top ladder$* --run-dir $(T2)/ladder$*/drc --json $(T2)/ladder$*/results/drc.json
	-$(PY) -m ladder.drc --gds $(T2)/ladder$*/ladder$*_wrap.gds --top ladder$*_wrap --run-dir $(T2)/ladder$*/drc_wrap --json $(T2)/ladder$*/results/drc_wrap.json
	-$(PY) -m ladder.lvs --gds $(T2)/ladder$*/ladder$*.gds --netlist $(T2)/ladder$*/ladder$*.lvs.spice --top ladder$* --run-dir $(T2)/ladder$*/lvs --json $(T2)/ladder$*/results/lvs.json
	-$(PY) -m ladder.lvs --gds $(T2)/ladder$*/ladder$*_wrap.gds --netlist $(T2)/ladder$*/ladder$*_wrap.lvs.spice --top ladder$*_wrap --run-dir $(T2)/ladder$*/lvs_wrap --json $(T2)/ladder$*/results/lvs_wrap.json
	-$(PY) -m ladder.guardring --gds $(T2)/ladder$*/ladder$*.gds --top ladder$* --json $(T2)/ladder$*/results/guardring.json
	-$(PY) -m ladder.area --out $(T2)/ladder$* --json $(T2)/ladder$*/results/area_check.json
	-$(PY) -m ladder.lefcheck --gds $(T2)/ladder$*/ladder$*.gds --top ladder$* --lef $(T2)/ladder$*/ladder$*.lef --json $(T2)/ladder$*/results/lef_check.json
	$(PY) -m ladder.blocks --dir $(T2)/ladder$* --json $@

# Magic R/C extraction of the chosen design's 16-tap ladder and its DC operating point against
# the schematic's (ladder.pex; the 256-tap extraction and the benches on it are the next issue's).
# Its result is read by the unmet list (tree2_pex16), not by the sign-off.
# Then the sizing report's "as drawn" string (reports/sizing.json as_drawn.16) is held to that
# extraction at tt/ss/ff within 3 % (ladder.string_drawn check; a miss fails the target).
tree2-pex16: $(T2)/ladder16/results/signoff.json
	-$(PY) -m ladder.pex --out $(T2)/ladder16 --top ladder16
	$(PY) -m ladder.string_drawn check --dir $(T2)/ladder16 --sizing reports/sizing.json \
	  --json $(T2)/ladder16/results/string_drawn.json

# The string as drawn (ladder.string_drawn measure): Magic's extraction of the chosen design's
# drawn ladder at 64 and 256 taps (about 1 and 10 minutes), the string's resistance in each against
# the schematic's at tt/ss/ff, and the fit of its wiring, tests/cases/string_as_drawn.json, which
# the sizing report's "as drawn" figures read (then `make sizing`). The 16-tap ladder stays out of
# the fit: CI holds the report to its extraction.
SD := build/string_drawn
string-drawn: setup
	for t in 64 256; do $(PY) -m ladder compile --taps $$t --arch tree2 --out $(SD)/ladder$$t && \
	  $(PY) -m ladder.pex --out $(SD)/ladder$$t --top ladder$$t --no-compare || exit 1; done
	$(PY) -m ladder.string_drawn measure --dir $(SD)/ladder64 --dir $(SD)/ladder256 \
	  --json tests/cases/string_as_drawn.json \
	  --made-by "make string-drawn on $$(date -u +%F) (ladder compile --arch tree2, ladder.pex --no-compare at 64 and 256 taps, ladder.string_drawn measure)"

# A picture of the 256-tap layout of the chosen design (not committed: regenerate it here)
picture: $(T2)/ladder256/results/signoff.json
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r ladder/picture.py \
	  -rd gds=$(T2)/ladder256/ladder256.gds -rd png=$(T2)/ladder256/ladder256.png -rd width=2400

# Gradient bench of the string's segment order (ladder/gradient.py): numpy and ngspice, 256 taps,
# at the drawn tree2 ladder's pitches: its row pitch 3.78 um (one segment a row) and its mean
# column pitch (the tap array 534.2 um wide over 16 columns at 256 taps, make tree2-signoff of
# 2026-12-18; the columns stand in mirrored pairs, so the pitch alternates about this mean)
gradient: setup
	$(PY) -m ladder.gradient --taps 256 --col-pitch 33.39 --seg-pitch 3.78 --report reports/gradient.md --json reports/gradient.json --run-dir build/gradient/run

# The tests run after the flow (they read its results); the unmet list is printed last.
test: setup
	$(MAKE) -j$(JOBS) --output-sync=line --no-print-directory check sizing-check tree2-signoff tree2-pex16 \
	  $(DS256)/results/kickback.json
	$(MAKE) datasheet
	$(PY) -m pytest -q tests; rc=$$?; $(PY) -m ladder.verdict --build build || rc=1; \
	  $(PY) -m ladder.unmet --build build || rc=1; exit $$rc

# Datasheet of one size (ladder/datasheet.py): datasheet/ladder$(TAPS).md and its plots in
# datasheet/ladder$(TAPS)/. TAPS=256 (committed) reads reports/ladder256_rows.json,
# tree2_256_rows.json, tapdc256.json, tree2_256_mc40.json, build/tree2/ladder256 (area.json,
# signoff.json, ladder256.png: read when there, said "not read" when not) and its own two runs on
# the schematic netlist in build/datasheet/ladder256, each made once: kickback at ss 1.08 V (about
# 2 min, one core, with the fast deck) and a DC op at tt 1.08 V (about 1 min). Other sizes (the flow's; regenerated by `make`,
# not committed) read build/ladder$(TAPS): design.json, results/speccheck.json, bench.json,
# kickback.json and the ss 1.08 V kickback run's waveform; area.json when there.
DS256 := build/datasheet/ladder256
$(DS256)/ladder256.sim.spice: | setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(DS256)
$(DS256)/results/kickback.json: | $(DS256)/ladder256.sim.spice
	$(PY) -m ladder.benchrun --out $(DS256) --netlist schematic --bench kickback --corners ss \
	  --supplies 1.08 --no-mc --jobs 1 --timeout 1800
ifeq ($(TAPS),256)
datasheet: setup $(DS256)/results/kickback.json
	$(PY) -m ladder.datasheet --taps 256 $(if $(wildcard $(DS256)/results/datasheet_dcop.json),,--run-dc-op)
else
datasheet: setup
	$(PY) -m ladder.datasheet --taps $(TAPS)
endif

# the LEF view in OpenROAD (the platform's tech LEF and make_tracks.tcl read in place); also in make test
lef-openroad: setup
	$(PY) -m pytest -q tests/test_lef_openroad.py

clean:
	rm -rf build

# Benchmark (ladder.benchspeed): the decks as they were and the fast ones side by side at 256
# taps (the chosen design, schematic, tt, 1.08 V), one core each, in one run: reports/bench_speed.md
BSPEED := build/benchspeed/ladder256
bench-speed: setup
	$(PY) -m ladder compile --taps 256 --arch tree2 --no-layout --out $(BSPEED)
	$(PY) -m ladder.benchspeed --out $(BSPEED) --sweep-addresses 16 --jobs $(JOBS) \
	  --json reports/bench_speed.json --report reports/bench_speed.md
