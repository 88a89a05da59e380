# Gradient bench: segment order against a sheet-resistance gradient (256 taps, arch tree2)

Made by `python -m ladder.gradient --taps 256 --col-pitch 33.39 --seg-pitch 3.78 --report reports/gradient.md --json reports/gradient.json --run-dir build/gradient/run` on 2026-12-18 (numpy and ngspice, 3.9 s).

The string alone (255 segments of 3 x rppd 14.65 x 0.5 um, 4.548 ohm each, body 65.0 % of it; the two dummies), VREFN 0 V, VREFP 0.2 V, tt (mos_tt, res_typ), 27 C. Each segment's sheet resistance is changed by the field at its centre (ladder/floorplan.py segment_positions, column pitch 33.39 um, segment pitch 3.78 um: given; box of centres 500.9 x 56.7 um), 1 % peak-to-peak across that box: linear along x, along y, along the box's diagonal, and a bowl (r^2 from the box's centre). numpy: kit rppd formula, body term scaled; ngspice: the netlist's own rppd lines with l = L(1 + f), `op`. INL and DNL by the specification's definitions (endpoint fit), worst over taps, in LSB.

| gradient | order | worst INL numpy | worst INL ngspice | worst DNL numpy | worst DNL ngspice | numpy vs ngspice |
|---|---|---|---|---|---|---|
| none (baseline) | serpentine | 5.969e-13 | 1.314e-05 | 2.82e-14 | 2.053e-07 | agree (INL diff 1.3e-05 / tol 1.0e-04) |
| none (baseline) | interleaved | 5.969e-13 | 1.314e-05 | 2.82e-14 | 2.053e-07 | agree (INL diff 1.3e-05 / tol 1.0e-04) |
| linear x | serpentine | 0.2202 | 0.2202 | 0.003262 | 0.003262 | agree (INL diff 1.3e-05 / tol 1.1e-02) |
| linear x | interleaved | 0.05197 | 0.05197 | 0.00325 | 0.00325 | agree (INL diff 1.3e-05 / tol 2.6e-03) |
| linear y | serpentine | 0.01682 | 0.01682 | 0.003262 | 0.003262 | agree (INL diff 1.3e-05 / tol 8.4e-04) |
| linear y | interleaved | 0.01682 | 0.01682 | 0.003262 | 0.003262 | agree (INL diff 1.3e-05 / tol 8.4e-04) |
| diagonal | serpentine | 0.2174 | 0.2174 | 0.003262 | 0.003262 | agree (INL diff 1.3e-05 / tol 1.1e-02) |
| diagonal | interleaved | 0.05132 | 0.05132 | 0.00325 | 0.00325 | agree (INL diff 1.3e-05 / tol 2.6e-03) |
| quadratic bowl | serpentine | 0.1195 | 0.1195 | 0.004062 | 0.004063 | agree (INL diff 1.3e-05 / tol 6.0e-03) |
| quadratic bowl | interleaved | 0.2365 | 0.2365 | 0.004037 | 0.004037 | agree (INL diff 1.3e-05 / tol 1.2e-02) |

## Which order wins

The serpentine order wins on the worst case over the four gradients at 1 % peak-to-peak, 0.22 LSB (linear x) against 0.237 LSB for interleaved (quadratic bowl), a margin of 7 %, although interleaved is better on linear x and diagonal (serpentine on quadratic bowl) and linear y is equal for both. Why: interleaving puts consecutive groups in mirrored columns, so a ramp across the columns cancels pair by pair instead of adding up along the string (the diagonal of a box this wide is mostly x); the bowl is symmetric about the middle column: the serpentine order walks it down and up again so the error returns to zero mid-string, while interleaving steps in from both edges towards the centre and turns the bowl into a ramp along the string; a y gradient sees both orders alike, since the order only moves groups between columns and every column runs the same slots.

numpy against ngspice: every run ended and agreed (per tap, within max(5 % of numpy's worst figure, 0.0001 LSB)). With no gradient ngspice's string shows 1.3e-05 LSB of INL (numpy: 0), and that floor is the largest difference over the gradients (1.3e-05 LSB). String current 172.4 uA.

Netlist: netlister.sim(design.build(taps, arch='tree2')), sha256 35c478625b5cd46e.
