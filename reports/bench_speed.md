# Bench speed (ladder256, tree2, tt, 1.08 V, schematic)

Made by `python -m ladder.benchspeed --out build/benchspeed/ladder256 --sweep-addresses 16 --jobs 8` (`make bench-speed`), 8 runs at once on 8 cores, one ngspice thread each. Each time is the run's wall time (ngspice, and the reduced-model cross-check of the kickback and c2c runs).

| bench | reference deck s | fast deck s | reference / fast |
|---|---|---|---|
| tapdc | 5772 (estimate: the sweep's first 16 addresses took 362 s; x 255 / 16) | 546 | 10.6 |
| kickback | 284 | 113 | 2.5 |
| c2c | 334 | 130 | 2.6 |
| sample | 6390 (tapdc + kickback + c2c; holds the tapdc estimate) | 789 | 8.1 |

Kickback levers, one at a time (same netlist, same run):

| setting | s | worst measured node against the reference uV | worst recovery time against the reference % |
|---|---|---|---|
| reference | 284 | - | - |
| lever_klu | 125 | 0.00 | 0.00 |
| lever_klu_op | 122 | 0.00 | 0.00 |
| lever_fast_50ps | 72 | 0.85 | 0.30 |
| lever_fast_100ps | 50 | 2.81 | 0.52 |
| fast | 113 | 0.00 | 0.00 |
