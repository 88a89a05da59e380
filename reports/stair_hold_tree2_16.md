# The staircase's hold (ladder16, tree2, 1.08 V, schematic)

Made by `python -m ladder.stairhold --out build/stairhold/ladder16 --holds 2,3,5 --corners tt,ss,ff --supply 1.08 --netlist schematic (nominal)`. Error: the worst |level at the end of the hold - string DC tap| over four channels and 16 addresses; budget 7.8 uV (0.01 LSB at 256 taps).

| netlist | corner | hold ns | error uV | change over the hold's last quarter uV | run s | status |
|---|---|---|---|---|---|---|
| schematic | tt | 2 | 0.298 | 8.414 | 3 | ok |
| schematic | tt | 3 | 0.053 | 0.348 | 3 | ok |
| schematic | tt | 5 | 0.052 | 0.000 | 3 | ok |
| schematic | ss | 2 | 0.759 | 19.442 | 3 | ok |
| schematic | ss | 3 | 0.015 | 0.617 | 3 | ok |
| schematic | ss | 5 | 0.008 | 0.001 | 3 | ok |
| schematic | ff | 2 | 0.333 | 4.276 | 2 | ok |
| schematic | ff | 3 | 0.264 | 0.157 | 2 | ok |
| schematic | ff | 5 | 0.264 | 0.000 | 3 | ok |

Chosen: 2.0 ns, the shortest hold within the budget in every case run; ladder.benchrun.STAIR_HOLD_S holds it for this design (a test compares the table with this record).
