# Benches

Plain ngspice decks, kept as templates; `python3 -m ladder.benchrun --out build/ladderN`
fills them from `spec/ladder.yaml`, the design and the netlist under test, one run folder each:
`build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/`.

| deck | bench(es) | what |
|---|---|---|
| `tapdc_stair.spice` | tapdc (the benches' own, setting "fast") | tap DC levels as a transient staircase: VDD = supply, VSS = 0, VREFN and VREFP the spec's span at that supply (`reference:`); channels 0 and 1 walk every address in Gray order (one select bit changes a step), channels 2 and 3 the complement address (so two channels sit on each end of the string at the start), each address held HOLD (`ladder/benchrun.py` `STAIR_HOLD_S`, chosen per design by `make stair-hold`), the changing bit's edge 50 ps; `method=gear`, KLU, `trtol=50`, largest step 400 ps; the level each channel delivers at each address is V(OUTc) at the end of its hold, the current out of VREFP likewise; the transient's first point (its operating point) gives the string's DC taps, the second reader: every delivered level within 0.01 LSB of the string's DC tap of its address (inner taps from the string's nodes, the ends from the OUTc of the channels sitting on them), or the run fails |
| `tapdc.spice` | tapdc, setting "reference" | the DC sweep the staircase replaced, kept as its reference: one `dc` sweep walks every channel's address through all N taps in Gray order, 8 sweep points per step with the changing bit ramped from rail to rail; at each whole position writes V(OUT0..3) and the current out of VREFP to `tapdc.out.txt` |
| `kickback.spice` | kickback, c2c | four phased channels at 85 MS/s (T = 1/85 MHz; channel c starts at c*T, every 4T, holds 2T), a 0.5 pF bench capacitor per channel precharged by the bench during its 2T off time and connected to OUTc for its phase; the event list from the specification (`kickback.recovery` or `kickback.c2c`, short or full form); the DC op (every string tap, the current, V(OUT0..3)) and one `tran` (capacitors, OUTc, every string tap); ngspice's own `meas` of each capacitor at the window's and phase's end as a second reader. Two settings (`ladder/kickback.py` `SETTINGS`): "fast", the benches' own (`.options klu`, largest step 25 ps, the op read from the transient's first point, only the read vectors saved) and "reference", the deck as it was (Sparse, largest step 25 ps, a separate `op`, every vector saved) |
| `switch_char.spice` | (characterisation) | the kit devices for the sizing model: sg13_lv nmos/pmos Ron against the passed voltage (W 0.15..8 um), transmission gates, off/on/gate capacitance (`ac`), rppd R over W x L and its capacitance; `python -m ladder.switchchar --out tests/cases/switch_char.json` writes the committed table |
| `switch_path.spice` | (cross-check of kickback) | the reduced model of each event, written beside each kickback run: the string as an RC line (resistors from the run's DC op, tap capacitance counted from the transistor terminals on each tap), only the on devices of the event's path, the 0.5 pF from its precharge (`tran uic`) |

Corner: `.lib cornerMOSlv.lib <mos>` + `.lib cornerRES.lib <res>` from the spec's `corners:`.
Monte Carlo form: the same deck with each section's `_mismatch` form (`mos_tt_mismatch`,
`res_typ_mismatch`, ...) and `.option seed=<spec seed + sample index>`, one ngspice process
(a fresh parse, a fresh draw) per sample. The runner checks that the samples' tap voltages
differ from each other and from the nominal run.

The bench's own elements (sources, the 0.5 pF capacitors, the 1-ohm / 1e12-ohm switches that
connect and precharge them, the B-sources of the address walk, nodesets) are the bench's; the
block under test is `XDUT` and holds no ideal element.

## What the kickback benches measure

- Tap recovery (row `recovery`), per event: the time until the capacitor of the event's channel
  is within 0.5 LSB of the tap's DC value and stays there until the next event (T later), and
  the time until every string tap is back within 0.5 LSB of its DC value likewise; the run's
  figure is the later of the two, worst over events. Not back by the next event: the figure is
  printed `> window` (11.76 ns, a lower bound) with the deviation left, and fails.
- Channel-to-channel (row `c2c`): the four channels take one tap in successive phases, their
  capacitors precharged to 0, 1, 1/4 and 3/4 of the span; the spread of the four capacitor
  voltages at the end of each one's phase, in LSB, worst over the taps tested. The DC sweep's
  static spread is printed on a line of its own, not as this row.
- Cross-checks, per kickback run: ngspice's `meas` and the Python reader agree within 10 uV at
  every window and phase end; the reduced model's time to bring OUTc down to the deviation the
  waveform shows lies within 0.6..1.4 of the waveform's time, event by event, and its c2c spread within 0.6..1.4 of the measured one at the address that sets the figure, at any size
  of the spreads (a factor of 2 in R or C, or a reading taken before the event, falls outside;
  `tests/test_kickback_units.py` holds the band at 0.0031..0.6 LSB and runs the case c-c2cxcheck).

## Running a deck directly

A filled run folder holds the deck, a copy of the netlist and the kit's `.spiceinit` with
`set num_threads=1`:

```
cd build/ladder16/runs/tapdc_schematic_tt_1.08
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc_stair.spice   # the reference run folder (tapdc_reference_...) holds tapdc.spice
cd ../kickback_schematic_ss_1.08
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kickback.spice       # then switch_path.spice
```

To start from the template instead: copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`
beside it, add `set num_threads=1`, and replace every name in double braces (listed in the
deck's header).

## Settings, and the accuracy check that holds the fast decks to the reference

`python -m ladder.benchrun ... --setting reference` runs the reference decks (result files
`bench_reference.json`, `kickback_reference.json`, `c2c_reference.json`; run names with
`_reference`). `python -m ladder.accuracy --out build/ladderN` pairs each fast run with its
reference run (same netlist, corner, supply) and fails unless: every measured node (the event's
capacitor and every inner string tap at every measurement instant, every tap of the DC op) is
within 20 uV; every recovery time (each event's OUT and string-tap time) within 2 %; the c2c
figure within 2 % or 0.002 LSB; every staircase level within 5 uV of the DC sweep's. CI runs
it at 16 taps on every corner and supply, both netlists (`make accuracy`, part of `make check`;
the Monte Carlo samples run with the fast setting only and are listed as not compared); `make
accuracy-64` and `make accuracy-256` run it on the chosen design's schematic at every corner and
supply (64 taps: the staircase against the sweep too; at 256 taps the sweep does not end in a
bench's time) and record `reports/accuracy_64.json`, `reports/accuracy_256.json`.

Why the fast setting is what it is: KLU, the op read from the transient's first point and the
saved vectors move no node measurably (the benchmark's lever table below); the largest step
could not grow. The measurements of `../shared/notes/ngspice-bench-speed.md` (outside the
project's runs, tt, 256 taps) took 100 ps; held to the accuracy check at every corner and
supply: at 100 ps the flow's 16-tap binary ladder on its extracted netlist at ss, 1.08 V left
its event capacitor 22.9 uV from the reference at a window's end (limit 20 uV); at 50 ps that
came to 11.7 uV, but the chosen design at 64 taps (`make accuracy-64`) then had its
sub-nanosecond string-tap times 2.3 % from the reference's at tt (0.382 against
0.373 ns; limit 2 %; 2.3 % at ss too): the step itself is what such a short time depends on. So the fast deck
keeps the reference's 25 ps. Those runs: `python -m ladder.benchrun --out <copy of
build/ladder16> --netlist both --no-mc --corners tt,ss --supplies 1.08 --bench kickback` with
each step, `make accuracy-64` with 50 ps, then `python -m ladder.accuracy`, 2026-12-18.

The staircase's hold: `make stair-hold` (`ladder.stairhold`) runs the staircase at several holds
and every corner and takes the shortest whose every level lies within 7.8 uV (0.01 LSB at 256
taps) of the string's DC taps: `reports/stair_hold_<arch>_<taps>.md` for the flow's 16-tap binary
ladder (both netlists: 14 ns; the extracted netlist settles slower) and the chosen design at 16,
64 and 256 taps (schematic). A design with no measured hold has no staircase: benchrun refuses
it. A test applies `tests/patches/stair_hold_short.patch` (the 64-tap hold cut to a tenth) to a
copy and the staircase must fail its second reader.

## Cost (one core each): the benchmark

`make bench-speed` (`python -m ladder.benchspeed --out build/benchspeed/ladder256
--sweep-addresses 16 --jobs 8`, 2026-12-18): the chosen design at 256 taps, schematic, tt,
1.08 V, every deck below on the same netlist in one run, eight ngspice processes at a time on
8 cores, one thread each (`reports/bench_speed.md`, `reports/bench_speed.json`):

| bench | reference deck s | fast deck s | reference / fast |
|---|---|---|---|
| tapdc | 5772 (estimate: the DC sweep's first 16 addresses took 362 s; x 255 / 16) | 546 | 10.6 |
| kickback | 284 | 113 | 2.5 |
| c2c | 334 | 130 | 2.6 |
| one sample (tapdc + kickback + c2c) | 6390 | 789 | 8.1 |

The kickback deck's levers, one at a time in the same run: KLU 125 s (every measured node and
recovery time the same as the reference's to the last digit printed), KLU and the op read from
the transient 122 s (the same), the fast deck (+ only the read vectors saved) 113 s (the same);
beyond it, the fast deck with a 50 ps largest step 72 s (0.85 uV, 0.30 %) and 100 ps 50 s (2.81
uV, 0.52 %) at this corner, but those steps fail the accuracy check elsewhere (above). At 16
taps a staircase run takes a few seconds, a kickback or c2c run a few seconds (schematic) to
about 10 s (extracted).
