# The staircase's hold (ladder16, binary, 1.08 V, schematic and extracted)

Made by `python -m ladder.stairhold --out build/ladder16 --holds 7,10,14,20 --corners tt,ss,ff --supply 1.08 --netlist both (nominal)`. Error: the worst |level at the end of the hold - string DC tap| over four channels and 16 addresses; budget 7.8 uV (0.01 LSB at 256 taps).

| netlist | corner | hold ns | error uV | change over the hold's last quarter uV | run s | status |
|---|---|---|---|---|---|---|
| schematic | tt | 7 | 0.194 | 0.274 | 2 | ok |
| schematic | tt | 10 | 0.200 | 0.009 | 2 | ok |
| schematic | tt | 14 | 0.200 | 0.000 | 3 | ok |
| schematic | tt | 20 | 0.200 | 0.000 | 3 | ok |
| schematic | ss | 7 | 0.047 | 1.240 | 2 | ok |
| schematic | ss | 10 | 0.048 | 0.018 | 2 | ok |
| schematic | ss | 14 | 0.048 | 0.000 | 3 | ok |
| schematic | ss | 20 | 0.048 | 0.000 | 3 | ok |
| schematic | ff | 7 | 0.823 | 0.269 | 2 | ok |
| schematic | ff | 10 | 0.823 | 0.001 | 2 | ok |
| schematic | ff | 14 | 0.823 | 0.000 | 3 | ok |
| schematic | ff | 20 | 0.823 | 0.000 | 3 | ok |
| extracted | tt | 7 | 175.694 | 428.105 | 3 | fail |
| extracted | tt | 10 | 21.239 | 103.226 | 4 | ok |
| extracted | tt | 14 | 1.152 | 13.806 | 4 | ok |
| extracted | tt | 20 | 0.351 | 0.620 | 5 | ok |
| extracted | ss | 7 | 296.898 | 607.977 | 3 | fail |
| extracted | ss | 10 | 43.908 | 173.129 | 4 | ok |
| extracted | ss | 14 | 3.406 | 28.610 | 4 | ok |
| extracted | ss | 20 | 0.356 | 1.750 | 5 | ok |
| extracted | ff | 7 | 95.039 | 282.680 | 3 | ok |
| extracted | ff | 10 | 8.741 | 56.032 | 4 | ok |
| extracted | ff | 14 | 0.856 | 5.857 | 4 | ok |
| extracted | ff | 20 | 0.859 | 0.183 | 5 | ok |

Chosen: 14.0 ns, the shortest hold within the budget in every case run; ladder.benchrun.STAIR_HOLD_S holds it for this design (a test compares the table with this record).
