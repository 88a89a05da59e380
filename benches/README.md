# Benches

Plain ngspice decks, kept as templates; `python3 -m ladder.benchrun --out build/ladderN`
fills them from `spec/ladder.yaml`, the design and the netlist under test, one run folder each:
`build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/`.

| deck | bench(es) | what |
|---|---|---|
| `tapdc.spice` | tapdc | tap DC sweep: VDD = supply, VSS = 0, VREFN and VREFP the spec's span at that supply (`reference:`); one `dc` sweep walks every channel's address through all N taps in Gray order (one select bit changes a step), 8 sweep points per step with the changing bit ramped from rail to rail; at each whole position writes V(OUT0..3) and the current out of VREFP to `tapdc.out.txt` |
| `kickback.spice` | kickback, c2c | four phased channels at 85 MS/s (T = 1/85 MHz; channel c starts at c*T, every 4T, holds 2T), a 0.5 pF bench capacitor per channel precharged by the bench during its 2T off time and connected to OUTc for its phase; the event list from the specification (`kickback.recovery` or `kickback.c2c`, short or full form); one `op` (every string tap, the current, V(OUT0..3)) and one `tran` (capacitors, OUTc, every string tap); ngspice's own `meas` of each capacitor at the window's and phase's end as a second reader |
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
  waveform shows lies within 0.6..1.4 of the waveform's time, event by event, and its c2c spread within 0.6..1.4 of the measured one at the address that sets the figure (a factor of 2 in
  R or C, or a reading taken before the event, falls outside).

## Running a deck directly

A filled run folder holds the deck, a copy of the netlist and the kit's `.spiceinit` with
`set num_threads=1`:

```
cd build/ladder16/runs/tapdc_schematic_tt_1.08
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc.spice
cd ../kickback_schematic_ss_1.08
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kickback.spice       # then switch_path.spice
```

To start from the template instead: copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`
beside it, add `set num_threads=1`, and replace every name in double braces (listed in the
deck's header).

## Cost (one core each)

See the README's benchmark table. At 16 taps a tapdc run takes 2..30 s, a kickback or c2c run
10..15 s (schematic) and about 50 s (extracted). At 256 taps (schematic, ss, 1.08 V) the tapdc
sweep took 924 s and a short kickback run 292 s; the older tapdc form, one `op` per address, did
not end within 900 s (each op needed ngspice's gmin stepping).
