# Benches

Plain ngspice decks, kept as templates; `python3 -m ladder.benchrun --out build/ladderN`
fills them from `spec/ladder.yaml`, the design and the netlist under test, one run folder each:
`build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/`.

| deck | what |
|---|---|
| `tapdc.spice` | tap DC sweep: VDD = VREFP = supply, VREFN = VSS = 0; steps every channel's address k = 0..N-1 with `alter` + `op`; writes k, V(OUT0..3) and the current out of VREFP per k to `tapdc.out.txt` |

Corner: `.lib cornerMOSlv.lib <mos>` + `.lib cornerRES.lib <res>` from the spec's `corners:`.
Monte Carlo form: the same deck with each section's `_mismatch` form (`mos_tt_mismatch`,
`res_typ_mismatch`, ...) and `.option seed=<spec seed + sample index>`, one ngspice process
(a fresh parse, a fresh draw) per sample. The runner checks that the samples' tap voltages
differ from each other and from the nominal run.

## Running a deck directly

A filled run folder holds the deck, a copy of the netlist and the kit's `.spiceinit` with
`set num_threads=1`:

```
cd build/ladder16/runs/tapdc_schematic_tt_1.08
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc.spice
```

To start from the template instead: copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`
beside it, add `set num_threads=1`, and replace every name in double braces (listed in the
deck's header).

Cost: about 2 s a run at 16 taps. At 256 taps each `op` takes 80..500 Newton iterations at
about 80 ms each (2,048 PSP devices), i.e. tens of minutes a run: raise `--timeout`.
