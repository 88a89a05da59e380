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
`TAPS=64` or `TAPS=256` selects another size (not yet signed off: see the unmet list).
CI runs `bash .ci/run`, which installs the apt packages it needs and runs `make test`.

## What the compiler writes

`python -m ladder compile --taps 16 --out build/ladder16` writes, from one in-memory description
(`ladder/design.py`):

| file | what |
|---|---|
| ladder16.sim.spice | simulation form: X-calls of the kit subcircuits `rppd`, `sg13_lv_nmos`, `sg13_lv_pmos`, `mm_ok=1` |
| ladder16.lvs.spice | LVS form read by the kit's KLayout deck |
| ladder16_wrap.lvs.spice | a wrapper cell that calls the ladder by position (LVS catches a port-order change) |
| ladder16.gds, ladder16_wrap.gds | layout, rppd from the kit PCell under `klayout -zz -r` |
| ladder16.lef | MACRO, CLASS BLOCK, SIZE = GDS bounding box, one PIN per port, OBS |
| ladder16.sym | xschem symbol, pins in the .SUBCKT order |

Any tap count but 16, 64 or 256 is refused with an error and nothing is written.

## The flow (Makefile targets)

compile → drc, lvs (ladder and wrapper), pex (Magic R and C) → bench (tap DC sweep and ladder
current at tt/ss/ff × 1.08/1.32 V on schematic and extracted netlists; 4-sample Monte Carlo at
tt, 1.08 V) → check (the specification table) → unmet (the unmet list).

## Folders

- `ladder/leaves/` one file a leaf: rppd segment, dummy end segment, tap switch, inverter, decode tree, guard ring
- `ladder/tiles/` one file a tile; `ladder/tiler.py` places and routes; `ladder/netlister.py` writes SPICE
- `ladder/views/` LEF and xschem symbol
- `ladder/drc.py`, `ladder/lvs.py`, `ladder/pex.py`, `ladder/benchrun.py`, `ladder/speccheck.py`, `ladder/unmet.py`: sign-off steps
- `benches/` plain ngspice decks a designer can run directly
- `spec/ladder.yaml` every limit, corner and supply; `spec/manifest.yaml` every part to build; `spec/met.yaml` rows once met
- `tests/cases/` inputs the project writes; `tests/fixtures/` files taken from elsewhere; `tests/patches/` planted faults
