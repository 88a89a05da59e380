# The staircase's hold (ladder256, tree2, 1.08 V, schematic)

Made by `python -m ladder.stairhold --out build/stairhold/ladder256 --holds 5,6,7 --corners tt,ss,ff --supply 1.08 --netlist schematic (nominal)`. Error: the worst |level at the end of the hold - string DC tap| over four channels and 256 addresses; budget 7.8 uV (0.01 LSB at 256 taps).

| netlist | corner | hold ns | error uV | change over the hold's last quarter uV | run s | status |
|---|---|---|---|---|---|---|
| schematic | tt | 5 | 6.837 | 37.618 | 876 | ok |
| schematic | tt | 6 | 1.560 | 12.954 | 931 | ok |
| schematic | tt | 7 | 0.387 | 4.242 | 993 | ok |
| schematic | ss | 5 | 15.529 | 66.573 | 888 | fail |
| schematic | ss | 6 | 4.099 | 26.615 | 972 | ok |
| schematic | ss | 7 | 1.093 | 10.211 | 1006 | ok |
| schematic | ff | 5 | 2.883 | 21.613 | 593 | ok |
| schematic | ff | 6 | 1.224 | 5.999 | 627 | ok |
| schematic | ff | 7 | 1.223 | 1.564 | 638 | ok |

Chosen: 6.0 ns, the shortest hold within the budget in every case run; ladder.benchrun.STAIR_HOLD_S holds it for this design (a test compares the table with this record).
