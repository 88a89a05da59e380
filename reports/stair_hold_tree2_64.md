# The staircase's hold (ladder64, tree2, 1.08 V, schematic)

Made by `python -m ladder.stairhold --out build/stairhold/ladder64 --holds 2,3,5 --corners tt,ss,ff --supply 1.08 --netlist schematic (nominal)`. Error: the worst |level at the end of the hold - string DC tap| over four channels and 64 addresses; budget 7.8 uV (0.01 LSB at 256 taps).

| netlist | corner | hold ns | error uV | change over the hold's last quarter uV | run s | status |
|---|---|---|---|---|---|---|
| schematic | tt | 2 | 16.362 | 124.777 | 26 | ok |
| schematic | tt | 3 | 0.228 | 9.796 | 29 | ok |
| schematic | tt | 5 | 0.111 | 0.036 | 33 | ok |
| schematic | ss | 2 | 14.550 | 219.301 | 26 | ok |
| schematic | ss | 3 | 0.243 | 16.562 | 26 | ok |
| schematic | ss | 5 | 0.012 | 0.120 | 33 | ok |
| schematic | ff | 2 | 8.677 | 42.487 | 25 | ok |
| schematic | ff | 3 | 0.613 | 5.414 | 28 | ok |
| schematic | ff | 5 | 0.619 | 0.013 | 33 | ok |

Chosen: 3.0 ns, the shortest hold within the budget in every case run; ladder.benchrun.STAIR_HOLD_S holds it for this design (a test compares the table with this record).
