# Sizing: the candidates, the rule and the choice

Made by `make sizing  (.venv/bin/python -m ladder.sizing_rules --report reports/sizing.md --json reports/sizing.json --write-sizing ladder/sizing.py)`, from the switch and rppd table `python -m ladder.switchchar --out tests/cases/switch_char.json` (tests/cases/switch_char.json) and the leaf footprints `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r ladder/footprints.py -rd out=tests/cases/leaf_footprints.json` (tests/cases/leaf_footprints.json). The model: ladder/sizing_rules.py (its docstring says what each part computes and from what). Every figure below is a model prediction at 1.08 V, 27 C, on the schematic (no contact term) unless it says otherwise; the ngspice comparison is the last section.

## The rule

A candidate passes when, at tt, ss and ff and 1.08 V: recovery <= 0.8 x 8 ns at ss (<= the limit at tt and ff), c2c <= 0.8 x 0.1 LSB, ladder current <= 400 uA, the expected worst |INL| and |DNL| of 500 Monte Carlo samples <= 0.5 x their limits, and area <= 0.9 x 0.05 mm2 (room for the layout issue's floorplan). Within a family (span x tree form x n/p rule x decap) the string is taken from the narrowest up and, for each string, the smallest switch whose ss recovery meets the share (a wider switch only adds bus capacitance and area); the first string that then passes every row is the family's point. Among the families' points the chosen one has the smallest cost = area / area limit + worst-corner current / current limit.

Tap regions (ss, 1.08 V, W/W gates): the nmos alone carries a gate below 0.500 V (the pmos lowers its Ron by less than 10 %), the pmos alone above 0.600 V; a gate whose voltages lie in one region keeps the other device at the kit minimum 0.15 um.

## Candidates (one line a family; its point or, when none passes, its best recovery at ss)

| # | span | form | n/p | decap | rppd W x L x m (um) | switch W (um) | DNL 500 | INL 500 | recovery tt / ss / ff (ns) | c2c tt / ss / ff (LSB) | current tt / ss / ff (uA) | area (mm2) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | full rail 0.00..1.08 V | binary | n = p | - | 20.0 x 0.5 x 2 | 6.0 | 0.0137 | 0.0901 | > 11.76 (61.9 LSB left) / > 11.76 (94.7 LSB left) / > 11.76 (25.4 LSB left) | 30.7 / 116 / 1.99 | 847 / 796 / 906 | 0.107 | fails: recovery tt: not back within the window (61.9 LSB left); c2c tt: 30.7 LSB > 0.8 x 0.1; current tt: 847 uA > 400 uA; recovery ss: not back within the window (94.7 LSB left); c2c ss: 116 LSB > 0.8 x 0.1; current ss: 796 uA > 400 uA; recovery ff: not back within the window (25.4 LSB left); c2c ff: 1.99 LSB > 0.8 x 0.1; current ff: 906 uA > 400 uA; area 0.1071 mm2 > 0.9 x 0.05 |
| 2 | full rail 0.00..1.08 V | binary | by region | - | 20.0 x 0.5 x 2 | 8.0 | 0.0137 | 0.0901 | > 11.76 (41.6 LSB left) / > 11.76 (78.9 LSB left) / > 11.76 (12.6 LSB left) | 12.1 / 78.4 / 1.25 | 847 / 796 / 906 | 0.131 | fails: recovery tt: not back within the window (41.6 LSB left); c2c tt: 12.1 LSB > 0.8 x 0.1; current tt: 847 uA > 400 uA; recovery ss: not back within the window (78.9 LSB left); c2c ss: 78.4 LSB > 0.8 x 0.1; current ss: 796 uA > 400 uA; recovery ff: not back within the window (12.6 LSB left); c2c ff: 1.25 LSB > 0.8 x 0.1; current ff: 906 uA > 400 uA; area 0.1313 mm2 > 0.9 x 0.05 |
| 3 | full rail 0.00..1.08 V | tree2 | n = p | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (0.997 LSB left) / > 11.76 (12.1 LSB left) / 10.44 | 1.19 / 0.509 / 0.53 | 1.02e+03 / 955 / 1.09e+03 | 0.115 | fails: recovery tt: not back within the window (0.997 LSB left); c2c tt: 1.19 LSB > 0.8 x 0.1; current tt: 1017 uA > 400 uA; recovery ss: not back within the window (12.1 LSB left); c2c ss: 0.509 LSB > 0.8 x 0.1; current ss: 955 uA > 400 uA; recovery ff: 10.44 ns > 1 x 8 ns; c2c ff: 0.53 LSB > 0.8 x 0.1; current ff: 1087 uA > 400 uA; area 0.1150 mm2 > 0.9 x 0.05 |
| 4 | full rail 0.00..1.08 V | tree2 | by region | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (0.784 LSB left) / > 11.76 (12.1 LSB left) / 9.13 | 0.955 / 0.457 / 0.274 | 1.02e+03 / 955 / 1.09e+03 | 0.115 | fails: recovery tt: not back within the window (0.784 LSB left); c2c tt: 0.955 LSB > 0.8 x 0.1; current tt: 1017 uA > 400 uA; recovery ss: not back within the window (12.1 LSB left); c2c ss: 0.457 LSB > 0.8 x 0.1; current ss: 955 uA > 400 uA; recovery ff: 9.13 ns > 1 x 8 ns; c2c ff: 0.274 LSB > 0.8 x 0.1; current ff: 1087 uA > 400 uA; area 0.1150 mm2 > 0.9 x 0.05 |
| 5 | full rail 0.00..1.08 V | tree4 | n = p | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (3.63 LSB left) / > 11.76 (28.2 LSB left) / > 11.76 (0.621 LSB left) | 1.31 / 11.7 / 0.844 | 1.02e+03 / 955 / 1.09e+03 | 0.121 | fails: recovery tt: not back within the window (3.63 LSB left); c2c tt: 1.31 LSB > 0.8 x 0.1; current tt: 1017 uA > 400 uA; recovery ss: not back within the window (28.2 LSB left); c2c ss: 11.7 LSB > 0.8 x 0.1; current ss: 955 uA > 400 uA; recovery ff: not back within the window (0.621 LSB left); c2c ff: 0.844 LSB > 0.8 x 0.1; current ff: 1087 uA > 400 uA; area 0.1214 mm2 > 0.9 x 0.05 |
| 6 | full rail 0.00..1.08 V | tree4 | by region | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (3.59 LSB left) / > 11.76 (28.3 LSB left) / 11.53 | 1.37 / 11.5 / 0.66 | 1.02e+03 / 955 / 1.09e+03 | 0.121 | fails: recovery tt: not back within the window (3.59 LSB left); c2c tt: 1.37 LSB > 0.8 x 0.1; current tt: 1017 uA > 400 uA; recovery ss: not back within the window (28.3 LSB left); c2c ss: 11.5 LSB > 0.8 x 0.1; current ss: 955 uA > 400 uA; recovery ff: 11.53 ns > 1 x 8 ns; c2c ff: 0.66 LSB > 0.8 x 0.1; current ff: 1087 uA > 400 uA; area 0.1214 mm2 > 0.9 x 0.05 |
| 7 | centred 0.39..0.69 V | binary | n = p | - | 1.0 x 0.5 x 2 | 4.0 | 0.0673 | 0.443 | > 11.76 (106 LSB left) / > 11.76 (151 LSB left) / > 11.76 (63.4 LSB left) | 55.5 / 146 / 9.38 | 11.9 / 11.1 / 12.7 | 0.0497 | fails: recovery tt: not back within the window (106 LSB left); c2c tt: 55.5 LSB > 0.8 x 0.1; recovery ss: not back within the window (151 LSB left); c2c ss: 146 LSB > 0.8 x 0.1; recovery ff: not back within the window (63.4 LSB left); c2c ff: 9.38 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.0497 mm2 > 0.9 x 0.05 |
| 8 | centred 0.39..0.69 V | binary | by region | - | 1.0 x 0.5 x 2 | 6.0 | 0.0673 | 0.443 | > 11.76 (70.1 LSB left) / > 11.76 (119 LSB left) / > 11.76 (33.4 LSB left) | 22.8 / 101 / 2.16 | 11.9 / 11.1 / 12.7 | 0.0642 | fails: recovery tt: not back within the window (70.1 LSB left); c2c tt: 22.8 LSB > 0.8 x 0.1; recovery ss: not back within the window (119 LSB left); c2c ss: 101 LSB > 0.8 x 0.1; recovery ff: not back within the window (33.4 LSB left); c2c ff: 2.16 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.0642 mm2 > 0.9 x 0.05 |
| 9 | centred 0.39..0.69 V | tree2 | n = p | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (0.973 LSB left) / > 11.76 (11.7 LSB left) / 10.45 | 1.18 / 0.429 / 0.526 | 282 / 265 / 302 | 0.115 | fails: recovery tt: not back within the window (0.973 LSB left); c2c tt: 1.18 LSB > 0.8 x 0.1; recovery ss: not back within the window (11.7 LSB left); c2c ss: 0.429 LSB > 0.8 x 0.1; recovery ff: 10.45 ns > 1 x 8 ns; c2c ff: 0.526 LSB > 0.8 x 0.1; area 0.1150 mm2 > 0.9 x 0.05 |
| 10 | centred 0.39..0.69 V | tree2 | by region | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (0.91 LSB left) / > 11.76 (11.7 LSB left) / 10.01 | 1.12 / 0.406 / 0.436 | 282 / 265 / 302 | 0.115 | fails: recovery tt: not back within the window (0.91 LSB left); c2c tt: 1.12 LSB > 0.8 x 0.1; recovery ss: not back within the window (11.7 LSB left); c2c ss: 0.406 LSB > 0.8 x 0.1; recovery ff: 10.01 ns > 1 x 8 ns; c2c ff: 0.436 LSB > 0.8 x 0.1; area 0.1150 mm2 > 0.9 x 0.05 |
| 11 | centred 0.39..0.69 V | tree4 | n = p | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (3.49 LSB left) / > 11.76 (27.4 LSB left) / > 11.76 (0.61 LSB left) | 1.31 / 11 / 0.834 | 282 / 265 / 302 | 0.121 | fails: recovery tt: not back within the window (3.49 LSB left); c2c tt: 1.31 LSB > 0.8 x 0.1; recovery ss: not back within the window (27.4 LSB left); c2c ss: 11 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.61 LSB left); c2c ff: 0.834 LSB > 0.8 x 0.1; area 0.1214 mm2 > 0.9 x 0.05 |
| 12 | centred 0.39..0.69 V | tree4 | by region | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | > 11.76 (3.49 LSB left) / > 11.76 (27.4 LSB left) / > 11.76 (0.556 LSB left) | 1.36 / 10.9 / 0.786 | 282 / 265 / 302 | 0.121 | fails: recovery tt: not back within the window (3.49 LSB left); c2c tt: 1.36 LSB > 0.8 x 0.1; recovery ss: not back within the window (27.4 LSB left); c2c ss: 10.9 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.556 LSB left); c2c ff: 0.786 LSB > 0.8 x 0.1; area 0.1214 mm2 > 0.9 x 0.05 |
| 13 | near VDD 0.78..1.08 V | binary | n = p | - | 1.0 x 0.5 x 2 | 4.0 | 0.0673 | 0.443 | > 11.76 (65.6 LSB left) / > 11.76 (102 LSB left) / > 11.76 (34.4 LSB left) | 3 / 3.73 / 5.55 | 11.9 / 11.1 / 12.7 | 0.0497 | fails: recovery tt: not back within the window (65.6 LSB left); c2c tt: 3 LSB > 0.8 x 0.1; recovery ss: not back within the window (102 LSB left); c2c ss: 3.73 LSB > 0.8 x 0.1; recovery ff: not back within the window (34.4 LSB left); c2c ff: 5.55 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.0497 mm2 > 0.9 x 0.05 |
| 14 | near VDD 0.78..1.08 V | binary | by region | - | 1.0 x 0.5 x 2 | 8.0 | 0.0673 | 0.443 | > 11.76 (22.9 LSB left) / > 11.76 (52.8 LSB left) / > 11.76 (8.38 LSB left) | 7.47 / 6.88 / 6.62 | 11.9 / 11.1 / 12.7 | 0.0852 | fails: recovery tt: not back within the window (22.9 LSB left); c2c tt: 7.47 LSB > 0.8 x 0.1; recovery ss: not back within the window (52.8 LSB left); c2c ss: 6.88 LSB > 0.8 x 0.1; recovery ff: not back within the window (8.38 LSB left); c2c ff: 6.62 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.0852 mm2 > 0.9 x 0.05 |
| 15 | near VDD 0.78..1.08 V | tree2 | n = p | - | 24.0 x 0.5 x 2 | 6.0 | 0.0125 | 0.0822 | 9.34 / 10.42 / 8.34 | 0.34 / 0.503 / 0.218 | 282 / 265 / 302 | 0.0947 | fails: recovery tt: 9.34 ns > 1 x 8 ns; c2c tt: 0.34 LSB > 0.8 x 0.1; recovery ss: 10.42 ns > 0.8 x 8 ns; c2c ss: 0.503 LSB > 0.8 x 0.1; recovery ff: 8.34 ns > 1 x 8 ns; c2c ff: 0.218 LSB > 0.8 x 0.1; area 0.0947 mm2 > 0.9 x 0.05 |
| 16 | near VDD 0.78..1.08 V | tree2 | by region | - | 24.0 x 0.5 x 2 | 8.0 | 0.0125 | 0.0822 | 7.32 / 8.13 / 6.56 | 0.0982 / 0.164 / 0.0551 | 282 / 265 / 302 | 0.115 | fails: c2c tt: 0.0982 LSB > 0.8 x 0.1; recovery ss: 8.13 ns > 0.8 x 8 ns; c2c ss: 0.164 LSB > 0.8 x 0.1; area 0.1150 mm2 > 0.9 x 0.05 |
| 17 | near VDD 0.78..1.08 V | tree4 | n = p | - | 14.0 x 0.5 x 2 | 8.0 | 0.0164 | 0.108 | > 11.76 (1.07 LSB left) / > 11.76 (1.34 LSB left) / > 11.76 (0.887 LSB left) | 1.3 / 1.46 / 1.13 | 165 / 155 / 176 | 0.0936 | fails: recovery tt: not back within the window (1.07 LSB left); c2c tt: 1.3 LSB > 0.8 x 0.1; recovery ss: not back within the window (1.34 LSB left); c2c ss: 1.46 LSB > 0.8 x 0.1; recovery ff: not back within the window (0.887 LSB left); c2c ff: 1.13 LSB > 0.8 x 0.1; area 0.0936 mm2 > 0.9 x 0.05 |
| 18 | near VDD 0.78..1.08 V | tree4 | by region | - | 16.0 x 0.5 x 2 | 8.0 | 0.0153 | 0.101 | 11.76 / > 11.76 (0.796 LSB left) / 10.54 | 0.759 / 1.03 / 0.534 | 188 / 177 / 201 | 0.0992 | fails: recovery tt: 11.76 ns > 1 x 8 ns; c2c tt: 0.759 LSB > 0.8 x 0.1; recovery ss: not back within the window (0.796 LSB left); c2c ss: 1.03 LSB > 0.8 x 0.1; recovery ff: 10.54 ns > 1 x 8 ns; c2c ff: 0.534 LSB > 0.8 x 0.1; area 0.0992 mm2 > 0.9 x 0.05 |
| 19 | near VSS 0.3 V 0.00..0.30 V | binary | n = p | - | 1.0 x 0.5 x 2 | 4.0 | 0.0673 | 0.443 | > 11.76 (8.63 LSB left) / > 11.76 (20.3 LSB left) / > 11.76 (7.41 LSB left) | 7.08 / 8.09 / 6.04 | 11.9 / 11.1 / 12.7 | 0.0497 | fails: recovery tt: not back within the window (8.63 LSB left); c2c tt: 7.08 LSB > 0.8 x 0.1; recovery ss: not back within the window (20.3 LSB left); c2c ss: 8.09 LSB > 0.8 x 0.1; recovery ff: not back within the window (7.41 LSB left); c2c ff: 6.04 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.0497 mm2 > 0.9 x 0.05 |
| 20 | near VSS 0.3 V 0.00..0.30 V | binary | by region | - | 6.0 x 0.5 x 2 | 6.0 | 0.0253 | 0.166 | > 11.76 (3.19 LSB left) / > 11.76 (4.21 LSB left) / > 11.76 (2.77 LSB left) | 3.01 / 3.4 / 2.69 | 70.7 / 66.4 / 75.6 | 0.0755 | fails: recovery tt: not back within the window (3.19 LSB left); c2c tt: 3.01 LSB > 0.8 x 0.1; recovery ss: not back within the window (4.21 LSB left); c2c ss: 3.4 LSB > 0.8 x 0.1; recovery ff: not back within the window (2.77 LSB left); c2c ff: 2.69 LSB > 0.8 x 0.1; area 0.0755 mm2 > 0.9 x 0.05 |
| 21 | near VSS 0.3 V 0.00..0.30 V | tree2 | n = p | - | 24.0 x 0.5 x 2 | 3.0 | 0.0125 | 0.0822 | 6.26 / 6.82 / 5.75 | 0.033 / 0.0566 / 0.0183 | 282 / 265 / 302 | 0.0643 | fails: recovery ss: 6.82 ns > 0.8 x 8 ns; area 0.0643 mm2 > 0.9 x 0.05 |
| 22 | near VSS 0.3 V 0.00..0.30 V | tree2 | by region | - | 24.0 x 0.5 x 2 | 3.0 | 0.0125 | 0.0822 | 5.23 / 5.77 / 4.80 | 0.00527 / 0.0108 / 0.00244 | 282 / 265 / 302 | 0.0643 | fails: area 0.0643 mm2 > 0.9 x 0.05 |
| 23 | near VSS 0.3 V 0.00..0.30 V | tree4 | n = p | - | 24.0 x 0.5 x 2 | 4.0 | 0.0125 | 0.0822 | 8.00 / 8.71 / 7.35 | 0.174 / 0.252 / 0.116 | 282 / 265 / 302 | 0.0773 | fails: recovery tt: 8.00 ns > 1 x 8 ns; c2c tt: 0.174 LSB > 0.8 x 0.1; recovery ss: 8.71 ns > 0.8 x 8 ns; c2c ss: 0.252 LSB > 0.8 x 0.1; c2c ff: 0.116 LSB > 0.8 x 0.1; area 0.0773 mm2 > 0.9 x 0.05 |
| 24 | near VSS 0.3 V 0.00..0.30 V | tree4 | by region | - | 24.0 x 0.5 x 2 | 6.0 | 0.0125 | 0.0822 | 7.37 / 8.00 / 6.76 | 0.115 / 0.17 / 0.0741 | 282 / 265 / 302 | 0.0993 | fails: c2c tt: 0.115 LSB > 0.8 x 0.1; recovery ss: 8.00 ns > 0.8 x 8 ns; c2c ss: 0.17 LSB > 0.8 x 0.1; area 0.0993 mm2 > 0.9 x 0.05 |
| 25 | near VSS 0.2 V 0.00..0.20 V | binary | n = p | - | 6.0 x 0.5 x 2 | 4.0 | 0.0253 | 0.166 | > 11.76 (3.45 LSB left) / > 11.76 (4.46 LSB left) / > 11.76 (2.91 LSB left) | 3.08 / 3.52 / 2.71 | 47.1 / 44.2 / 50.4 | 0.0585 | fails: recovery tt: not back within the window (3.45 LSB left); c2c tt: 3.08 LSB > 0.8 x 0.1; recovery ss: not back within the window (4.46 LSB left); c2c ss: 3.52 LSB > 0.8 x 0.1; recovery ff: not back within the window (2.91 LSB left); c2c ff: 2.71 LSB > 0.8 x 0.1; area 0.0585 mm2 > 0.9 x 0.05 |
| 26 | near VSS 0.2 V 0.00..0.20 V | binary | by region | - | 20.0 x 0.5 x 2 | 4.0 | 0.0137 | 0.0901 | > 11.76 (0.696 LSB left) / > 11.76 (1.15 LSB left) / 11.47 | 1.03 / 1.47 / 0.677 | 157 / 147 / 168 | 0.083 | fails: recovery tt: not back within the window (0.696 LSB left); c2c tt: 1.03 LSB > 0.8 x 0.1; recovery ss: not back within the window (1.15 LSB left); c2c ss: 1.47 LSB > 0.8 x 0.1; recovery ff: 11.47 ns > 1 x 8 ns; c2c ff: 0.677 LSB > 0.8 x 0.1; area 0.0830 mm2 > 0.9 x 0.05 |
| 27 | near VSS 0.2 V 0.00..0.20 V | tree2 | n = p | - | 24.0 x 0.5 x 2 | 2.0 | 0.0125 | 0.0822 | 5.84 / 6.36 / 5.38 | 0.0123 / 0.0238 / 0.0062 | 188 / 177 / 201 | 0.0492 | fails: area 0.0492 mm2 > 0.9 x 0.05 |
| 28 | near VSS 0.2 V 0.00..0.20 V | tree2 | by region | - | 20.0 x 0.5 x 2 | 2.0 | 0.0137 | 0.0901 | 5.71 / 6.22 / 5.27 | 0.008 / 0.0161 / 0.00387 | 157 / 147 / 168 | 0.0448 | **chosen** (cost 1.315) |
| 29 | near VSS 0.2 V 0.00..0.20 V | tree4 | n = p | - | 24.0 x 0.5 x 2 | 3.0 | 0.0125 | 0.0822 | 7.47 / 8.12 / 6.89 | 0.0972 / 0.151 / 0.0605 | 188 / 177 / 201 | 0.0663 | fails: c2c tt: 0.0972 LSB > 0.8 x 0.1; recovery ss: 8.12 ns > 0.8 x 8 ns; c2c ss: 0.151 LSB > 0.8 x 0.1; area 0.0663 mm2 > 0.9 x 0.05 |
| 30 | near VSS 0.2 V 0.00..0.20 V | tree4 | by region | - | 24.0 x 0.5 x 2 | 3.0 | 0.0125 | 0.0822 | 6.51 / 7.09 / 6.00 | 0.0267 / 0.0482 / 0.0145 | 188 / 177 / 201 | 0.0663 | fails: recovery ss: 7.09 ns > 0.8 x 8 ns; area 0.0663 mm2 > 0.9 x 0.05 |
| 31 | near VSS 0.2 V 0.00..0.20 V | tree2 | by region | 0.5 pF | 1.0 x 0.5 x 2 | 0.5 | 0.0673 | 0.443 | > 11.76 (6.78 LSB left) / > 11.76 (13.3 LSB left) / > 11.76 (3.47 LSB left) | 2.44 / 2.51 / 2.3 | 7.9 / 7.42 / 8.45 | 0.108 | fails: recovery tt: not back within the window (6.78 LSB left); c2c tt: 2.44 LSB > 0.8 x 0.1; recovery ss: not back within the window (13.3 LSB left); c2c ss: 2.51 LSB > 0.8 x 0.1; recovery ff: not back within the window (3.47 LSB left); c2c ff: 2.3 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.1083 mm2 > 0.9 x 0.05 |
| 32 | full rail 0.00..1.08 V | tree2 | n = p | 0.5 pF | 1.0 x 0.5 x 2 | 0.5 | 0.0673 | 0.443 | > 11.76 (91.6 LSB left) / > 11.76 (117 LSB left) / > 11.76 (57.4 LSB left) | 131 / 214 / 50 | 42.7 / 40.1 / 45.6 | 0.108 | fails: recovery tt: not back within the window (91.6 LSB left); c2c tt: 131 LSB > 0.8 x 0.1; recovery ss: not back within the window (117 LSB left); c2c ss: 214 LSB > 0.8 x 0.1; recovery ff: not back within the window (57.4 LSB left); c2c ff: 50 LSB > 0.8 x 0.1; inl: worst of 500 samples 0.443 LSB > 0.5 x 0.5; area 0.1083 mm2 > 0.9 x 0.05 |

DNL 500 / INL 500: expected worst of 500 samples (mismatch of the rppd at tt; the switches carry no DC current). A family that no point passes shows the point with its best recovery at ss (or, when its narrowest string already exceeds the area share, that string with the smallest switch), its rows at every corner.

## The chosen design

near VSS 0.2 V 0.00..0.20 V, tree2, switch 2 um (n/p by region), rppd 20x0.5 um x2.

| corner | current (uA) | R segment (ohm) | R_th max (ohm) | decoder delay (ns) | recovery (ns) | c2c (LSB) |
|---|---|---|---|---|---|---|
| tt | 156.9 | 4.998 | 318.6 | 0.147 | 5.71 | 0.008 |
| ss | 147.3 | 5.323 | 339.3 | 0.167 | 6.22 | 0.0161 |
| ff | 167.8 | 4.673 | 297.9 | 0.123 | 5.27 | 0.00387 |

As drawn (the contact term: Magic's 15 ohm a poly contact over the 58 of a head's row, in place of the model's 4.5 ohm*um / W a head): 33.6 mohm more a segment, i.e. current 155.9 / 146.4 / 166.6 uA and R_th max 320.8 / 341.5 / 300.1 ohm at tt / ss / ff.

Mismatch: sigma(dR/R) of a segment 0.299 %, sigma of INL at mid-string 0.0239 LSB, sigma of DNL 0.0030 LSB; expected worst |INL| of 40 / 500 samples 0.0731 / 0.0901 LSB, |DNL| 0.0120 / 0.0137 LSB.
Area 0.0448 mm2 (folded tap cells 33.10 x 3.86 um; array 34368 um2, decoder strip 4692, foot channel 3973, ring 1196).

At 1.32 V (stretch, same span and sizes): tt: recovery 5.09 ns, c2c 0.00355 LSB, current 156.9 uA, ss: recovery 5.43 ns, c2c 0.00655 LSB, current 147.3 uA, ff: recovery 4.79 ns, c2c 0.00189 LSB, current 167.8 uA.

Sizes written into ladder/sizing.py (tree2_sizes):

```
RPPD_W = 20.0
RPPD_L = 0.5
RPPD_M = 2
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

