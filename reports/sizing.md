# Sizing: the candidates, the rule and the choice

Made by `make sizing  (.venv/bin/python -m ladder.sizing_rules --report reports/sizing.md --json reports/sizing.json --write-sizing ladder/sizing.py)`, from the switch and rppd table `python -m ladder.switchchar --out tests/cases/switch_char.json` (tests/cases/switch_char.json) and the leaf footprints `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r ladder/footprints.py -rd out=tests/cases/leaf_footprints.json` (tests/cases/leaf_footprints.json). The model: ladder/sizing_rules.py (its docstring says what each part computes and from what). Every figure below is a model prediction at 1.08 V, 27 C, on the schematic (no contact term) unless it says otherwise; the ngspice comparison is the last section.

## The rule

A candidate passes when, at tt, ss and ff and 1.08 V: recovery x 1.06 (the model's allowance, the largest ngspice/model ratio seen at 256 taps) <= 0.8 x 8 ns at ss (<= the limit at tt and ff), c2c <= 0.8 x 0.1 LSB, ladder current <= 400 uA, the expected worst |INL| and |DNL| of 500 Monte Carlo samples <= 0.5 x their limits, and area <= 0.9 x 0.05 mm2 (room for the layout issue's floorplan). Within a family (span x tree form x n/p rule x decap) the string is taken from the narrowest up and, for each string, the smallest switch whose ss recovery meets the share (a wider switch only adds bus capacitance and area); the first string that then passes every row is the family's point. Among the families' points the chosen one has the smallest cost = area / area limit + worst-corner current / current limit.

Tap regions (ss, 1.08 V, W/W gates): the nmos alone carries a gate below 0.500 V (the pmos lowers its Ron by less than 10 %), the pmos alone above 0.600 V; a gate whose voltages lie in one region keeps the other device at the kit minimum 0.15 um.

## Candidates (one line a family; its point or, when none passes, its best recovery at ss)

| # | span | form | n/p | decap | rppd W x L x m (um) | switch W (um) | DNL 500 | INL 500 | recovery tt / ss / ff (ns) | c2c tt / ss / ff (LSB) | current tt / ss / ff (uA) | area (mm2) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | full rail 0.00..1.08 V | binary | n = p | - | 5.7 x 0.5 x 7 | 6.0 | 0.0139 | 0.0913 | > 11.76 (61.9 LSB left) / > 11.76 (94.7 LSB left) / > 11.76 (25.4 LSB left) | 30.7 / 116 / 2 | 846 / 794 / 905 | 0.0748 | fails: recovery tt: not back within the window (61.9 LSB left); c2c tt: 30.7 LSB > 0.8 x 0.1; current tt: 846 uA > 400 uA; recovery ss: not back within the window (94.7 LSB left); c2c ss: 116 LSB > 0.8 x 0.1; current ss: 794 uA > 400 uA; recovery ff: not back within the window (25.4 LSB left); c2c ff: 2 LSB > 0.8 x 0.1; current ff: 905 uA > 400 uA; area 0.0748 mm2 > 0.9 x 0.05 |
| 2 | full rail 0.00..1.08 V | binary | by region | - | 4.45 x 0.5 x 9 | 8.0 | 0.0139 | 0.0918 | > 11.76 (41.6 LSB left) / > 11.76 (78.9 LSB left) / > 11.76 (12.6 LSB left) | 12.1 / 78.4 / 1.25 | 850 / 798 / 909 | 0.0976 | fails: recovery tt: not back within the window (41.6 LSB left); c2c tt: 12.1 LSB > 0.8 x 0.1; current tt: 850 uA > 400 uA; recovery ss: not back within the window (78.9 LSB left); c2c ss: 78.4 LSB > 0.8 x 0.1; current ss: 798 uA > 400 uA; recovery ff: not back within the window (12.6 LSB left); c2c ff: 1.25 LSB > 0.8 x 0.1; current ff: 909 uA > 400 uA; area 0.0976 mm2 > 0.9 x 0.05 |
| 3 | full rail 0.00..1.08 V | tree2 | n = p | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (1.01 LSB left) / > 11.76 (12.2 LSB left) / 10.46 | 1.2 / 0.52 / 0.533 | 1.02e+03 / 959 / 1.09e+03 | 0.0632 | fails: recovery tt: not back within the window (1.01 LSB left); c2c tt: 1.2 LSB > 0.8 x 0.1; current tt: 1021 uA > 400 uA; recovery ss: not back within the window (12.2 LSB left); c2c ss: 0.52 LSB > 0.8 x 0.1; current ss: 959 uA > 400 uA; recovery ff: 10.46 ns x 1.06 > 1 x 8 ns; c2c ff: 0.533 LSB > 0.8 x 0.1; current ff: 1092 uA > 400 uA; area 0.0632 mm2 > 0.9 x 0.05 |
| 4 | full rail 0.00..1.08 V | tree2 | by region | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (0.795 LSB left) / > 11.76 (12.2 LSB left) / 9.16 | 0.963 / 0.467 / 0.278 | 1.02e+03 / 959 / 1.09e+03 | 0.0645 | fails: recovery tt: not back within the window (0.795 LSB left); c2c tt: 0.963 LSB > 0.8 x 0.1; current tt: 1021 uA > 400 uA; recovery ss: not back within the window (12.2 LSB left); c2c ss: 0.467 LSB > 0.8 x 0.1; current ss: 959 uA > 400 uA; recovery ff: 9.16 ns x 1.06 > 1 x 8 ns; c2c ff: 0.278 LSB > 0.8 x 0.1; current ff: 1092 uA > 400 uA; area 0.0645 mm2 > 0.9 x 0.05 |
| 5 | full rail 0.00..1.08 V | tree4 | n = p | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (3.64 LSB left) / > 11.76 (28.3 LSB left) / > 11.76 (0.621 LSB left) | 1.3 / 11.7 / 0.843 | 1.02e+03 / 959 / 1.09e+03 | 0.0696 | fails: recovery tt: not back within the window (3.64 LSB left); c2c tt: 1.3 LSB > 0.8 x 0.1; current tt: 1021 uA > 400 uA; recovery ss: not back within the window (28.3 LSB left); c2c ss: 11.7 LSB > 0.8 x 0.1; current ss: 959 uA > 400 uA; recovery ff: not back within the window (0.621 LSB left); c2c ff: 0.843 LSB > 0.8 x 0.1; current ff: 1092 uA > 400 uA; area 0.0696 mm2 > 0.9 x 0.05 |
| 6 | full rail 0.00..1.08 V | tree4 | by region | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (3.61 LSB left) / > 11.76 (28.4 LSB left) / 11.54 | 1.37 / 11.6 / 0.66 | 1.02e+03 / 959 / 1.09e+03 | 0.0711 | fails: recovery tt: not back within the window (3.61 LSB left); c2c tt: 1.37 LSB > 0.8 x 0.1; current tt: 1021 uA > 400 uA; recovery ss: not back within the window (28.4 LSB left); c2c ss: 11.6 LSB > 0.8 x 0.1; current ss: 959 uA > 400 uA; recovery ff: 11.54 ns x 1.06 > 1 x 8 ns; c2c ff: 0.66 LSB > 0.8 x 0.1; current ff: 1092 uA > 400 uA; area 0.0711 mm2 > 0.9 x 0.05 |
| 7 | centred 0.39..0.69 V | binary | n = p | - | 0.5 x 0.5 x 2 | 4.0 | 0.1 | 0.661 | > 11.76 (106 LSB left) / > 11.76 (151 LSB left) / > 11.76 (63.4 LSB left) | 56.3 / 147 / 9.81 | 5.97 / 5.61 / 6.38 | 0.0488 | fails: recovery tt: not back within the window (106 LSB left); c2c tt: 56.3 LSB > 0.8 x 0.1; recovery ss: not back within the window (151 LSB left); c2c ss: 147 LSB > 0.8 x 0.1; recovery ff: not back within the window (63.4 LSB left); c2c ff: 9.81 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.0488 mm2 > 0.9 x 0.05 |
| 8 | centred 0.39..0.69 V | binary | by region | - | 0.5 x 0.5 x 2 | 6.0 | 0.1 | 0.661 | > 11.76 (70.1 LSB left) / > 11.76 (119 LSB left) / > 11.76 (33.4 LSB left) | 23.5 / 101 / 2.9 | 5.97 / 5.61 / 6.38 | 0.071 | fails: recovery tt: not back within the window (70.1 LSB left); c2c tt: 23.5 LSB > 0.8 x 0.1; recovery ss: not back within the window (119 LSB left); c2c ss: 101 LSB > 0.8 x 0.1; recovery ff: not back within the window (33.4 LSB left); c2c ff: 2.9 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.0710 mm2 > 0.9 x 0.05 |
| 9 | centred 0.39..0.69 V | tree2 | n = p | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (0.982 LSB left) / > 11.76 (11.8 LSB left) / 10.47 | 1.18 / 0.439 / 0.529 | 284 / 266 / 303 | 0.0632 | fails: recovery tt: not back within the window (0.982 LSB left); c2c tt: 1.18 LSB > 0.8 x 0.1; recovery ss: not back within the window (11.8 LSB left); c2c ss: 0.439 LSB > 0.8 x 0.1; recovery ff: 10.47 ns x 1.06 > 1 x 8 ns; c2c ff: 0.529 LSB > 0.8 x 0.1; area 0.0632 mm2 > 0.9 x 0.05 |
| 10 | centred 0.39..0.69 V | tree2 | by region | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (0.919 LSB left) / > 11.76 (11.8 LSB left) / 10.04 | 1.12 / 0.416 / 0.44 | 284 / 266 / 303 | 0.0645 | fails: recovery tt: not back within the window (0.919 LSB left); c2c tt: 1.12 LSB > 0.8 x 0.1; recovery ss: not back within the window (11.8 LSB left); c2c ss: 0.416 LSB > 0.8 x 0.1; recovery ff: 10.04 ns x 1.06 > 1 x 8 ns; c2c ff: 0.44 LSB > 0.8 x 0.1; area 0.0645 mm2 > 0.9 x 0.05 |
| 11 | centred 0.39..0.69 V | tree4 | n = p | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (3.5 LSB left) / > 11.76 (27.5 LSB left) / > 11.76 (0.609 LSB left) | 1.3 / 11 / 0.832 | 284 / 266 / 303 | 0.0696 | fails: recovery tt: not back within the window (3.5 LSB left); c2c tt: 1.3 LSB > 0.8 x 0.1; recovery ss: not back within the window (27.5 LSB left); c2c ss: 11 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.609 LSB left); c2c ff: 0.832 LSB > 0.8 x 0.1; area 0.0696 mm2 > 0.9 x 0.05 |
| 12 | centred 0.39..0.69 V | tree4 | by region | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | > 11.76 (3.51 LSB left) / > 11.76 (27.5 LSB left) / > 11.76 (0.556 LSB left) | 1.36 / 11 / 0.785 | 284 / 266 / 303 | 0.071 | fails: recovery tt: not back within the window (3.51 LSB left); c2c tt: 1.36 LSB > 0.8 x 0.1; recovery ss: not back within the window (27.5 LSB left); c2c ss: 11 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.556 LSB left); c2c ff: 0.785 LSB > 0.8 x 0.1; area 0.0710 mm2 > 0.9 x 0.05 |
| 13 | near VDD 0.78..1.08 V | binary | n = p | - | 0.5 x 0.5 x 2 | 4.0 | 0.1 | 0.661 | > 11.76 (65.6 LSB left) / > 11.76 (102 LSB left) / > 11.76 (34.4 LSB left) | 4.1 / 4.31 / 7.28 | 5.97 / 5.61 / 6.38 | 0.0488 | fails: recovery tt: not back within the window (65.6 LSB left); c2c tt: 4.1 LSB > 0.8 x 0.1; recovery ss: not back within the window (102 LSB left); c2c ss: 4.31 LSB > 0.8 x 0.1; recovery ff: not back within the window (34.4 LSB left); c2c ff: 7.28 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.0488 mm2 > 0.9 x 0.05 |
| 14 | near VDD 0.78..1.08 V | binary | by region | - | 0.5 x 0.5 x 2 | 8.0 | 0.1 | 0.661 | > 11.76 (22.9 LSB left) / > 11.76 (52.8 LSB left) / > 11.76 (11.3 LSB left) | 9.72 / 8.78 / 8.87 | 5.97 / 5.61 / 6.38 | 0.0851 | fails: recovery tt: not back within the window (22.9 LSB left); c2c tt: 9.72 LSB > 0.8 x 0.1; recovery ss: not back within the window (52.8 LSB left); c2c ss: 8.78 LSB > 0.8 x 0.1; recovery ff: not back within the window (11.3 LSB left); c2c ff: 8.87 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.0851 mm2 > 0.9 x 0.05 |
| 15 | near VDD 0.78..1.08 V | tree2 | n = p | - | 6.85 x 0.5 x 7 | 6.0 | 0.0126 | 0.0832 | 9.40 / 10.48 / 8.39 | 0.347 / 0.513 / 0.223 | 282 / 265 / 302 | 0.0559 | fails: recovery tt: 9.40 ns x 1.06 > 1 x 8 ns; c2c tt: 0.347 LSB > 0.8 x 0.1; recovery ss: 10.48 ns x 1.06 > 0.8 x 8 ns; c2c ss: 0.513 LSB > 0.8 x 0.1; recovery ff: 8.39 ns x 1.06 > 1 x 8 ns; c2c ff: 0.223 LSB > 0.8 x 0.1; area 0.0559 mm2 > 0.9 x 0.05 |
| 16 | near VDD 0.78..1.08 V | tree2 | by region | - | 5.35 x 0.5 x 9 | 8.0 | 0.0126 | 0.0832 | 7.36 / 8.17 / 6.59 | 0.1 / 0.167 / 0.0564 | 284 / 266 / 303 | 0.064 | fails: c2c tt: 0.1 LSB > 0.8 x 0.1; recovery ss: 8.17 ns x 1.06 > 0.8 x 8 ns; c2c ss: 0.167 LSB > 0.8 x 0.1; area 0.0640 mm2 > 0.9 x 0.05 |
| 17 | near VDD 0.78..1.08 V | tree4 | n = p | - | 3.1 x 0.5 x 9 | 8.0 | 0.0169 | 0.111 | > 11.76 (1.07 LSB left) / > 11.76 (1.35 LSB left) / > 11.76 (0.892 LSB left) | 1.3 / 1.47 / 1.13 | 165 / 155 / 176 | 0.0686 | fails: recovery tt: not back within the window (1.07 LSB left); c2c tt: 1.3 LSB > 0.8 x 0.1; recovery ss: not back within the window (1.35 LSB left); c2c ss: 1.47 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.892 LSB left); c2c ff: 1.13 LSB > 0.8 x 0.1; area 0.0686 mm2 > 0.9 x 0.05 |
| 18 | near VDD 0.78..1.08 V | tree4 | by region | - | 3.55 x 0.5 x 9 | 8.0 | 0.0157 | 0.103 | > 11.76 (0.505 LSB left) / > 11.76 (0.804 LSB left) / 10.58 | 0.766 / 1.04 / 0.541 | 188 / 177 / 201 | 0.0709 | fails: recovery tt: not back within the window (0.505 LSB left); c2c tt: 0.766 LSB > 0.8 x 0.1; recovery ss: not back within the window (0.804 LSB left); c2c ss: 1.04 LSB > 0.8 x 0.1; recovery ff: 10.58 ns x 1.06 > 1 x 8 ns; c2c ff: 0.541 LSB > 0.8 x 0.1; area 0.0709 mm2 > 0.9 x 0.05 |
| 19 | near VSS 0.3 V 0.00..0.30 V | binary | n = p | - | 0.5 x 0.5 x 2 | 4.0 | 0.1 | 0.661 | > 11.76 (11.8 LSB left) / > 11.76 (20.3 LSB left) / > 11.76 (10.3 LSB left) | 9.5 / 10.6 / 8.26 | 5.97 / 5.61 / 6.38 | 0.0488 | fails: recovery tt: not back within the window (11.8 LSB left); c2c tt: 9.5 LSB > 0.8 x 0.1; recovery ss: not back within the window (20.3 LSB left); c2c ss: 10.6 LSB > 0.8 x 0.1; recovery ff: not back within the window (10.3 LSB left); c2c ff: 8.26 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.0488 mm2 > 0.9 x 0.05 |
| 20 | near VSS 0.3 V 0.00..0.30 V | binary | by region | - | 1.7 x 0.5 x 7 | 6.0 | 0.0265 | 0.175 | > 11.76 (3.2 LSB left) / > 11.76 (4.21 LSB left) / > 11.76 (2.77 LSB left) | 3 / 3.4 / 2.68 | 70.3 / 66 / 75.2 | 0.0676 | fails: recovery tt: not back within the window (3.2 LSB left); c2c tt: 3 LSB > 0.8 x 0.1; recovery ss: not back within the window (4.21 LSB left); c2c ss: 3.4 LSB > 0.8 x 0.1; recovery ff: not back within the window (2.77 LSB left); c2c ff: 2.68 LSB > 0.8 x 0.1; area 0.0676 mm2 > 0.9 x 0.05 |
| 21 | near VSS 0.3 V 0.00..0.30 V | tree2 | n = p | - | 12 x 0.5 x 4 | 3.0 | 0.0125 | 0.0826 | 6.31 / 6.87 / 5.79 | 0.0341 / 0.0584 / 0.0189 | 283 / 265 / 302 | 0.0464 | fails: recovery ss: 6.87 ns x 1.06 > 0.8 x 8 ns; area 0.0464 mm2 > 0.9 x 0.05 |
| 22 | near VSS 0.3 V 0.00..0.30 V | tree2 | by region | - | 12 x 0.5 x 4 | 3.0 | 0.0125 | 0.0826 | 5.28 / 5.82 / 4.85 | 0.00552 / 0.0113 / 0.00256 | 283 / 265 / 302 | 0.0475 | fails: area 0.0475 mm2 > 0.9 x 0.05 |
| 23 | near VSS 0.3 V 0.00..0.30 V | tree4 | n = p | - | 9.6 x 0.5 x 5 | 4.0 | 0.0126 | 0.0828 | 8.03 / 8.73 / 7.37 | 0.176 / 0.254 / 0.117 | 283 / 265 / 302 | 0.0521 | fails: recovery tt: 8.03 ns x 1.06 > 1 x 8 ns; c2c tt: 0.176 LSB > 0.8 x 0.1; recovery ss: 8.73 ns x 1.06 > 0.8 x 8 ns; c2c ss: 0.254 LSB > 0.8 x 0.1; c2c ff: 0.117 LSB > 0.8 x 0.1; area 0.0521 mm2 > 0.9 x 0.05 |
| 24 | near VSS 0.3 V 0.00..0.30 V | tree4 | by region | - | 6.85 x 0.5 x 7 | 6.0 | 0.0126 | 0.0832 | 7.40 / 8.03 / 6.79 | 0.117 / 0.173 / 0.0758 | 282 / 265 / 302 | 0.0619 | fails: c2c tt: 0.117 LSB > 0.8 x 0.1; recovery ss: 8.03 ns x 1.06 > 0.8 x 8 ns; c2c ss: 0.173 LSB > 0.8 x 0.1; area 0.0619 mm2 > 0.9 x 0.05 |
| 25 | near VSS 0.2 V 0.00..0.20 V | binary | n = p | - | 2.4 x 0.5 x 5 | 4.0 | 0.026 | 0.171 | > 11.76 (3.45 LSB left) / > 11.76 (4.46 LSB left) / > 11.76 (2.91 LSB left) | 3.08 / 3.51 / 2.71 | 47.2 / 44.3 / 50.5 | 0.0522 | fails: recovery tt: not back within the window (3.45 LSB left); c2c tt: 3.08 LSB > 0.8 x 0.1; recovery ss: not back within the window (4.46 LSB left); c2c ss: 3.51 LSB > 0.8 x 0.1; recovery ff: not back within the window (2.91 LSB left); c2c ff: 2.71 LSB > 0.8 x 0.1; area 0.0522 mm2 > 0.9 x 0.05 |
| 26 | near VSS 0.2 V 0.00..0.20 V | binary | by region | - | 8 x 0.5 x 5 | 4.0 | 0.0138 | 0.0908 | > 11.76 (0.696 LSB left) / > 11.76 (1.15 LSB left) / 11.48 | 1.03 / 1.47 / 0.678 | 157 / 147 / 168 | 0.0637 | fails: recovery tt: not back within the window (0.696 LSB left); c2c tt: 1.03 LSB > 0.8 x 0.1; recovery ss: not back within the window (1.15 LSB left); c2c ss: 1.47 LSB > 0.8 x 0.1; recovery ff: 11.48 ns x 1.06 > 1 x 8 ns; c2c ff: 0.678 LSB > 0.8 x 0.1; area 0.0637 mm2 > 0.9 x 0.05 |
| 27 | near VSS 0.2 V 0.00..0.20 V | tree2 | n = p | - | 16 x 0.5 x 3 | 2.0 | 0.0125 | 0.0824 | 5.88 / 6.41 / 5.42 | 0.0127 / 0.0245 / 0.0064 | 188 / 177 / 201 | 0.0444 | fails: recovery ss: 6.41 ns x 1.06 > 0.8 x 8 ns |
| 28 | near VSS 0.2 V 0.00..0.20 V | tree2 | by region | - | 14.65 x 0.5 x 3 | 2.0 | 0.0131 | 0.0862 | 5.47 / 5.96 / 5.04 | 0.00495 / 0.0105 / 0.00228 | 172 / 162 / 184 | 0.0438 | **chosen** (cost 1.338) |
| 29 | near VSS 0.2 V 0.00..0.20 V | tree4 | n = p | - | 12 x 0.5 x 4 | 3.0 | 0.0125 | 0.0826 | 7.49 / 8.14 / 6.91 | 0.0984 / 0.153 / 0.0613 | 188 / 177 / 201 | 0.0484 | fails: c2c tt: 0.0984 LSB > 0.8 x 0.1; recovery ss: 8.14 ns x 1.06 > 0.8 x 8 ns; c2c ss: 0.153 LSB > 0.8 x 0.1; area 0.0484 mm2 > 0.9 x 0.05 |
| 30 | near VSS 0.2 V 0.00..0.20 V | tree4 | by region | - | 12 x 0.5 x 4 | 3.0 | 0.0125 | 0.0826 | 6.53 / 7.11 / 6.02 | 0.0273 / 0.0491 / 0.0148 | 188 / 177 / 201 | 0.0497 | fails: recovery ss: 7.11 ns x 1.06 > 0.8 x 8 ns; area 0.0497 mm2 > 0.9 x 0.05 |
| 31 | near VSS 0.2 V 0.00..0.20 V | tree2 | by region | 0.5 pF | 0.5 x 0.5 x 2 | 0.5 | 0.1 | 0.661 | > 11.76 (6.85 LSB left) / > 11.76 (13.4 LSB left) / > 11.76 (4.71 LSB left) | 3.38 / 3.46 / 3.21 | 3.98 / 3.74 / 4.26 | 0.108 | fails: recovery tt: not back within the window (6.85 LSB left); c2c tt: 3.38 LSB > 0.8 x 0.1; recovery ss: not back within the window (13.4 LSB left); c2c ss: 3.46 LSB > 0.8 x 0.1; recovery ff: not back within the window (4.71 LSB left); c2c ff: 3.21 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.1080 mm2 > 0.9 x 0.05 |
| 32 | full rail 0.00..1.08 V | tree2 | n = p | 0.5 pF | 0.5 x 0.5 x 2 | 0.5 | 0.1 | 0.661 | > 11.76 (91.8 LSB left) / > 11.76 (117 LSB left) / > 11.76 (57.9 LSB left) | 131 / 214 / 50.3 | 21.5 / 20.2 / 23 | 0.108 | fails: recovery tt: not back within the window (91.8 LSB left); c2c tt: 131 LSB > 0.8 x 0.1; recovery ss: not back within the window (117 LSB left); c2c ss: 214 LSB > 0.8 x 0.1; recovery ff: not back within the window (57.9 LSB left); c2c ff: 50.3 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.661 LSB > 0.5 x 0.5; area 0.1077 mm2 > 0.9 x 0.05 |

DNL 500 / INL 500: expected worst of 500 samples (mismatch of the rppd at tt; the switches carry no DC current). A family that no point passes shows the point with its best recovery at ss (or, when its narrowest string already exceeds the area share, that string with the smallest switch), its rows at every corner.

## The chosen design

near VSS 0.2 V 0.00..0.20 V, tree2, switch 2 um (n/p by region), rppd 14.65x0.5 um x3.

| corner | current (uA) | R segment (ohm) | R_th max (ohm) | decoder delay (ns) | recovery (ns) | c2c (LSB) |
|---|---|---|---|---|---|---|
| tt | 172.4 | 4.548 | 289.9 | 0.185 | 5.47 | 0.00495 |
| ss | 161.9 | 4.844 | 308.8 | 0.210 | 5.96 | 0.0105 |
| ff | 184.4 | 4.253 | 271.1 | 0.158 | 5.04 | 0.00228 |

### As drawn: the string with its wiring as Magic extracts it

The drawn ladder's string is not the schematic's: each segment's three fingers share heads (a, b, a, b), so two thirds of the segment current leave a head through its contacts into the Metal1/Metal2 straps and come back through another head's contacts, and the straps, vias, turnarounds and rails add their own resistance. Measured on Magic's extraction of the drawn ladders (tests/cases/string_as_drawn.json, `make string-drawn on 2026-12-18 (ladder compile --arch tree2, ladder.pex --no-compare at 64 and 256 taps, ladder.string_drawn measure)`; ladder/string_drawn.py) and fitted as R_drawn = R_schematic + (N - 1) x 1.811 ohm + 5.17 ohm (neither follows the rppd corners). A lone finger's contacts alone (Magic's 15 ohm a poly contact against the kit model's 4.5 ohm*um a head) would add only 27.8 mohm to a segment, 65 times less than the drawn segment's wiring: this report's earlier "as drawn" figure took that term alone and was wrong.

| taps | corner | R string schematic (ohm) | R string as drawn (ohm) | drawn / schematic | current as drawn (uA) | R_th max as drawn (ohm) |
|---|---|---|---|---|---|---|
| 16 | tt | 68.22 | 100.56 | 1.474 | 1988.9 | 25.0 |
| 16 | ss | 72.66 | 104.99 | 1.445 | 1904.9 | 26.1 |
| 16 | ff | 63.79 | 96.13 | 1.507 | 2080.6 | 23.9 |
| 64 | tt | 286.54 | 405.81 | 1.416 | 492.8 | 101.4 |
| 64 | ss | 305.16 | 424.43 | 1.391 | 471.2 | 106.1 |
| 64 | ff | 267.92 | 387.19 | 1.445 | 516.5 | 96.8 |
| 256 | tt | 1159.79 | 1626.81 | 1.403 | 122.9 | 406.7 |
| 256 | ss | 1235.16 | 1702.18 | 1.378 | 117.5 | 425.5 |
| 256 | ff | 1084.43 | 1551.45 | 1.431 | 128.9 | 387.9 |

The model with the drawn string at 256 taps (the switch paths, decoders and tap lines as the schematic's: the wiring of the paths is not in it): recovery 6.85 / 7.34 / 6.42 ns and c2c 0.0387 / 0.0613 / 0.0244 LSB at tt / ss / ff. CI holds the 16-tap figures to the extraction of the 16-tap ladder it draws (`make tree2-pex16`, ladder.string_drawn check, within 3 % at every corner).

Mismatch: sigma(dR/R) of a segment 0.286 %, sigma of INL at mid-string 0.0229 LSB, sigma of DNL 0.0029 LSB; expected worst |INL| of 40 / 500 samples 0.0699 / 0.0862 LSB, |DNL| 0.0115 / 0.0131 LSB.
Area 0.0438 mm2 (folded tap cells 27.99 x 3.96 um; array 30078 um2, decoder strip 4726, foot channel 6779, ring 1186).

At 1.32 V (stretch, same span and sizes): tt: recovery 4.83 ns, c2c 0.00196 LSB, current 172.4 uA, ss: recovery 5.15 ns, c2c 0.00376 LSB, current 161.9 uA, ff: recovery 4.55 ns, c2c 0.00101 LSB, current 184.4 uA.

Sizes written into ladder/sizing.py (tree2_sizes):

```
RPPD_W = 14.65
RPPD_L = 0.5
RPPD_M = 3
SW1_W = 2.0
SW2_W = 2.0
SW_WMIN = 0.15
SW_L = 0.13
SPAN_V = (0.0, 0.2)
REGION_NMOS_BELOW_V = 0.5
REGION_PMOS_ABOVE_V = 0.6
DEC_INV_WN = 3.05
DEC_INV_WP = 4.0
DEC_NAND_WN = 4.0
DEC_NAND_WP = 3.05
DEC_L = 0.13
INV_WN = 4.0
INV_WP = 4.0
INV_L = 0.13
```

## Model against ngspice

Made by `make sizing-check  (.venv/bin/python -m ladder.sizing_check --taps 64 --out build/sizing_check/ladder64 --json build/sizing_check/ladder64/check.json --jobs 8)` (567 s).

| design | quantity | corner | tap | model | ngspice | model / ngspice | tolerance | ok |
|---|---|---|---|---|---|---|---|---|
| chosen | current (uA) | tt | 1 | 698 | 698 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | tt | 1 | 4.476 | 4.476 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | tt | 1 | 785.3 | 785.5 | 0.9998 | 0.1 | yes |
| chosen | current (uA) | tt | 16 | 698 | 698 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | tt | 16 | 54.29 | 54.29 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | tt | 16 | 866.4 | 867.2 | 0.9991 | 0.1 | yes |
| chosen | current (uA) | tt | 32 | 698 | 698 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | tt | 32 | 71.62 | 71.62 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | tt | 32 | 978.2 | 979.5 | 0.9987 | 0.1 | yes |
| chosen | current (uA) | tt | 62 | 698 | 698 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | tt | 62 | 4.476 | 4.476 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | tt | 62 | 1302 | 1305 | 0.9979 | 0.1 | yes |
| chosen | current (uA) | ss | 1 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ss | 1 | 4.767 | 4.767 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ss | 1 | 846 | 846.4 | 0.9996 | 0.1 | yes |
| chosen | current (uA) | ss | 16 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ss | 16 | 57.82 | 57.82 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ss | 16 | 947.9 | 949.2 | 0.9987 | 0.1 | yes |
| chosen | current (uA) | ss | 32 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ss | 32 | 76.27 | 76.27 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ss | 32 | 1091 | 1094 | 0.9981 | 0.1 | yes |
| chosen | current (uA) | ss | 62 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ss | 62 | 4.767 | 4.767 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ss | 62 | 1526 | 1531 | 0.9967 | 0.1 | yes |
| chosen | current (uA) | ff | 1 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ff | 1 | 4.185 | 4.185 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ff | 1 | 750.9 | 751 | 0.9999 | 0.1 | yes |
| chosen | current (uA) | ff | 16 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ff | 16 | 50.76 | 50.76 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ff | 16 | 813.1 | 813.6 | 0.9993 | 0.1 | yes |
| chosen | current (uA) | ff | 32 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ff | 32 | 66.96 | 66.96 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ff | 32 | 897.2 | 898 | 0.9991 | 0.1 | yes |
| chosen | current (uA) | ff | 62 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| chosen | r_th (ohm) | ff | 62 | 4.185 | 4.185 | 1.0000 | 0.02 | yes |
| chosen | r_path (ohm) | ff | 62 | 1131 | 1133 | 0.9988 | 0.1 | yes |
| chosen | recovery (ns) | tt | - | 3.421 | 3.286 | 1.041 | 0.3 | yes |
| chosen | recovery (ns) | ss | - | 4.015 | 3.828 | 1.049 | 0.3 | yes |
| chosen | recovery (ns) | ff | - | 2.965 | 2.875 | 1.031 | 0.3 | yes |
| chosen | sigma INL mid (LSB), 40 samples, seeds 20261217+i | tt | 32 | 0.01143 | 0.01151 | 0.993 (pooled over taps 0.983) | ngspice / model in 0.70..1.32 | yes |
| half_switch | current (uA) | tt | 1 | 698 | 698 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | tt | 1 | 4.476 | 4.476 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | tt | 1 | 1676 | 1680 | 0.9979 | 0.1 | yes |
| half_switch | current (uA) | tt | 16 | 698 | 698 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | tt | 16 | 54.29 | 54.29 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | tt | 16 | 1859 | 1865 | 0.9967 | 0.1 | yes |
| half_switch | current (uA) | tt | 32 | 698 | 698 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | tt | 32 | 71.62 | 71.62 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | tt | 32 | 2111 | 2121 | 0.9955 | 0.1 | yes |
| half_switch | current (uA) | tt | 62 | 698 | 698 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | tt | 62 | 4.476 | 4.476 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | tt | 62 | 2848 | 2871 | 0.9921 | 0.1 | yes |
| half_switch | current (uA) | ss | 1 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ss | 1 | 4.767 | 4.767 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ss | 1 | 1826 | 1831 | 0.9973 | 0.1 | yes |
| half_switch | current (uA) | ss | 16 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ss | 16 | 57.82 | 57.82 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ss | 16 | 2058 | 2067 | 0.9956 | 0.1 | yes |
| half_switch | current (uA) | ss | 32 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ss | 32 | 76.27 | 76.27 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ss | 32 | 2388 | 2402 | 0.9939 | 0.1 | yes |
| half_switch | current (uA) | ss | 62 | 655.4 | 655.4 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ss | 62 | 4.767 | 4.767 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ss | 62 | 3396 | 3436 | 0.9883 | 0.1 | yes |
| half_switch | current (uA) | ff | 1 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ff | 1 | 4.185 | 4.185 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ff | 1 | 1582 | 1585 | 0.9985 | 0.1 | yes |
| half_switch | current (uA) | ff | 16 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ff | 16 | 50.76 | 50.76 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ff | 16 | 1721 | 1725 | 0.9976 | 0.1 | yes |
| half_switch | current (uA) | ff | 32 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ff | 32 | 66.96 | 66.96 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ff | 32 | 1908 | 1914 | 0.9968 | 0.1 | yes |
| half_switch | current (uA) | ff | 62 | 746.5 | 746.5 | 1.0000 | 0.02 | yes |
| half_switch | r_th (ohm) | ff | 62 | 4.185 | 4.185 | 1.0000 | 0.02 | yes |
| half_switch | r_path (ohm) | ff | 62 | 2433 | 2446 | 0.9948 | 0.1 | yes |
| half_switch | recovery (ns) | tt | - | 7.211 | 6.820 | 1.057 | 0.3 | yes |
| half_switch | recovery (ns) | ss | - | 8.611 | 8.063 | 1.068 | 0.3 | yes |
| half_switch | recovery (ns) | ff | - | 6.147 | 5.881 | 1.045 | 0.3 | yes |

Misses: 0.

## At 256 taps: the chosen design's benches against the model

Made by `make tree2-256 on 2026-12-18 (.venv/bin/python -m ladder.benchrun --out build/tree2_bench/ladder256 --netlist schematic --bench tapdc,kickback,c2c --supplies 1.08 --no-mc: the fast decks, tap DC staircase; then .venv/bin/python -m ladder.sizing_check bench-rows)`.

| corner | DNL (LSB) | INL (LSB) | recovery ngspice / model (ns) | c2c ngspice / model (LSB) | current ngspice / model (uA) |
|---|---|---|---|---|---|
| tt | 0.0013 | 0.00201 | 5.712 / 5.465 (within 30 %) | 0.00684 / 0.00495 | 172.4 / 172.4 |
| ss | 0.00398 | 0.00526 | 6.274 / 5.956 (within 30 %) | 0.015 / 0.0105 | 161.9 / 161.9 |
| ff | 0.00042 | 0.000586 | 5.237 / 5.042 (within 30 %) | 0.00312 / 0.00228 | 184.4 / 184.4 |

DNL and INL: tapdc staircase (OUT0..3 at every address, the levels the channels deliver). Area: 0.0438 mm2, model prediction (ladder.sizing_rules.area); the binding row is the laid-out ladder's GDS bounding box (make tree2-signoff), not this record's.

Monte Carlo, 40 samples at tt, 1.08 V, seeds 20261217..20261256 (`make tree2-256-mc on 2026-12-17, run as: .venv/bin/python -m ladder.sizing_check mc-dc --taps 256 --out build/tree2_mc40/ladder256; .venv/bin/python -m ladder.benchrun --out build/tree2_mc40/ladder256 --netlist schematic --bench kickback --mc-set mc40 --mc-only --jobs 4; the same with --bench c2c --mc-range 0:20 and --mc-range 20:40 into build/tree2_mc40_c2c_a and _b (--jobs 2 each); then .venv/bin/python -m ladder.sizing_check mc-rows`): worst DNL 0.010821465264424512, INL 0.07459909314249558, recovery 5.805067744840834 ns, c2c 0.007374349940314702, current 171.8785786449 uA; missing 0, failing 0; ok True.

