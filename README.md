# UsableLadder

A shared resistor-string reference ladder for a four-channel time-interleaved converter on
IHP SG13G2 (1.2 V), written as a Python array compiler whose outputs are signed off with the
kit's own decks: KLayout DRC and LVS, Magic R/C extraction and ngspice benches over corners and
Monte Carlo mismatch.

## The two commands

On a fresh machine of this project's kind (tools on PATH, `PDK_ROOT` and `PYTHON_EXE` set):

```
make          # set up, compile the 16-tap ladder, sign it off, print the specification table and the unmet list
make test     # the same, then every test (gate tests, planted faults, cross-checks), then the unmet list
```

`make` installs the pinned Python packages of requirements.txt into `.venv` (with the system's
site packages) and checks for klayout, magic, ngspice, xschem, the kit and `$PYTHON_EXE`.
`TAPS=64` or `TAPS=256` selects another size (not yet signed off: see the unmet list; with the
binary design its bench step stops at once, because no staircase hold has been measured for the
binary design at 64 or 256 taps: `make stair-hold` measures the flow's 16-tap one and the chosen
design's, see `benches/README.md`).
CI runs `bash .ci/run`, which installs the apt packages it needs and runs `make test`.

### CI time

The specification: CI ends within 60 minutes. `.ci/run` takes its start before any install step
and ends with `.ci/budget`, which fails the run (exit 1, "ci: FAILED: the run took N s, past the
budget of 3600 s") when it took longer than `spec/ladder.yaml` `ci.budget_min` (60 minutes);
a budget it cannot read fails too (exit 2). `tests/test_ci_budget.py` holds the gate to 3599 /
3600 s (pass) and 3601 s (fail) and to the case c-citime's figures. The run's length is not a
figure of the design: it depends on the machine and on what else runs on it, so the gate decides
each run by its own clock.

Two machines of this workplace's kind were measured; `/proc/cpuinfo` names their processors: A,
an AMD EPYC (the runs of d32f769; its model string was not recorded beyond that), and B, an
"Intel(R) Xeon(R) Processor @ 2.00GHz" (the runs of e889e58). The older runs' processors were not
recorded.
On B the same 156 16-tap bench runs took 2.7 times as long on 8 cores as on A (401 s against 147
s), and 4.3 times on 2 cores (1366 s against 316 s).

Measured (`bash .ci/run` on a clean clone, empty HOME, CI=true, no standard input, ../shared
beside it):

| commit | machine | cores (`nproc`) | the machine's other cores | result | whole run | flow (`make test` up to pytest) | tests |
|---|---|---|---|---|---|---|---|
| e889e58 (2026-12-19) | B | 8 | none | green, 1694 passed, unmet list 23 items | 2388 s | 932 s (the 16-tap benches 401 s for 156 runs, the reference decks 216 s for 36) | 1453 s |
| e889e58 (2026-12-19) | B | 2 (`taskset -c 0,1`) | idle | **failed by the time gate**: 1694 passed, unmet list 23 items, then "ci: FAILED: the run took 4640 s, past the budget of 3600 s", exit 1 | 4640 s | 3015 s (the 16-tap benches 1366 s for 156 runs, the reference decks 548 s for 36) | 1622 s |
| d32f769 (2026-12-19) | A | 8 | none | green, 1694 passed, unmet list 23 items | 1016 s | 486 s (the 16-tap benches 147 s for 156 runs, the reference decks 108 s for 36) | 530 s |
| d32f769 (2026-12-19) | A | 2 (`taskset -c 0,1`) | idle | green, 1694 passed, unmet list 23 items | 1436 s | 893 s (the 16-tap benches 316 s for 156 runs, the reference decks 199 s for 36) | 542 s |
| a7eeb50 (2026-12-19) | not recorded | 8 | none | green, 1694 passed, unmet list 23 items | 915 s | 359 s | 555 s |
| a7eeb50 (2026-12-19) | not recorded | 2 (`taskset -c 0,1`) | idle but for this session's editing | green, 1694 passed, unmet list 23 items | 2041 s | 1392 s (the 16-tap benches 539 s for 156 runs, the reference decks 282 s for 36) | 646 s |
| 50c9761 (2026-12-19) | not recorded | 8 | none | green, 1694 passed, unmet list 23 items | 1187 s | 481 s | 701 s |
| 8fa6e81 (2026-12-19) | not recorded | 2 (`taskset -c 0,1`) | used in part by this session's other work (a helper's compiles and tests on four of them) | green, 1586 passed | 1941 s | 1250 s (the 16-tap benches 533 s for 156 runs, the reference decks 298 s for 36) | 688 s |

The runs of d32f769 and e889e58 are of the code this README describes: the commits after d32f769
change this section only. a7eeb50's code differs from it only in two readers (ladder.unmet,
ladder.datasheet).

So, from these runs: CI ends within the 60 minutes on 8 cores of machine A (1016 s) and of
machine B (2388 s), and on 2 idle cores of machine A (1436 s); the two commands and `.ci/run` need
nothing more. It does **not** on 2 cores of machine B, even with its other six cores idle: 4640
s, and `.ci/run` fails that run (exit 1). Nor on 2 cores while the other six carry other work:
the issue's run of commit 8fa6e81 took 5287 s there (the 16-tap benches 1494 s, the tests 1676
s; its machine's processor is not known here), and `.ci/run` fails such a run instead of
printing its time and passing. The run has not been made to fit 2 cores of machine B: that is
not done, and such a run fails.

## What the compiler writes

`.venv/bin/python -m ladder compile --taps 16 --out build/ladder16` writes, from one in-memory
description (`ladder/design.py`). The compiler runs in the project's own Python: `make setup` (or
`make`) makes `.venv` with the pinned packages; the system's `python3` lacks them. Every
`python -m ladder...` line below means `.venv/bin/python -m ladder...`.

| file | what |
|---|---|
| ladder16.sim.spice | simulation form: X-calls of the kit subcircuits `rppd`, `sg13_lv_nmos`, `sg13_lv_pmos`, `mm_ok=1` |
| ladder16.lvs.spice | LVS form read by the kit's KLayout deck |
| ladder16_wrap.lvs.spice | a wrapper cell that calls the ladder by position (LVS catches a port-order change) |
| ladder16.gds, ladder16_wrap.gds | layout, rppd from the kit PCell under `klayout -zz -r` |
| ladder16.lef | MACRO, CLASS BLOCK, SIZE = GDS bounding box, one PIN per port with its direction and use (SEL* INPUT SIGNAL, OUT* OUTPUT ANALOG, VREFN/VREFP INPUT ANALOG, VDD POWER, VSS GROUND) and the shapes of its pin rectangles, OBS over the whole bounding box on every metal layer the GDS draws (a router takes any area of a layer that no PIN or OBS covers as free to route); `ladder.lefcheck` (step lef-check) holds the LEF to the GDS: the metal covered, and each PIN on its own port label |
| ladder16.sym | xschem symbol, pins in the .SUBCKT order; its `spice_sym_def` reads ladder16.sim.spice (absolute path) into the netlist xschem writes |

Any tap count but 16, 64 or 256 is refused with an error and nothing is written. An `--out`
that is a file, lies under a file or cannot be written is refused with a one-line error and exit
code 2, and nothing is written (`tests/test_cli.py`).

`--arch tree2` selects the design the sizing code chose (see "Sizing"): a two-level tree with
one-hot decoders, laid out whole (see "The chosen design's layout"); `--no-layout` writes its
netlists and symbol only. Its sizes are for the span the specification applies (`reference:`); a
compile whose sizes were made for another span is refused ("rerun `make sizing`"). The default
(`--arch binary`) is still the first design: making tree2 the default is on the unmet list.

## Using the ladder (datasheet, xschem, OpenROAD)

- Datasheet: `make datasheet TAPS=N` writes `datasheet/ladder<N>.md` and its plots: pin table
  (direction, use, function, bit order: SEL<c>_0 is the LSB), the address-to-tap map (address a
  selects tap a; tap k = VREFN + k (VREFP - VREFN)/(N - 1)), span and LSB at each supply, the
  specification table (value, limit, margin, verdict, run and seed), Monte Carlo histograms,
  INL/DNL against code, a kickback waveform at ss with the 0.5 LSB band, the layout picture, and
  what was not run. `datasheet/ladder256.md` (the chosen design) is committed; the flow's 16-tap
  page is regenerated by `make` and not committed. The 256-tap page's "What was not run, and why"
  is made from the records, not typed: the CI Monte Carlo set's size from `spec/ladder.yaml`
  (`monte_carlo.ci.samples`, 40) and whether this build ran it (the unmet list's own check); the
  256-tap extraction from `tests/cases/string_as_drawn.json` (`make string-drawn`: the string's
  extracted / schematic current, 0.713 / 0.725 / 0.700 at tt / ss / ff) and the figures of the
  independent extraction check (`tests/fixtures/extracted256_independent.json`, taken from
  elsewhere: recovery > 11.76 ns and c2c 2.75 LSB at ss, both FAIL), said to be missed after
  extraction in the page's status line and beside its extracted lines; a record that is absent is
  said absent, never replaced by a figure. `tests/test_datasheet_notrun.py` holds the committed
  page and a page regenerated in CI to them (and case c-datasheet).
- xschem: place `build/ladder16/ladder16.sym` in a testbench and netlist it with the kit's
  xschemrc; the symbol's `spice_sym_def` puts the ladder's `.subckt` into the netlist, so the
  deck simulates with no `.include` (`tests/test_xschem.py` netlists such a testbench in batch and
  checks OUT0 against the divider). The symbol names the netlist by absolute path: after moving
  the folder, compile again into the new place.
- OpenROAD: every pin's centre lies on a routing track of the kit platform's `make_tracks.tcl`
  (Metal2 every 0.42 um in x, Metal1/Metal3 every 0.48 um in y) when the macro is placed R0 with
  its origin on a multiple of 0.42 um in x and 0.48 um in y; `tests/test_lef_openroad.py` (also
  `make lef-openroad`) reads the LEF with the platform's tech LEF, places it and runs pin access
  with no DRT warning. Every subcell of the GDS is named `<top>__<name>` (the kit's PCell variants
  too), so the GDS merges into a chip without name clashes; Magic's extraction flattens the
  PCell cells by those names.

## The flow (Makefile targets) and how each step decides

compile → drc, lvs (ladder and wrapper), pex (Magic R and C) → bench (three benches, each at
tt/ss/ff × 1.08/1.32 V on schematic and extracted netlists and in the specification's
40-sample CI Monte Carlo (`spec/ladder.yaml` `monte_carlo.ci`, seeds 20261217..20261256) at
tt, 1.08 V on the schematic: the tap DC levels through the trees as a transient staircase and
the ladder current, the kickback / tap-recovery bench and the dynamic channel-to-channel bench;
one line printed as each run ends) → bench-reference and accuracy (the same runs, Monte Carlo
aside, on the reference decks, and the fast decks held to them) → check (the specification
table) → unmet: first one sign-off verdict line per size built (`ladder.verdict`:
e.g. "ladder16 (binary) signed off: DRC 0 + 0 (wrapper), LVS match (ladder, wrapper), LEF covers
the drawn metal, pins on their ports, extraction ok, N/N bench runs ok, accuracy against the reference decks ok (36 pairs), stretch rows: ..."; a tree2 ladder laid out whole says what of it is
signed off and what was not run), then the unmet list under its headings: binding rows, parts
not built, faults not caught, faults not run here (`make` does not apply the faults; `make test`
does), review. The unmet list exits 1 when a row once met is missed or an input is missing or
garbled, never for unmet items alone; the verdict lines exit 2 on a garbled result file.
Only a result of the build marks a part built: a file committed under `reports/` is a run this
commit did not make, so it is printed beside its item ("recorded in ..., not run here, never
counted") and never takes the item off the list (`ladder.unmet` refuses a manifest result
outside `build/`). So the list holds the specification's CI Monte Carlo at the binding size
(`mc40_ci`: the 40 samples of the 256-tap ladder, which CI does not run; CI runs the 40 at 16
taps, a stretch size), the 256-tap tap DC bench of the chosen design (`tapdc256_tree2`), and
the hand-written reference netlists the specification's acceptance asks tiler tests to compare
with (`refnet64`, `refnet16_tree2`: only the 16-tap binary one, `tests/cases/ladder16_reference.spice`,
exists). `.ci/run` runs the case c-unmet (`../shared/cases/c-unmet/check.sh`) after `make test`.
The sign-off steps run in parallel over the cores (`make -j`, `--output-sync=line`: each step's
lines appear as they are printed, so the benches' and the sizing check's one line a run show
progress); each ngspice run has one thread.

| step | tool | pass means |
|---|---|---|
| drc | kit `run_drc.py`, `--antenna`, `--no_density`; main, maximal (extra), recommended, off-grid and angle rules | zero `<item>` in the `.lyrdb` and every section's log present, the main and maximal logs ending in "completed"; an empty report with a non-zero exit or an `ERROR` line of `run_drc.py` is undecided and fails; the result file of an earlier run is removed first; density and fill are not checked on a block without fill (only on a finished tile); a run in which KLayout crashed decides nothing and the whole deck runs again, 3 runs at most (see "When KLayout crashes") |
| lvs | kit `run_lvs.py --run_mode=deep`, strict ports, no `--implicit_nets`, no `--ignore_top_ports_mismatch` | log says the netlists match, the `.lvsdb` is whole (balanced) and its cross-reference holds no error entry, device counts per model agree, no black box; run on the ladder and on `ladder16_wrap`, which calls the ladder by position; a non-zero exit of `run_lvs.py` fails, and its own "Status PASS" summary line is never read (see below); a run in which KLayout crashed decides nothing and runs again, 3 runs at most |
| pex | Magic with the kit's magicrc: devices, R (extresist), C with coupling | ports in the schematic's order, device counts equal, R and C present, no shorted ports, a DC op within 5 mV / 2 % of the schematic (currents of 1 uA or more; a non-finite value fails) |
| bench | ngspice, `benches/tapdc_stair.spice` (the tap DC staircase), `benches/kickback.spice` (benches kickback and c2c, fast setting: KLU, largest step 25 ps, the op read from the transient), `benches/switch_path.spice` (the kickback cross-check) | the staircase's second reader: every level a channel delivers within 0.01 LSB of the string's DC tap of its address (a step not settled fails); every run ends, parses and carries every value; ngspice's error, abort and singular-matrix lines fail the run; an op must be solved, by plain Newton or by ngspice's fallback chain (dynamic gmin, true gmin, source stepping; each ends with a Newton solve of the unchanged circuit): a failed method not followed by a later one, or failed source stepping, fails the run; the number of fallback methods started is kept in bench.json; a missing extracted netlist is "not run", never a pass, and fails the step (exit 1); the Monte Carlo samples must differ from each other and from the nominal run by more than 1 uV; kickback and c2c runs also need ngspice's own `meas` of each capacitor (the second reader) within 10 uV of the Python reader, and the reduced model (benches/switch_path.spice) within 0.6..1.4 of the waveform: its time at every kickback event, its spread at the c2c address that sets the figure (see Kickback benches) |
| accuracy | `ladder.accuracy`, after the reference decks ran (`--setting reference`: the DC sweep `benches/tapdc.spice`; kickback and c2c with Sparse, 25 ps, a separate op) at every corner and supply, both netlists | each fast run within its reference run's: every measured node 20 uV (the event's capacitor and every string tap at every measurement instant, the DC op's taps), every recovery time 2 %, c2c 2 % or 0.002 LSB, every staircase level 5 uV of the sweep's; a run without its twin, a failed run or a missing or garbled result fails (exit 1, 2) |
| check | `ladder.speccheck` against `spec/ladder.yaml` | binding rows (256 taps, 1.08 V) pass; at 16 taps every row is stretch and gates nothing |
| guardring | `ladder.guardring` (the project's own KLayout Python check, read flat from the GDS) | five checks, each run and passed: every device (MOS gates, rppd bodies) inside one closed P+ substrate-tie ring (Activ and pSD outside NWell, carrying Cont); the ring never narrower than the leaf's 0.36 um tie (one contact 0.16 + 2 x 0.07 enclosure = 0.30 at least); walking each side, no stretch without Cont over 0.50 um (drawn pitch 0.34 + one contact 0.16: the drawn ring shows at most 0.38, one missing contact 0.52); Metal1 over the ring an unbroken closed loop over every contact; a Metal1 "VSS" label, and no other, on the ring's Metal1. Exit 1 on any failure (an empty layer, no ring, an exception), 2 on a missing, empty or garbled GDS |
| area-check | `ladder.area` | the GDS bounding box (gdstk), the LEF SIZE and `results/area.json` agree within 1e-6 (area, width and height); the leaf footprints of every device in `design.json` sum to at most the GDS area, and GDS / footprint sum lies in 2.0..4.5 for the binary design (measured 2.922 / 3.003 / 3.334 at 16 / 64 / 256 taps by `python -m ladder compile --taps N` and `python -m ladder.area`, 2026-12-18, with the pins on the routing tracks; so a factor 2 in the box or the sum, either way, falls outside: 1.46..1.67 or 5.85..6.67); for the chosen design (arch tree2) each decoder line and address inverter counts as one drawn decoder cell (`tests/cases/leaf_footprints.json`, `dec_cell`), and the band is 2.1..4.2 (measured 3.485 / 2.974 / 2.552 at 16 / 64 / 256 taps: a factor 2 either way gives 1.28..1.74 or 5.10..6.97); a size not in the table is refused |
| lef-check | `ladder.lefcheck` (the project's own check, apart from the LEF writer: KLayout Python reads the GDS flat, the LEF is parsed as text) | two terms, both judged on every run. Coverage: for every metal routing layer of the kit (Metal1..Metal5, TopMetal1, TopMetal2: the names from the kit's tech LEF `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, TYPE ROUTING, their GDS drawing, pin and fill numbers from the kit's `libs.tech/klayout/tech/sg13g2.map`), the shapes the GDS draws lie inside the union of the LEF's OBS and PIN rectangles of that layer (LEF coordinates moved by ORIGIN + the FOREIGN point): nothing uncovered, not one database unit; the JSON gives per layer the uncovered area, polygons and example boxes. Pins on their ports: the ports are the GDS's own text labels on a metal's label purpose (the map's `NAME <layer>/PIN` rows, e.g. Metal2 text at 10/25) that lie on a pin shape of that metal (the map's PIN row, e.g. 10/2) or carry the name of a LEF PIN; every such port label must lie inside a rectangle, on its metal, of the LEF PIN of its name (the edge counts as inside, as KLayout's Box.contains has it) and inside no rectangle of another PIN; a label whose name has no PIN fails; every PIN must hold at least one label of its name; a label on no pin shape and of no PIN's name (the binary ladder labels 86 internal nets for LVS) is a net label and fails only inside a PIN; a GDS with no port label fails. The JSON's `pins` gives per PIN the labels it holds and its verdict, per failing label the PIN(s) that hold it, and `failed`, the names at fault; `terms` gives both verdicts. Exit 1 on an uncovered shape or a PIN off its port; 2 on a missing, empty or garbled GDS or LEF, a LEF line not parsed (every line of the LEF is read: a POLYGON, a LAYER with options or a cut-short file is refused, not skipped), a MACRO or FOREIGN name other than the top cell, a layer the kit does not have, or a kit file missing or without a routing layer's drawing, pin or label row. Run on build/ladder16 (results/lef_check.json, in `make check`) and on each tree2 ladder (in its sign-off); `ladder.blocks`, `ladder.verdict` and the unmet list take a lef_check.json without a passed pins term as not passing. `tests/test_lefcheck.py` applies `shared/cases/c-lefobs/obs_first_metal_only.patch` (OBS on the first metal only) to a copy and the check fails at 16 taps in both archs (the patched copy's LEF left 468 um2 of Metal2 and 389 um2 of Metal3 uncovered at 16 taps, binary, in the run of 2026-12-18); it applies `shared/cases/c-lefpins/lef_vref_pins_swapped.patch` (PIN VREFN and PIN VREFP traded, the GDS unchanged) and the project's `tests/patches/lef_sel_bits_swapped.patch` (SEL0_0 and SEL0_1 traded) and `lef_out_pins_swapped.patch` (OUT0 and OUT1 traded) to copies, and the check fails naming exactly the two pins traded (VREFN/VREFP at 16 taps, binary and tree2, and 256 taps, tree2; the other two at 16 taps, tree2) while its coverage term passes. Run 2026-12-19: `python -m ladder.lefcheck --gds D/ladderN.gds --top ladderN --lef D/ladderN.lef --json D/results/lef_check.json` on build/ladder16 (binary) and build/tree2/ladder16/64/256, each compiled with `python -m ladder compile`: all passed both terms, Metal1..Metal3 drawn and covered, 24, 24, 32 and 40 port labels each on its own PIN (and 86 net labels in no PIN, binary); on the copy with the c-lefpins patch, 16 taps tree2, its pins line read `FAIL 24 PIN(s), 24 port label(s), 0 net label(s); at fault: VREFN VREFP`, the VREFN label at Metal2 (78.96, 0.25) um held by PIN VREFP and the VREFP label at (186.9, 0.25) um held by PIN VREFN, exit 1 |
| tree2-signoff | `ladder compile --arch tree2`, then `ladder.drc`, `ladder.lvs` (ladder and wrapper), `ladder.guardring`, `ladder.area`, `ladder.lefcheck`, `ladder.blocks` | the chosen design laid out whole at 16, 64 and 256 taps: DRC zero on the ladder and its wrapper (antenna included), LVS match on both, guard ring passes, area cross-check passes, LEF check passes (metal covered, every PIN on its own port label); a step that leaves no result file fails the ladder; the 256-tap GDS bounding box is the binding area row (the unmet list reads it) |
| sizing-check | `ladder.sizing_check`: ngspice on the chosen design and the half-switch one at 64 taps (netlists only) | runs to the end and writes every comparison of the sizing model with ngspice; `tests/test_sizing.py` fails on any miss (current and R_th 2 %, path Ron 10 %, recovery 30 %, sigma of INL within its 40-sample bound) |

Sizing targets, run from the command line (CI does not run them): `make sizing` (the candidate table `reports/sizing.md`
and the sizes it writes into `ladder/sizing.py`), `make tree2-256` (the chosen design's three
benches at 256 taps, tt/ss/ff, 1.08 V, schematic: `reports/tapdc256.json`,
`reports/tree2_256_rows.json` and the row-format record `reports/ladder256_rows.json`),
`make tree2-256-mc` (its 40-sample Monte Carlo at tt, `reports/tree2_256_mc40.json`).

Bench targets (CI does not run them; see `benches/README.md`): `make sample256 CORNER=ss` or
`make sample256 SAMPLE=7` (one corner or one Monte Carlo sample of the chosen 256-tap design:
its three benches and its six rows, area from the laid-out ladder), `make accuracy-64` and
`make accuracy-256` (the fast decks against the reference decks, recorded in
`reports/accuracy_<N>.json`), `make stair-hold` (the staircase's hold per design,
`reports/stair_hold_<arch>_<N>.md`), `make bench-speed` (the benchmark below).

### What LVS leans on, and what it does not read

The layout carries text labels (Metal3 text) on internal nets as well as on the ports: the
string's tap lines T1..T(N-2) and the nodes of each channel's decode tree carry their netlist
names (`ladder/tiler.py`). The kit's KLayout compare uses these names to pair nets; without them
it could not pair the nets of a 64-tap binary tree ("Netlists don't match", although the layout
was equivalent) and at 256 taps the compare crashed (segfault). A label only names a net: it can
neither join two pieces of a net nor hide a short, which still show as a mismatch.

The chosen design's ladder (arch tree2) carries no such label: its LVS matches with the ports'
labels alone at 16, 64 and 256 taps (a test reads the GDS's texts), and a label placed on a wrong
net fails (`t2_lvs_wrong_label`). Its rows and columns differ from each other in their decoder
lines and tap wiring, which lets the compare pair the nets by structure.

After that crash, the kit's `run_lvs.py` still printed "Status PASS" in its summary table. So the
gate never reads that table: it reads the compare's own verdict, the line "Congratulations!
Netlists match." in the KLayout log (and no "Netlists don't match"), an error-free cross-reference
section in the `.lvsdb`, equal device counts per model in the extracted netlist, and a zero exit
of `run_lvs.py`. A test replays such a crashed run (summary "Status PASS", log cut after
"Starting SG13G2 LVS Comparison", `.lvsdb` without its cross-reference), with the kit exiting
0 and non-zero: both fail (`tests/test_gate_cli_drc_lvs.py`).

### When KLayout crashes

KLayout 0.30.8, as installed, sometimes crashes after a DRC deck has finished: signal 11 in
`free()` while it destroys the deck's deep-mode store. `run_drc.py` then exits 1 with a traceback,
and no full report is written. CI's run of stop 27 failed this way: `ladder.drc` printed "DRC
FAILED TO RUN: DRC report missing" for `ladder256`, so the 256-tap sign-off failed. The same crash
came back here in 1 of 6 runs of `python -m ladder.drc` on the 256-tap tree2 GDS, started
together on 8 cores (2026-12-18). Four later rounds of 8 such runs, 32 runs, had no crash.
A crash of the tool decides nothing about the layout, so `ladder.drc` and `ladder.lvs` do not
read such a run. When the deck's output carries KLayout's crash line ("ERROR: Signal number: N"),
the run folder is cleaned and the whole deck runs again. There are 3 runs at most
(`ladder/kit.py`, `run_klayout_deck`). If KLayout crashed in all 3, the step fails as undecided
(exit 2). Each crash is printed, and the crashed run's output is kept beside the log (`*.crash<k>.txt`,
listed in the result's `klayout_crashes`). Nothing else starts a new run: a failing deck, a deck
killed by a signal without KLayout's crash line, or a time-out still fails at once. The tests
replay the recorded crash output against the stand-in decks. A crash in one run and then a clean
run passes. A crash in every run fails. A crashed run's report, clean or not, is never counted.
The bug itself is KLayout's, and it is not mended here.

## Kickback benches

Written into the specification's definitions (`spec/ladder.yaml`, `definitions:` and
`kickback:`), with the timing of the prototype of "A High-Speed Parallel Pipeline A/D Converter
Technique in CMOS" (Chapter 8, Prototype Chip; Section 7.2 for the clock phases): aggregate rate
85 MS/s, T = 1/(85 MHz) = 11.76 ns; channel c (0..3) starts its reference phase at c*T, every
4T, and holds the ladder for 2T. Each channel drives a 0.5 pF bench capacitor; at the start of
its phase its address steps to a new tap and the capacitor, precharged by the bench to the far
end of the span (the worst charge), is connected to OUTc.

- `recovery` row: the later of two times after each event, the capacitor within 0.5 LSB of the
  tap's DC value and every string tap within 0.5 LSB of its own, both staying there until the
  next event (T later); worst over events. The window is that one T: a level not back by its
  end is a failing figure, printed `> 11.76` with the deviation left, never a time-out.
- `c2c` row (dynamic): the four channels take one tap in successive phases, precharged to 0, 1,
  1/4 and 3/4 of the span; the spread of the four capacitors at the end of their phases, in LSB.
  The DC sweep's static spread is printed on a line of its own.
- Event lists (`kickback.recovery`, `kickback.c2c`), the same at every N: CI runs the short
  form (recovery: ch0 to N/2, ch1 to N/2-1 while ch0 holds, ch2 to tap 0, ch3 to tap N-1;
  c2c: all four at N/2); `make kickback-full` runs the full form (every channel at every
  short-list tap; c2c at N/2, N/4, 3N/4 and both ends).
- Cross-checks of every run: (1) ngspice's own `meas` of each capacitor at every window and
  phase end against the Python reader of the waveform file (agree within 10 uV; seen 0.4 to
  0.6 uV); (2) a reduced model simulated apart (`benches/switch_path.spice`, `ladder/pathcheck.py`):
  the string as an RC line from the run's DC op, tap capacitance counted from the transistor
  terminals on each tap, only each event's path devices, the bench's capacitors and precharge.
  Kickback: per event, model time / waveform time to a common deviation must lie in 0.6..1.4;
  c2c: model spread / measured spread likewise at the address that sets the figure, whatever
  the size of the two spreads (no floor: the 256-tap figures, 0.003..0.015 LSB, lie far below
  the row's 0.1 LSB, and a factor of 2 must fail there too; a measured spread of zero fails), the
  other addresses recorded (the model leaves out the wiring, which at
  the end taps, where the switches are strongest, is a larger share of the path: the full list
  on the extracted netlist gave 0.3..0.55 there). With exponential
  settling the ratio is the ratio of the time constants, so a factor of 2 in R or C, a reading
  before the event or a wrong tap falls outside. Seen in the CI run of e55883a at 16 taps (seeds
  20261217..20261220 for the samples): kickback 0.980..1.004 schematic, 0.976..1.025 samples,
  0.803..0.939 extracted (the extracted wiring slows the real path); c2c 0.886..1.023 schematic,
  0.990..1.015 samples, 0.720..0.936 extracted; second reader within 3.7 uV. `make
  kickback-full` at 16 taps (32 runs, 696 s on 6 cores, all passing): kickback 0.803..1.321,
  c2c at the address that sets the figure 0.811..1.017. At 256 taps (schematic, 1.08 V):
  kickback 0.825..1.240, c2c 0.994..1.013. The kicked tap's own time is compared and
  recorded (0.6..1.67); it gates only when it sets the figure, which it does in no run today.

## The layout in one paragraph

One column of rppd segments (the kit's SG13_dev `rppd` PCell) with a dummy segment at each end,
both heads of a dummy on its rail; the tap lines run out on Metal3 to four decode trees (one per
channel, a binary tree of sg13_lv transmission gates, complements from inverters drawn from
transistors), all inside a P+ substrate-tie guard ring. The two rail heads (VREFN at t0, VREFP
at t(N-1)) are Kelvin heads: the port strap lands on force contacts and the tap line on a
separate sense contact of the same poly head, so the string current does not flow through the
tap line's vias. Without them the extracted end steps were 2.4 % larger than the others.

## The chosen design's layout (arch tree2)

`python -m ladder compile --taps N --arch tree2` now writes the whole layout of the design the
sizing code chose (`ladder/tiles/tree2_tile.py`), with its wrapper, LEF and symbol; `make
tree2-signoff` (in CI, T2_TAPS = 16 64 256) signs it off: DRC of the ladder and of its wrapper
(full deck but density, antenna included), LVS of both, the guard-ring check, judged together by
`ladder.blocks` (`build/tree2/ladder<N>/results/signoff.json`). The 16-tap flow that `make`
extracts and benches is still the binary design: making tree2 the default is on the unmet list.

The floorplan (`ladder/floorplan.py`, pure Python, read by the tiler and the gradient bench): at
N taps, G = sqrt(N) array columns, one a group of G taps (the tree's level-2 groups), and G rows,
one a low-decoder line: the level-1 switches of taps g*G + i of every group sit in row i, whose
Metal3 tracks carry that row's lines DL<c>_<i> and DLB<c>_<i> of the four channels (each channel's
pair on neighbouring tracks) across the array. This lets the low decoder's 2G lines a channel run
as straight wires: with more than one group along a column each line would need a vertical track
the column's height (128 such tracks at 256 taps, about 54 um of width). Each column also holds
its group's string segments, so the string is folded into G columns, upwards in even groups and
downwards in odd ones (serpentine); an odd column is drawn mirrored, so the strings of columns
2j+1 and 2j+2 stand side by side and their turnaround at the foot is short. Because the string
runs downwards in odd columns while its taps' switches keep the row of their low index, an odd
column carries one Metal2 tap wire a tap (G tracks) from the string to the switches; an even
column carries none (each tap's sense point lies on its row's tap line).

The parts, one file each:

- `ladder/tiles/tree2_array.py`, the tap array: each segment three fingers of the kit's rppd PCell
  (14.65 x 0.5 um) stacked with shared heads (a, b, a, b), one segment a row of 3.78 um (nine
  Metal3 tracks); all heads of a tap strapped in Metal2 (a strap a parity of the tap); each tap
  sensed at its segment boundary, where no net string current flows; turnarounds a Metal1/Metal2
  plate over both strings' end heads. Every channel's level-1 transmission gates (2 um nmos, 0.15
  um pmos drawn as a dog-bone, as the kit's PCell draws a device narrower than a contacted Activ),
  two switches mirrored about a shared NWell tie (VDD), a P+ substrate-tie strip (VSS) in each
  column (latch-up rule LU.b), gates on Metal2 stubs to their row's line, each channel's bus a
  Metal2 track the column's height down to its level-2 switch in row -1, whose outer column
  drives OUT<c> (Metal3 across the array).
- `ladder/leaves/dec_cell.py`, a decoder line drawn from transistors: the n-input NAND as a series
  stack on one Activ (staggered gate pads) and a parallel pmos stack with shared contacts, the
  inverter's two drains facing each other across the NWell edge; an address inverter is the same
  cell with no NAND.
- `ladder/tiles/tree2_side.py`, the low decoder beside the array: two cell columns a channel (even
  and odd rows), each cell placed so its outputs lie on its line's two tracks (a Via2 each, the
  line runs on into the array), its inputs by Metal2 stubs and Metal1 jogs to the channel's select
  tracks (Metal2) between the two columns.
- `ladder/tiles/tree2_foot.py`, the foot: a channel joining each level-2 gate to its high decoder
  line (Metal3 tracks by a constrained left-edge: a riser stays two tracks below a gate stub it
  passes), the row of high decoder lines and address inverters (continuous VSS and VDD rails on
  which the array's supply strips land), and the select band (Metal3, left-edge) below it.
- LVS needs no text label on any internal net: the ports' pins only (a test reads the GDS's texts).

Measured in the CI run of commit 387a5d4 (`bash .ci/run` on a clean clone, empty HOME, 2 cores,
2026-12-18): at 16 / 64 / 256 taps DRC zero on the ladder and the wrapper, LVS match on both, guard
ring passing, area cross-check passing; the 256-tap ladder 1,760 + 1,760 MOS and 257 rppd, DRC
170 s (wrapper 147 s) and LVS 45 s (wrapper 22 s). Area from the GDS bounding box: 0.0109 /
0.0280 / 0.0754 mm2 at 16 / 64 / 256 taps. **The 256-tap area fails the 0.05 mm2 row by 51 %**
(the unmet list prints it from `build/tree2/ladder256/results/area.json`). Where it goes at 256
taps (`make picture` draws it): the tap array 534 x 68 um (0.036 mm2: the string 245 um of the
width, the switch pairs 200 um, the odd columns' tap wires 54 um), the low decoder beside it
95 um wide, the foot about 29 um tall over about 700 um (the row of 64 high decoder lines at
8.8 um each and 16 of the 32 address inverters is longer than the array, and its select band
holds 32 tracks, 13.4 um). The decoder cells are large because the sizing code chose 4 um and
3.05 um devices for them (a fan-out rule with a 4 um cap); its area model counted a decoder line
as (b + 1)/2 + 1 footprints of the binary design's 0.5/1 um inverter, about a third of the
drawn 8.8 x 5.8 um cell. A design that meets the row needs the sizing code to take the drawn
decoder cell's footprint and size the decoders for area as well as delay (the decoder delay is
0.2 ns of the 6.27 ns recovery at ss), and the floorplan to fold the foot's select band: that is
the next step, not done here.

Leaf footprints as drawn (`tests/cases/leaf_footprints.json`, `klayout -zz -r ladder/footprints.py`),
bounding boxes in um:

| leaf | size | w x h |
|---|---|---|
| rppd finger (kit PCell), W 14.65 x L 0.5 | three a segment, 1.06 contact to contact | 15.05 x 1.72 |
| transmission gate, nmos 2 / pmos 0.15 (dog-bone) | level 1 and level 2 | 2.61 x 3.46 |
| decoder line, NAND4 4 / 3.05 + inverter 3.05 / 4 | 256 taps | 8.85 x 5.77 (8.31 without its P+ tie) |
| decoder line, NAND2 | 16 taps | 6.99 x 5.77 |
| address inverter 4 / 4 | | 4.62 x 5.29 |

The four channels' switches of a tap sit on one row's tap line (Metal3), so the channels see
that line at different lengths: at most about 12 um of 0.2 um Metal3 between the first and the
last, a few ohm against the 500 ohm and more of a switch path; the rows the benches measure
are the place where that would show (the tap array's wiring is in the extracted netlist).

The area row, three recorded attempts (256 taps, `python -m ladder compile --taps 256 --arch
tree2`, 2026-12-18; area from the GDS bounding box): (1) the first whole layout, decoder cells kept
clear of every level-2 gate's column: 0.1116 mm2 (the foot row ran to 1,030 um); (2) the gate
channel routed with vertical constraints instead (a riser two tracks below a gate stub it
passes) and the well ties shared between neighbouring cells: 0.0695 mm2, but a cell's NWell
without its own tie floats (LVS mismatch, LU.a): not a valid layout; (3) every cell's NWell with
its tie, the substrate ties shared: 0.0748 mm2, DRC and LVS clean; with the wider string straps
and 2 um rails that the extraction asked for (below), 0.0754 mm2 (the figure CI prints). A
what-if with the decoder devices at 2 um and 1 um in place of 4 um (same floorplan, not signed
off) gave 0.0733 and 0.0725 mm2: the decoder cells are as wide as their device count, not their
W, so smaller decoders alone do not recover the row. What would: the foot's 32-track select band
on Metal4 over the cells (about 13 um of height), the odd columns' tap wires over the string on
Metal4 (54 um of width), decoder cells mirrored in pairs sharing wells (about 40 um of the foot
row); together an estimated 0.06 mm2, still over the limit; below 0.05 mm2 needs fewer decoder
lines (another tree form through the sizing code) or decoders shared between channels, which
the specification's four independent channels do not allow. The row stays on the unmet list with
its figure.

Extraction at 16 taps (`make tree2-pex16`, in CI; Magic R and C, the DC operating point against
the schematic's): the devices and sizes agree (each segment's three fingers counted as three),
but the ladder current comes out 31 % under the schematic's (2.02 against 2.93 mA at 16 taps in
a string-only check, with the parasitic resistors shorted 3.07 mA) and an output 14 mV off, far
outside the 5 mV / 2 % gate. The schematic holds each segment as three parallel fingers, each
with its own two heads; drawn folded, the three fingers of a segment share heads, and two thirds
of the string current leaves a head through its contacts into the strap and comes back through
another head's contacts (Magic gives a head about 2.26 ohm, close to the kit's 35 ohm*um / W
head term), once more in every segment. With the first straps (0.8 um of Metal2, two Via1 a
head) the current came out 50 % under; straps over each half of the body with a Via1 every
0.41 um brought it to 31 %. The rest is the contacts and vias the folding makes the current
cross: measured on the extractions at 64 and 256 taps, each segment as drawn is its 4.55 ohm
plus 1.81 ohm of wiring (1.40 times at 256 taps, tt; "Sizing" above, `make string-drawn`), which
raises the string's Thevenin resistance and with it the recovery the rows measure. The sizing
report's "as drawn" figures now take that string, and CI holds them to this 16-tap extraction
(`ladder.string_drawn check`, 3 %); tree2_pex16 stays on the unmet list (its DC check against
the schematic fails, as it must while the schematic does not hold the wiring).

What the extraction shows at 256 taps (outside CI; nominal models, no seed): `make
string-drawn` (2026-12-18) extracted the drawn 256-tap ladder (`ladder.pex --no-compare`, Magic
71 s; the string's six ops at tt/ss/ff took 474 s): the string current is 0.71 / 0.73 / 0.70 of
the schematic's at tt / ss / ff (above). The independent check of issue 25 (its own Magic
extraction of `python -m ladder compile --taps 256 --arch tree2`, `extresist` tolerance 10, rppd
`postsim=1`, the specification's kickback and c2c events at ss, 1.08 V) found the binding rows
missed on the extracted netlist: channel 1's capacitor still 1.79 LSB from tap 127 and channel
0's 0.76 LSB from tap 128 at the end of their windows (recovery > 11.76 ns against the 8 ns row;
the schematic's 6.27 ns), c2c 2.75 LSB at tap 128 (row 0.1 LSB; schematic 0.0150), the DC path
from OUT1 to tap 127 1837 ohm (schematic 1395 ohm). So the path wiring (tap lines, buses, the
OUT lines across the array), not the string alone, takes the recovery past the window: the
string's wiring alone moves the model's ss recovery only from 5.96 to 7.34 ns. The chosen
design as drawn does not meet the recovery and c2c rows after extraction; the binding rows stay
on the unmet list (CI runs no 256-tap extraction), and a design that meets them after extraction
is not made here. Those figures are the issue's; this project's own benches did not reproduce
them: `.venv/bin/python -m ladder.benchrun --out build/string_drawn/ladder256 --netlist extracted
--bench kickback,c2c --corners ss --supplies 1.08 --no-mc --jobs 2` (2026-12-18) failed both runs
after 3112 s and 3439 s, because the decks read every string tap by its schematic name
(`xdut.t1` ...), which the extracted tree2 netlist does not carry (its internal nets have no
labels; its LVS needs none), and ngspice also printed singular-matrix warnings, which fail a run.
Running the benches on an extracted tree2 netlist needs the tap nets named in it: not done here.

The second segment order (interleaved) exists as positions only (gradient bench below), not
drawn: its turnarounds join columns far apart, each a plate as long as the array is wide.

Gradient bench (`make gradient`, `ladder/gradient.py`, `reports/gradient.md`): the string with
each segment's body resistance scaled by a sheet-resistance field over the segment centres of
each order (linear in x, in y, diagonal, and a quadratic bowl, 1 % peak to peak), tt, solved in
numpy and in ngspice (`benches/gradient.spice`, the netlist's own rppd lines, per-instance l),
which agree within 1.3e-5 LSB. The report names the run and the pitches it used.

## Status (16 taps)

Figures from `make test` (the README's test command; `bash .ci/run` runs it) on a clean clone of
commit d9120f0 (empty HOME, 2 cores), Monte Carlo seeds 20261217 to 20261220 (sample i has seed
20261217 + i), on 2026-12-17. The 16-tap layout is today's binary design with its placeholder
sizes; since the sizing its benches apply the specification's span, 0..0.2 V at both supplies.

| step | result |
|---|---|
| DRC, full deck but density | 0 violations on `ladder16` and `ladder16_wrap` (also 0 at 64 and 256 taps, `make TAPS=64 drc lvs`, `make TAPS=256 drc lvs`, before the sizing) |
| LVS | match on the ladder and the wrapper (17 rppd, 136 + 136 MOS); also match at 64 and 256 taps |
| Extraction | Magic R and C with coupling; DC op within 5 mV / 2 % of the schematic (worst 2.58 mV, 1.10 %) |
| Worst DNL / INL | 0.042 / 0.050 LSB (Monte Carlo sample 1 / sample 0, tt, 1.08 V); corners, schematic and extracted, below 7e-4 LSB |
| Worst channel-to-channel, dynamic (c2c row, four phased 0.5 pF channels) | 0.58 LSB (extracted, ss, 1.08 V); 0.21 LSB at best (schematic, ff, 1.32 V); fails the 0.1 LSB row at every corner |
| Channel-to-channel, static DC sweep (reported, not the row) | 2.2e-6 LSB |
| Worst ladder current | 25.3 uA (extracted, ff, 1.08 V) |
| Area | 0.002550 mm2 (16 taps); 0.01021 mm2 at 64, 0.04459 mm2 at 256 taps from `python -m ladder compile` (2026-12-18, pins on the routing tracks: 1.165 um wider than before at every size) |
| Tap recovery after kickback | 7.40 ns (schematic, ff, 1.32 V) to 10.90 ns (schematic, ss, 1.08 V); extracted, ss, 1.08 V not back within the window (0.50 LSB left) |

The chosen design's 64-tap netlist is checked against the sizing model in the same run
(`make sizing-check`, no misses); see "Sizing".

How long CI takes, and on which machine: "CI time" above.

At 16 taps every row is stretch: measured, printed, gating nothing. The binding rows are the
256-tap rows at 1.08 V; they stay on the unmet list until the 256-tap instance is signed off.

Planted faults, each applied by a test to a copy and each caught (`tests/test_faults.py`,
records in `build/faults/`): an rppd W just past the LVS tolerance (2.000003 um fails, 2.000001 um
matches); two ports swapped in the `.SUBCKT` line (caught by the wrapper's LVS); taps T3 and T4
shorted on Metal3; net T8 opened on Metal3; a Metal1 shape 0.175 um from the block's edge (M1.b
is 0.18 um; the control copy at 0.18 um is clean); one string segment doubled in length (the DNL
row fails); one key device drawn 1.5 times as wide in the layout only (LVS fails); the chosen
design's tap switches at half width (the 256-tap recovery row fails at ss, 1.08 V: 10.81 ns);
the guard ring not drawn (`tests/patches/guard_ring_removed.patch` on a copy: the guard-ring check
finds no closed ring, `tests/test_guardring.py`); the LEF's OBS on the first metal layer only
(`shared/cases/c-lefobs/obs_first_metal_only.patch` on a copy, compiled at 16 taps, binary and
tree2: the LEF check finds Metal2 and Metal3 uncovered, `tests/test_lefcheck.py`); the LEF's
PIN VREFN and PIN VREFP traded (`shared/cases/c-lefpins/lef_vref_pins_swapped.patch`, 16 taps in
both archs and 256 taps tree2), SEL0_0 and SEL0_1 traded and OUT0 and OUT1 traded
(`tests/patches/lef_sel_bits_swapped.patch`, `lef_out_pins_swapped.patch`, 16 taps tree2): the LEF
check's pins term fails naming exactly the two pins, `tests/test_lefcheck.py`.
The same fixed list on the chosen design's whole ladder (`tests/test_tree2_ladder_faults.py`):
at 256 taps an rppd L and a level-1 nmos W past the tolerance (1 + 1.5e-6 fails, 1 + 0.5e-6
matches) and two ports swapped in the .SUBCKT line (through ladder256_wrap, caught by position);
at 16 taps a Metal3 bridge T3-T7 (touching those two lines alone: one net fewer), T3's line cut
(one net more), a Metal1 box 0.175 um from the outermost Metal1 (M1.b; 0.18 um is clean), one
level-1 nmos drawn 1.5 times as wide in the layout only (W 3 against 2 um), T3's line labelled
T5 (labelled T3 it matches), and segment RS7 doubled in a copy of the simulation netlist (every
DNL line fails, 0.56..0.60 LSB, the kit formula's figure).

Gate tests. Each gate is also run as its command line (or `main()`) on a passing input and on
each failing one, and its exit code and message are asserted: DRC and LVS against a stand-in of
the kit's decks that writes recorded outputs (`tests/test_gate_cli_drc_lvs.py`), speccheck on
garbled, missing and disagreeing result files and the area row just past and inside its limit at
256 taps (`tests/test_gate_cli_speccheck.py`), benchrun, the extraction's DC comparison and the
unmet list (`tests/test_gate_cli_bench_pex_unmet.py`); the flow's own result files are recounted
from their reports (`tests/test_flow_results.py`). The kickback benches: speccheck's recovery and
c2c rows just past and just inside their limits, one corner, one channel's event and each term
(OUT, string taps) failing while the rest pass, the reducers over events, addresses and runs in
both orders, a result file removed, truncated or garbled, a stored figure disagreeing with its
records, a cross-check or second reader not passed (`tests/test_gate_kickback_speccheck.py`);
the event lists, timing, deck sources, readers and the reduced model against synthetic cases
that must fail on a factor of 2, a shifted window or a swapped pick (`tests/test_kickback_units.py`);
the CI build's kickback and c2c results against their run folders, the specification's matrix
and the DC sweep (`tests/test_flow_kickback.py`); the filled decks' corner pairs, temperature,
supplies, load and phase timing against the specification (`tests/test_crosscheck.py`). The
guard-ring check: the drawn ring passes; a cut 0.51 um wide across the ring, one side at a time,
fails; contacts removed over 0.49 um pass and over 0.52 um fail (and a sliver put back: 0.50 um
passes, 0.505 um fails); the VSS label off the ring, or another label on it, fails; one device
moved outside fails; a missing, empty, garbled or truncated GDS exits 2 (`tests/test_guardring.py`).
The area check: a halved or doubled bounding box, LEF SIZE or footprint table, and each input
missing or garbled, fail, each limit just past and just inside with its values in both orders
(`tests/test_area.py`). The whole ladder's verdict (`ladder.blocks`): one DRC item on the
ladder or its wrapper (an antenna item too), an LVS mismatch of either, a failing ring or a
failing area cross-check each fail alone; a garbled or missing result exits 2; the CI build's
ladders at 16, 64 and 256 taps are signed off with the device counts the compiler writes, and
their GDS carries no text but the ports' (`tests/test_tree2_blocks.py`). The gradient bench: numpy against a hand case and against
ngspice, a factor 2 in the gradient or the body share and the other order's figures caught
(`tests/test_gradient.py`).

Mutation draw (a score, not a gate; CI does not run it): `.venv/bin/python tests/mutants.py
--seed 5151` after `make`, 40 mutants over `ladder/{measure,speccheck,unmet,drc,lvs,benchrun}.py`
weighted to decisions, each run against the test files that import its module: 35 of 40 killed
on 2026-12-17. Four survivors then got killing tests; the fifth (m10, equivalent while the
specification holds an area row) stands in the unmet list's review section with its reason.

Known limits of this state, not yet fixed:
- Magic extraction of the 256-tap instance took 472 s; the resistance network Magic writes is not
  bit-identical from run to run (R counts differ by about 1 %), so extracted figures move in their
  last digits between runs (e.g. extracted channel-to-channel at ss, 1.08 V: 6.7e-9 and 7.1e-6 LSB
  in two runs).
- KLU: the kickback, c2c and staircase decks use it (a transient; a run that prints a
  singular-matrix warning still fails, and none has in CI's runs of them). An earlier trial of
  KLU on the DC sweep printed singular-matrix warnings on 15 of 16 runs, so the DC sweep (now the
  reference deck) keeps Sparse 1.3. The extraction step's DC comparison uses KLU; it prints such
  warnings (one in each deck at 16 taps), keeps them as notes in the pex summary and does not
  fail on them: its gate is the comparison of the two netlists' values.

All Python packages named in the issues (numpy, gdstk, klayout, PyYAML, pytest) were served by
the package registry at the versions pinned in requirements.txt.

## Sizing: the chosen design and how the code chose it

Every size of the design that goes forward comes from `ladder/sizing_rules.py`, a hand model in
numpy with no simulator inside, whose inputs are the kit's own data as this project measured
them: `benches/switch_char.spice` (run by `python -m ladder.switchchar --out
tests/cases/switch_char.json`: sg13_lv nmos and pmos on-resistance against the passed voltage
for W 0.15..8 um at tt/ss/ff and 1.08/1.32 V, transmission gates, off/on/gate capacitance, rppd
resistance over W x L and its capacitance) and `ladder/footprints.py` (the leaves as drawn by the
kit PCells, `tests/cases/leaf_footprints.json`). `make sizing` runs the rule over 32 families
(five spans: full rail, centred, near VDD, near VSS 0.3 V and 0.2 V; three tree forms: today's
binary tree, a two-level sqrt(N) x sqrt(N) tree with one-hot decoders, a 4-ary tree; n = p or
n/p by tap region; with and without 0.5 pF cap_cmim on every tap), writes the candidate table
`reports/sizing.md` and writes the chosen sizes into the generated block of `ladder/sizing.py`
(a test reruns the rule on the chosen family and compares). The rule, the table, the model's
parts and what each leaves out are in `reports/sizing.md` and the module's docstring.

The chosen design (`--arch tree2`): the span 0..0.2 V at both supplies (`spec/ladder.yaml`
`reference:`), a two-level 16 x 16 tree per channel with one-hot NAND/inverter decoders drawn
from transistors, every gate nmos-led (2 um nmos, 0.15 um pmos: all taps lie below the 0.5 V
where the pmos stops helping), each string segment three parallel rppd fingers of 14.65 x 0.5 um
(stacked in the tap cell's height), decoders and address inverters sized by a fan-out-of-4 rule.
A 256-tap compile of it writes 3,520 MOS (1,088 transmission gates, 128 decode lines of a NAND4
and an inverter, 32 address inverters) plus 257 rppd.

Its six rows at 256 taps, schematic netlist, 1.08 V (`make tree2-256`, 2026-12-18, with the fast
decks: the tap DC staircase, kickback and c2c with KLU; recorded in `reports/tapdc256.json`,
`reports/tree2_256_rows.json` and, in the specification's row format, `reports/ladder256_rows.json`,
which the unmet list prints when no 256-tap build is there and never counts as met):

| row | tt | ss | ff | limit | model (tt / ss / ff) |
|---|---|---|---|---|---|
| DNL (LSB), from the levels the four channels deliver (tap DC staircase) | 0.0013 | 0.0040 | 0.0004 | 0.25 | mismatch only: 0.0131 expected worst of 500 samples |
| INL (LSB), the same | 0.0020 | 0.0053 | 0.0006 | 0.5 | 0.0862 expected worst of 500 samples |
| tap recovery (ns), kickback bench | 5.71 | 6.27 | 5.24 | 8 | 5.47 / 5.96 / 5.04 |
| channel-to-channel, dynamic (LSB), c2c bench | 0.0068 | 0.0150 | 0.0031 | 0.1 | 0.0050 / 0.0105 / 0.0023 |
| ladder current (uA) | 172.4 | 161.9 | 184.4 | 400 | 172.4 / 161.9 / 184.4 |
| area (mm2) | not in this record (no layout in `make tree2-256`); the laid-out ladder: 0.0754 | | | 0.05 | 0.0438 (folded floorplan from the drawn leaves) |

Recovery at ss is 0.78 of its limit (the rule asks for at most 0.8 on the schematic). The worst
event is channel 1 moving onto tap 127 while channel 0 holds tap 128.

DNL and INL come from the levels each channel delivers at OUTc at every address (the staircase:
each address held 6 ns, every level within 1.6 / 4.1 / 1.2 uV of the string's DC tap of its
address at tt / ss / ff, against the staircase's 0.01 LSB = 7.8 uV second-reader tolerance). The
string's own DC taps give DNL and INL of 0.0003 / 0.00003 / 0.0016 LSB: the larger staircase figures
at tt and ss are the staircase's settling residue (at most the 7.8 uV budget, i.e. 0.01 LSB a
level and 0.02 LSB a step), not the ladder. Each staircase took 556 / 596 / 585 s with five
ngspice runs at a time on 8 cores (the benchmark below has one-core times).

Not run at 256 taps in CI: the extracted netlist (run once outside CI, "What the extraction
shows" below), the 1.32 V supply, and the
500-sample Monte Carlo. The 40-sample Monte Carlo at tt, 1.08 V
(spec `monte_carlo.mc40`, seeds 20261217..20261256), made on 2026-12-17 outside CI with the reference
decks (a record: the unmet list keeps the CI Monte Carlo at 256 taps, `mc40_ci`, until CI runs it): the DC op of the string in all 40 samples
(`.venv/bin/python -m ladder.sizing_check mc-dc --taps 256 --out build/tree2_mc40/ladder256`):
worst |DNL| 0.0108 LSB and worst |INL| 0.0746 LSB over the 40 (the model's expected worst of 40:
0.0115 and 0.0699), sigma of INL at mid-string 0.0235 LSB against the model's 0.0230; and the
kickback and c2c benches of all 40 samples (`.venv/bin/python -m ladder.benchrun --out
build/tree2_mc40/ladder256 --netlist schematic --bench kickback --mc-set mc40 --mc-only --jobs 4`,
and `--bench c2c` with `--mc-range 0:20` and `--mc-range 20:40` in two folders, then
`.venv/bin/python -m ladder.sizing_check mc-rows`; about 10 to 15 minutes a run, six to eight at
a time): recovery 5.63..5.81 ns, worst c2c 0.0074 LSB, current 171.7..171.9 uA; every sample passes
every row it measures (`reports/tree2_256_mc40.json`). One sample with the fast decks is now
`make sample256 SAMPLE=i` (its three benches and its six rows).

What the converter gives up with a 0.2 V span instead of the full 1.08 V: full scale falls by a
factor of 5.4 (14.7 dB) and the LSB from 4.24 mV to 0.784 mV. The sampled thermal noise of one
0.5 pF capacitor, sqrt(kT/C) = 91 uV rms at 27 C, is 0.116 LSB instead of 0.021 LSB, and any fixed
offset or charge injection downstream is 5.4 times larger in LSB; a pipeline stage using this
ladder as its sub-DAC reference needs its residue gain and comparator thresholds scaled to the
0.2 V span. In exchange the switches see their full gate overdrive (nmos only, near VSS) and the
string can be low-ohmic at 162..184 uA.

The model against ngspice (tables in `reports/sizing.md`): in CI, `make sizing-check` at 64 taps
on the chosen design and on the same design with half-width switches: ladder current and R_th
within 0.01 %, the path resistance within 1 %, recovery model/ngspice 1.03..1.07 at tt/ss/ff, the
sigma of INL over a 40-sample Monte Carlo 0.99 of the model (bound 0.70..1.32). At 256 taps
(recorded): recovery 0.950..0.963 of ngspice, current exact, c2c 0.70..0.73 (reported, not gated).
What the model got wrong on the way, and how it was fixed: (1) it left out the tree nodes off the
path that the shared decode lines still join to other taps (every group bus of a channel hangs on
a tap): 20 % optimistic on recovery at 256 taps until they were counted; (2) its decoder delay
left out the address inverter, which was drawn at 0.5/1 um and took about 0.4 ns to drive its
NAND inputs: the inverter is now sized by the rule and counted; (3) the remaining misses (about
5 % optimistic at 256 taps, the turn-on of a path whose select goes through an address inverter)
are carried as an allowance of 1.06 on the predicted recovery in the rule. The first choice the
code made (strings of 16 um fingers, then 2 x 20 um) came out at 7.89 and 6.58 ns at ss in
ngspice; with the fixes and the allowance it moved to 3 x 14.65 um, which measured 6.27 ns.
The string as drawn is not the schematic's string. Magic's extraction of the drawn ladder (the
kit's magicrc, flattened, `extract all`, `extresist`, `ext2spice` with `extresist on`, rppd with
`postsim=1`; one op at 1.08 V, the span 0..0.2 V, every select at 0 V) gives the string 1.40 /
1.38 / 1.43 times the schematic's resistance at 256 taps (tt / ss / ff: 1627 / 1704 / 1550 against
1160 / 1235 / 1084 ohm, so 122.9 / 117.4 / 129.0 uA against 172.4 / 161.9 / 184.4 uA) and 1.42 /
1.39 / 1.44 times at 64 taps (`make string-drawn`, 2026-12-18, `tests/cases/string_as_drawn.json`).
The difference does not follow the rppd corners: each segment carries 1.811 ohm of wiring on its
4.55 ohm (the shared heads' contacts, 15 ohm each, and the Via1 from a head's Metal1 to its
strap, 9 ohm each in the kit's extraction rules: four of them in parallel, 2.26 ohm, join a
head to its strap), and the rails and turnarounds 5.17 ohm in all. `reports/sizing.md` ("As
drawn") prints the model's string with that wiring at 16, 64 and 256 taps; CI holds its 16-tap
figures, which the fit did not use, to the 16-tap extraction it makes (`make tree2-pex16`,
`ladder.string_drawn check`: every corner within 3 %; in `bash .ci/run` on a clean clone of
2026-12-18, 100.6 / 105.0 / 96.1 ohm against the extraction's 99.2 / 103.7 / 94.6 ohm, +1.4 /
+1.3 / +1.6 %). Before this, the report's "as drawn"
figure took only a lone finger's contacts (Magic's 15 ohm a contact over a head's 43 against the
4.5 ohm*um a head the kit model keeps: 28 mOhm a segment, 0.6 %); that was 65 times too small.
The sizing rule still chooses on the schematic's string: with the drawn string the model's
recovery at 256 taps is 6.85 / 7.34 / 6.42 ns (schematic string: 5.47 / 5.96 / 5.04 ns) and c2c
0.039 / 0.061 / 0.024 LSB, and 7.34 ns times the rule's allowance 1.06 is 7.78 ns, past the
rule's 0.8 x 8 ns at ss. That model still holds the switch paths, tap lines and buses as the
schematic's; the extracted ladder's own rows are below ("What the extraction shows").

Planted fault (`tests/patches/recovery_tap_switch_half.patch`, `tests/test_faults.py`): both tree
levels' switches at half width; the copy's 256-tap kickback bench at ss, 1.08 V recovers in 10.81 ns
and fails the 8 ns row (caught; 9 min of one core in the test).

Placeholders (constants written into the code, not computed): the binary design's sizes (`ladder/sizing.py` `sizes()`, the
signed-off 16-tap layout); in the rule, the shares of the limits (0.8 recovery at ss, 0.8 c2c,
0.5 INL/DNL from the issue; 0.9 area, this project's room for the layout), the switching
resistance factor 2 of the decoder delay, the 4 um cap on decoder widths and the allowance 1.06.
The chosen design is laid out whole ("The chosen design's layout"): CI signs off its layout at
16, 64 and 256 taps (DRC, LVS, guard ring, area and LEF checks) and the unmet list counts
`tree2_ladder16/64/256` built; its extraction at 16 taps fails the DC check by the string's
wiring (`tree2_pex16` stays on the list), and its rows after extraction are not met (below).

## 256 taps: the binary design of the kickback issue (before the sizing)

The binary tree with the placeholder sizes (a 256-tap compile writes 4,144 MOS, i.e. 2,040
transmission gates and 32 inverters, plus 257 rppd), measured at the full-rail span (0..1.08 V, the only
span then) with commit 17d048d's benches: DNL 0.0034/0.00036/0.022 LSB, INL 0.0062/0.0021/0.017
LSB, recovery not back within the window at any corner (131/154/101 LSB left at tt/ss/ff), c2c
87.0/109.1/62.5 LSB, current 7.26/6.67/7.96 uA, area 0.0438 mm2 (layout). Its record was
`reports/ladder256_rows.json` until the sizing replaced it (git history, commit 72e9fcc). A
0.5 pF capacitor charged through eight 1 um transmission gates in series (about 49 kOhm each at
mid-rail at ss) and a 149 kOhm string cannot come back in one T.

Benchmark (not a timed test): one run each at ss, 1.08 V, schematic, each ngspice pinned to a
core of its own (`taskset -c N`), the machine's other cores busy with other runs: the binary
design's 256-tap tap DC sweep 923.7 s (2,041 sweep points), one short 256-tap kickback run
291.8 s (the decks before the fast setting).

## Bench speed at 256 taps (the fast decks against the decks they replaced)

`make bench-speed` (`python -m ladder.benchspeed`, 2026-12-18): the chosen design at 256 taps,
schematic, tt, 1.08 V, the same netlist, one run with eight ngspice processes at a time on the 8
cores, one thread each (`reports/bench_speed.md`; the lever table in `benches/README.md`):

| bench | reference deck s | fast deck s | reference / fast |
|---|---|---|---|
| tap DC (DC sweep / staircase) | 5772 (estimate: the sweep's first 16 addresses took 362 s; x 255 / 16) | 546 | 10.6 |
| kickback | 284 | 113 | 2.5 |
| c2c | 334 | 130 | 2.6 |
| one sample (the three benches) | 6390 | 789 | 8.1 |

What each lever gave (kickback, same run): KLU 2.3x (284 to 125 s) with every measured node and
recovery time unchanged; the op taken once (read from the transient's first point) 125 to 122 s;
saving only the read vectors 122 to 113 s; the largest step could not grow past the reference's
25 ps (50 ps fails the accuracy check's 2 % on the 64-tap design's sub-nanosecond string-tap
times, 100 ps its 20 uV on the 16-tap extracted netlist; `benches/README.md`). The tap DC bench
went from a sweep that took about 23 s an address to a staircase of 546 s for all 1,024 levels.
So a 256-tap sample costs about 13 minutes of one core: the specification's 40 CI samples about
66 minutes of 8 cores, and 500 samples about 14 hours of 8 cores (the Monte Carlo issue's).
`make sample256 CORNER=tt` (or `SAMPLE=i`) runs one such sample and prints its six rows.

## Folders

- `ladder/leaves/` one file a leaf: rppd segment, dummy end segment, tap switch, inverter, decode tree, guard ring
- `ladder/tiles/` one file a tile; `ladder/tiler.py` places and routes; `ladder/netlister.py` writes SPICE
- `ladder/views/` LEF and xschem symbol
- `ladder/drc.py`, `ladder/lvs.py`, `ladder/pex.py`, `ladder/benchrun.py`, `ladder/speccheck.py`, `ladder/unmet.py`: sign-off steps
- `benches/` plain ngspice decks a designer can run directly
- `spec/ladder.yaml` every limit, corner and supply; `spec/manifest.yaml` every part to build; `spec/met.yaml` rows once met
- `tests/cases/` inputs the project writes; `tests/fixtures/` files taken from elsewhere; `tests/patches/` planted faults
