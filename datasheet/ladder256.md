# ladder256: datasheet of the 256-tap reference ladder (arch tree2)

Shared resistor-string reference ladder for a four-channel time-interleaved converter, ihp-sg13g2, VDD 1.08..1.32 V, 27 C. The chosen design (arch tree2: a two-level tree of sqrt(N) groups with one-hot decoders a channel, sizes from the sizing code). Written by `.venv/bin/python -m ladder.datasheet --taps 256` (`make datasheet TAPS=256`) from the records and runs listed under Runs (R1..R9); every figure names its run and seed.

**Status: no binding row is met.** The figures of R1..R3, R7 and R8 come from runs made outside CI: they are recorded, not counted as met; those of R9 are taken from elsewhere. The area, 0.07537 mm2 (GDS bounding box, R4): **FAIL** against the 0.05 mm2 row (over by 51%). After extraction the layout misses the recovery and c2c rows at ss, 1.08 V (an independent check's figures, R9; see What was not run). The row-by-row status below is the project's unmet list's.

## Pins

40 pins, in the order of the `.subckt` line (the wrapper, the LEF and the symbol keep it). Direction and use are read from the devices on each pin's net (only MOS gates: a logic input; a string end: a reference input; only switch source/drain: an output; a MOS bulk: a supply).

| # | pin | direction | use | function | bit weight | logic levels |
|---|---|---|---|---|---|---|
| 0 | VREFP | input | analog reference | top of the resistor string: tap t255 | - | analog, within 0..VDD |
| 1 | VREFN | input | analog reference | bottom of the resistor string: tap t0 | - | analog, within 0..VDD |
| 2 | OUT0 | output | analog | channel 0: the tap its SEL0_* address selects, through its tree of transmission gates (no DC current) | - | analog, VREFN..VREFP |
| 3 | OUT1 | output | analog | channel 1: the tap its SEL1_* address selects, through its tree of transmission gates (no DC current) | - | analog, VREFN..VREFP |
| 4 | OUT2 | output | analog | channel 2: the tap its SEL2_* address selects, through its tree of transmission gates (no DC current) | - | analog, VREFN..VREFP |
| 5 | OUT3 | output | analog | channel 3: the tap its SEL3_* address selects, through its tree of transmission gates (no DC current) | - | analog, VREFN..VREFP |
| 6, 14, 22, 30 | SEL0_0, SEL1_0, SEL2_0, SEL3_0 | input | digital (CMOS logic) | channel c address bit 0, weight 1 (gates its address inverter and the low one-hot decoder) | 1 (LSB) | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 7, 15, 23, 31 | SEL0_1, SEL1_1, SEL2_1, SEL3_1 | input | digital (CMOS logic) | channel c address bit 1, weight 2 (gates its address inverter and the low one-hot decoder) | 2 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 8, 16, 24, 32 | SEL0_2, SEL1_2, SEL2_2, SEL3_2 | input | digital (CMOS logic) | channel c address bit 2, weight 4 (gates its address inverter and the low one-hot decoder) | 4 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 9, 17, 25, 33 | SEL0_3, SEL1_3, SEL2_3, SEL3_3 | input | digital (CMOS logic) | channel c address bit 3, weight 8 (gates its address inverter and the low one-hot decoder) | 8 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 10, 18, 26, 34 | SEL0_4, SEL1_4, SEL2_4, SEL3_4 | input | digital (CMOS logic) | channel c address bit 4, weight 16 (gates its address inverter and the high one-hot decoder) | 16 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 11, 19, 27, 35 | SEL0_5, SEL1_5, SEL2_5, SEL3_5 | input | digital (CMOS logic) | channel c address bit 5, weight 32 (gates its address inverter and the high one-hot decoder) | 32 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 12, 20, 28, 36 | SEL0_6, SEL1_6, SEL2_6, SEL3_6 | input | digital (CMOS logic) | channel c address bit 6, weight 64 (gates its address inverter and the high one-hot decoder) | 64 | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 13, 21, 29, 37 | SEL0_7, SEL1_7, SEL2_7, SEL3_7 | input | digital (CMOS logic) | channel c address bit 7, weight 128 (gates its address inverter and the high one-hot decoder) | 128 (MSB) | 0 = VSS, 1 = VDD (1.08..1.32 V); driven rail to rail |
| 38 | VDD | supply | power | logic supply: decoders, inverters, pmos bulk | - | 1.08..1.32 V (spec supplies_v) |
| 39 | VSS | supply | ground | ground: nmos bulk, substrate, rppd body | - | 0 V |

**Inputs:** VREFP, VREFN, SEL0_0, SEL0_1, SEL0_2, SEL0_3, SEL0_4, SEL0_5, SEL0_6, SEL0_7, SEL1_0, SEL1_1, SEL1_2, SEL1_3, SEL1_4, SEL1_5, SEL1_6, SEL1_7, SEL2_0, SEL2_1, SEL2_2, SEL2_3, SEL2_4, SEL2_5, SEL2_6, SEL2_7, SEL3_0, SEL3_1, SEL3_2, SEL3_3, SEL3_4, SEL3_5, SEL3_6, SEL3_7. **Outputs:** OUT0, OUT1, OUT2, OUT3. **Supplies:** VDD, VSS.

**Bit order:** SEL<c>_0 is the LSB and SEL<c>_7 the MSB on every channel: setting SEL<c>_b alone moves channel c from tap 0 to tap 1, 2, 4, 8, 16, 32, 64, 128 (b = 0..7), found by a switch-level walk of the design's transistors (ladder.design, arch tree2), the same on the four channels.

In this design (arch tree2) SEL<c>_0..SEL<c>_3 drive the low one-hot decoder (the tap i within its group, 0..15) and SEL<c>_4..SEL<c>_7 the high one (the group g, 0..15); tap k = g*16 + i.

**Logic levels:** the select inputs are CMOS logic on the VDD rail, VDD = 1.08..1.32 V (the specification's supplies; it names VDD the logic rail, the select inputs swinging 0..VDD): logic 0 = VSS (0 V), logic 1 = VDD. The benches drive them rail to rail with 50 ps edges; input thresholds (VIL/VIH) and input capacitance are not characterised (see What was not run).

## Address-to-tap map

Address a on channel c's select bits, a = sum over b of SEL<c>_b * 2^b (b = 0..7), selects **tap k = a** on OUT<c>, the same on every channel; tap k lies at **V(t_k) = VREFN + k (VREFP - VREFN) / (N - 1)**, N = 256. Checked for all 256 addresses on each of the four channels by the switch-level walk (each step puts the four channels on different taps, so a bit read by the wrong channel would show).

| address a | SEL<c>_7..SEL<c>_0 | group g | line i | tap k | V(t_k) at 1.08 V (mV) |
|---|---|---|---|---|---|
| 0 | 00000000 | 0 | 0 | 0 | 0.0000 |
| 1 | 00000001 | 0 | 1 | 1 | 0.7843 |
| 2 | 00000010 | 0 | 2 | 2 | 1.5686 |
| 15 | 00001111 | 0 | 15 | 15 | 11.7647 |
| 16 | 00010000 | 1 | 0 | 16 | 12.5490 |
| 127 | 01111111 | 7 | 15 | 127 | 99.6078 |
| 128 | 10000000 | 8 | 0 | 128 | 100.3922 |
| 254 | 11111110 | 15 | 14 | 254 | 199.2157 |
| 255 | 11111111 | 15 | 15 | 255 | 200.0000 |

## Span and LSB

The reference span is a design parameter of the specification (its `reference:` section), one entry per supply; LSB = (VREFP - VREFN) / (N - 1).

| VDD (V) | VREFN (V) | VREFP (V) | span (V) | LSB (mV) |
|---|---|---|---|---|
| 1.08 | 0 | 0.2 | 0.2 | 0.78431 |
| 1.32 | 0 | 0.2 | 0.2 | 0.78431 |

The chosen design (arch tree2) is sized for the span 0..0.2 V (its sizes, TREE2_CHOSEN SPAN_V, written by the sizing code): the span the specification applies at every supply (the compiler refuses a design sized for another).

## Specification table (256 taps, 1.08 V: the binding rows)

Margin = limit - value for a max row (positive: inside). Verdict: the record's own word for its line (R1), never counted as met (recorded, not counted as met). DNL, INL and current at tt, ss and ff are R1's values, from the levels the four channels deliver at every address, tap DC staircase (the tap DC bench of `make tree2-256`, R7: every channel walks all 256 addresses in Gray order (one select bit changing a step), channels 2 and 3 on the complement address, each level read at the end of a 6 ns hold; a second reader holds every level against the string's DC tap of its address: worst difference 4.1 uV at ss, tolerance 7.84 uV (0.01 LSB)).

| row | corner | supply | netlist | value | limit | margin | verdict | run | seed | note |
|---|---|---|---|---|---|---|---|---|---|---|
| dnl | tt | 1.08 V | schematic | 0.001295 LSB | <= 0.25 LSB | +0.2487 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| dnl | ss | 1.08 V | schematic | 0.003982 LSB | <= 0.25 LSB | +0.246 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| dnl | ff | 1.08 V | schematic | 4.199e-04 LSB | <= 0.25 LSB | +0.2496 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| dnl | tt | 1.08 V | schematic, Monte Carlo 40 samples (worst) | 0.01082 LSB | <= 0.25 LSB | +0.2392 | inside the limit in 40 of 40 samples (recorded, not counted as met) | R3 | 20261217 + i, i = 0..39; worst: sample 6, seed 20261223 |  |
| inl | tt | 1.08 V | schematic | 0.002012 LSB | <= 0.5 LSB | +0.498 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| inl | ss | 1.08 V | schematic | 0.005257 LSB | <= 0.5 LSB | +0.4947 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| inl | ff | 1.08 V | schematic | 5.859e-04 LSB | <= 0.5 LSB | +0.4994 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| inl | tt | 1.08 V | schematic, Monte Carlo 40 samples (worst) | 0.0746 LSB | <= 0.5 LSB | +0.4254 | inside the limit in 40 of 40 samples (recorded, not counted as met) | R3 | 20261217 + i, i = 0..39; worst: sample 0, seed 20261217 |  |
| recovery | tt | 1.08 V | schematic | 5.712 ns | <= 8 ns | +2.288 | PASS (recorded, not counted as met) | R1 | none (nominal models) | event 1, out |
| recovery | ss | 1.08 V | schematic | 6.274 ns | <= 8 ns | +1.726 | PASS (recorded, not counted as met) | R1 | none (nominal models) | event 1, out |
| recovery | ff | 1.08 V | schematic | 5.237 ns | <= 8 ns | +2.763 | PASS (recorded, not counted as met) | R1 | none (nominal models) | event 1, out |
| recovery | tt | 1.08 V | schematic, Monte Carlo 40 samples (worst) | 5.805 ns | <= 8 ns | +2.195 | inside the limit in 40 of 40 samples (recorded, not counted as met) | R3 | 20261217 + i, i = 0..39; worst: sample 30, seed 20261247 |  |
| c2c | tt | 1.08 V | schematic | 0.00684 LSB | <= 0.1 LSB | +0.09316 | PASS (recorded, not counted as met) | R1 | none (nominal models) |  |
| c2c | ss | 1.08 V | schematic | 0.01495 LSB | <= 0.1 LSB | +0.08505 | PASS (recorded, not counted as met) | R1 | none (nominal models) |  |
| c2c | ff | 1.08 V | schematic | 0.003116 LSB | <= 0.1 LSB | +0.09688 | PASS (recorded, not counted as met) | R1 | none (nominal models) |  |
| c2c | tt | 1.08 V | schematic, Monte Carlo 40 samples (worst) | 0.007374 LSB | <= 0.1 LSB | +0.09263 | inside the limit in 40 of 40 samples (recorded, not counted as met) | R3 | 20261217 + i, i = 0..39; worst: sample 10, seed 20261227 |  |
| current | tt | 1.08 V | schematic | 172.4 uA | <= 400 uA | +227.6 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| current | ss | 1.08 V | schematic | 161.9 uA | <= 400 uA | +238.1 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| current | ff | 1.08 V | schematic | 184.4 uA | <= 400 uA | +215.6 | PASS (recorded, not counted as met) | R1 | none (nominal models) | from the levels the four channels deliver at every address, tap DC staircase |
| current | tt | 1.08 V | schematic, Monte Carlo 40 samples (worst) | 171.9 uA | <= 400 uA | +228.1 | inside the limit in 40 of 40 samples (recorded, not counted as met) | R3 | 20261217 + i, i = 0..39; worst: sample 20, seed 20261237 |  |
| area | - | - | layout (GDS bounding box) | 0.07537 mm2 | <= 0.05 mm2 | -0.02537 | FAIL | R4 | - | ladder256.gds bounding box; sign-off clean |

Row status (row verdict of R1; met or unmet as the unmet list, `.venv/bin/python -m ladder.unmet --build build`, prints it):

| row | R1 row verdict | unmet list | unmet list's line |
|---|---|---|---|
| dnl | INCOMPLETE | **unmet** | worst /DNL/ <= 0.25 LSB: worst 0.003981895119160028 (ss, schematic); of 10 lines 0 fail, 7 not run [recorded in reports/ladder256_rows.json, not run here] |
| inl | INCOMPLETE | **unmet** | worst /INL/ <= 0.5 LSB: worst 0.005257234797710453 (ss, schematic); of 10 lines 0 fail, 7 not run [recorded in reports/ladder256_rows.json, not run here] |
| recovery | INCOMPLETE | **unmet** | tap recovery to 0.5 LSB after kickback <= 8.0 ns: worst 6.2744173099396665 (ss, schematic; event 1, out); of 10 lines 0 fail, 7 not run [recorded in reports/ladder256_rows.json, not run here] |
| c2c | INCOMPLETE | **unmet** | channel-to-channel level difference <= 0.1 LSB: worst 0.014952877344782338 (ss, schematic); of 10 lines 0 fail, 7 not run [recorded in reports/ladder256_rows.json, not run here] |
| current | INCOMPLETE | **unmet** | ladder current <= 400.0 uA: worst 184.4289160523 (ff, schematic); of 10 lines 0 fail, 7 not run [recorded in reports/ladder256_rows.json, not run here] |
| area | NOT RUN | **unmet** | area <= 0.05 mm2 at 256 taps: 0.07537 mm2 from the GDS bounding box of build/tree2/ladder256 (the chosen design laid out whole, arch tree2; sign-off clean); FAIL: over the limit by 51% |

Lines of the specification's matrix at 256 taps that R1 holds as not run or failed and the table above does not show:

- dnl, CI Monte Carlo samples, 1.08 V (R1's lines for 4 samples: sample 0, sample 1, sample 2, sample 3; the specification's set is 40 samples): NOT RUN
- dnl, extracted, 1.08 V (tt, ss, ff): NOT RUN
- dnl, extracted, 1.32 V (tt, ss, ff): NOT RUN
- dnl, schematic, 1.32 V (tt, ss, ff): NOT RUN
- inl, CI Monte Carlo samples, 1.08 V (R1's lines for 4 samples: sample 0, sample 1, sample 2, sample 3; the specification's set is 40 samples): NOT RUN
- inl, extracted, 1.08 V (tt, ss, ff): NOT RUN
- inl, extracted, 1.32 V (tt, ss, ff): NOT RUN
- inl, schematic, 1.32 V (tt, ss, ff): NOT RUN
- recovery, CI Monte Carlo samples, 1.08 V (R1's lines for 4 samples: sample 0, sample 1, sample 2, sample 3; the specification's set is 40 samples): NOT RUN
- recovery, extracted, 1.08 V (tt, ss, ff): NOT RUN (by this project; an independent check's figure at ss: > 11.76 ns, FAIL (R9))
- recovery, extracted, 1.32 V (tt, ss, ff): NOT RUN
- recovery, schematic, 1.32 V (tt, ss, ff): NOT RUN
- c2c, CI Monte Carlo samples, 1.08 V (R1's lines for 4 samples: sample 0, sample 1, sample 2, sample 3; the specification's set is 40 samples): NOT RUN
- c2c, extracted, 1.08 V (tt, ss, ff): NOT RUN (by this project; an independent check's figure at ss: 2.75 LSB, FAIL (R9))
- c2c, extracted, 1.32 V (tt, ss, ff): NOT RUN
- c2c, schematic, 1.32 V (tt, ss, ff): NOT RUN
- current, CI Monte Carlo samples, 1.08 V (R1's lines for 4 samples: sample 0, sample 1, sample 2, sample 3; the specification's set is 40 samples): NOT RUN
- current, extracted, 1.08 V (tt, ss, ff): NOT RUN
- current, extracted, 1.32 V (tt, ss, ff): NOT RUN
- current, schematic, 1.32 V (tt, ss, ff): NOT RUN
- area, layout, 1.32 V (-): NOT RUN

## Monte Carlo: INL and DNL

![Monte Carlo histograms of INL and DNL](ladder256/mc_inl_dnl.png)

40 samples (R3; seeds 20261217 + i) at tt, 1.08 V, schematic, kit mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`): the worst |INL| and |DNL| of each sample's string DC op. Worst over the samples: INL 0.0746 LSB (limit 0.5), DNL 0.01082 LSB (limit 0.25). The specification's 500-sample run is not built.

## INL and DNL against code

![INL and DNL against code](ladder256/inl_dnl_code.png)

The tap voltages of every code from one ngspice `op` (R6) of the schematic netlist (`ladder256.sim.spice`, compiled with `--no-layout`) at tt (mos_tt with res_typ), 1.08 V, span 0..0.2 V, 27 C: the inner taps t1..t254 at the string's own nodes, the two ends at the OUTc of a channel addressed to them (each channel at the kickback bench's first address: OUT0 at tap 0, OUT1 at tap 255, OUT2 at tap 255, OUT3 at tap 0), as the kickback bench's DC op reads them. The schematic netlist: this project's runs at 256 taps do not read the extracted netlist (the layout was extracted, R8, outside CI; see What was not run). This plot is the string's DC op, read at the ends through the trees (no DC current flows in a tree); the table's DNL, INL and current at tt are the levels the four channels deliver at every address (R1, tap DC staircase), compared with this op below.

Worst |INL| 0.000268046 LSB, worst |DNL| 0.000268046 LSB (LSB measured 0.784313 mV), ladder current 172.4444 uA. The record's figures at tt (R1, the levels the four channels deliver, the worst over the channels; the tap DC staircase of make tree2-256): INL 0.00201152, DNL 0.00129537 LSB, current 172.4445 uA. The delivered levels and this op agree: their worst |INL| and |DNL| differ by 0.0017 and 0.001 LSB, inside the 0.004 / 0.004 LSB that the second reader's worst difference at tt (1.56 uV between a delivered level and the string's DC tap, R7) allows (outside it the check fails); the current differs by +4.553e-05 uA (+2.6e-05 %; the staircase's figure is the largest over the addresses, read at the holds' ends). The string's own nodes alone (the ends at the VREFN/VREFP ports): worst |INL| 0.000144973 LSB, worst |DNL| 3.05234e-06 LSB; the larger DNL of the first is the end steps, where the value is read at OUTc through a tree.

## Kickback at ss

![kickback waveform at ss](ladder256/kickback_ss.png)

One run of the kickback bench (R5) at ss, 1.08 V, schematic, the short event list (4 events, T = 11.76 ns, 0.5 pF a channel). The event that sets the figure: event 1, channel 1 to tap 127, its capacitor precharged to VREFP. Plotted: that channel's sampling-capacitor voltage and the string tap t127 against time, with the +-0.5 LSB band around the tap's DC value. Recovery (the project's measure, the later of the capacitor's and every string tap's time into the band, staying there to the window's end): **6.2744 ns** (term out), limit 8 ns; the record's at ss (R1): 6.2744 ns. The waveform file stays in build/ (not committed).

## Layout

![layout of ladder256](ladder256/layout.png)

A 1400 x 209 px copy (67 kB) of the picture `make picture` draws (build/tree2/ladder256/ladder256.png, 2400 px wide, with the kit's layer colours; not committed: regenerate it there).

Area: 0.07537 mm2 (GDS bounding box, R4): **FAIL** against the 0.05 mm2 row (over by 51%).

## What was not run, and why

- The benches on the extracted netlist at 256 taps: not run to an end by this project, so every extracted line of the matrix is NOT RUN in R1. The 256-tap layout was extracted (R8, `make string-drawn`: Magic with the kit's magicrc, `ladder.pex --no-compare`, then the string's op on both netlists; outside CI, no seed): the string current at 1.08 V is 0.713 / 0.725 / 0.700 of the schematic's at tt / ss / ff (122.9 / 117.4 / 129.0 uA against 172.4 / 161.9 / 184.4 uA): each segment as drawn carries the wiring that its folding makes the current cross. The project's kickback and c2c benches were run once on that netlist at ss, outside CI, and both runs failed: the decks read every string tap by its schematic name, which the extracted tree2 netlist does not carry (its internal nets have no labels), and ngspice printed singular-matrix warnings, which fail a run (README, "The chosen design's layout", what the extraction shows at 256 taps). The extracted netlist is not kept in a checkout.
- What an independent check found on the extracted 256-tap ladder (R9: figures taken from elsewhere, not reproduced by this project's runs; its own Magic extraction of `python -m ladder compile --taps 256 --arch tree2` (the kit's magicrc, flattened, extract all, extresist tolerance 10, ext2spice with extresist on), the kit's rppd with postsim=1, the specification's short kickback and c2c events), at ss, 1.08 V: recovery > 11.76 ns (channel 1's capacitor still 1.79 LSB from tap 127 and channel 0's 0.76 LSB from tap 128 at the end of their windows) (row <= 8 ns: FAIL; the schematic's 6.274 ns, R1); c2c 2.75 LSB (at tap 128) (row <= 0.1 LSB: FAIL; the schematic's 0.01495 LSB, R1); the DC path from OUT1 to tap 127 1837 ohm (schematic 1395 ohm). So the chosen design as drawn does not meet the recovery and c2c rows after extraction: the schematic's lines above do not hold for the layout.
- 1.32 V at 256 taps (a stretch supply): `make tree2-256` ran --supplies 1.08 only.
- The tap DC bench's DC sweep form (`ladder.benchrun --setting reference`) at 256 taps: not part of `make tree2-256` (nor of `make accuracy-256`); R1's DNL, INL and current at tt, ss and ff come from the staircase (R7) alone.
- The CI Monte Carlo set at 256 taps (40 samples, spec monte_carlo.ci: seeds 20261217 + i, tt, 1.08 V, schematic): not run by CI (the unmet list: not run here (bench: no result; kickback: no result; c2c: no result in build/ladder256/results)). The 40-sample run (R3) was made by `make tree2-256-mc`, outside CI, and is recorded, not counted. R1 holds the CI set's lines for 4 samples, the set's size when R1 was made; the specification's set is 40 samples. The 500-sample run is not built.
- The full kickback and c2c event lists at 256 taps (only the short lists ran).
- Input thresholds (VIL/VIH) and input capacitance of the select pins, supply current of the decoders: not characterised by any bench.
- Any temperature but 27 C (the specification names one).

## Runs

- **R1**: reports/ladder256_rows.json, made by (the record's words): "make tree2-256 on 2026-12-18 (.venv/bin/python -m ladder.benchrun --out build/tree2_bench/ladder256 --netlist schematic --bench tapdc,kickback,c2c --supplies 1.08 --no-mc: the chosen design, arch tree2, schematic, 1.08 V, tt/ss/ff, the fast decks; DNL, INL and current from the levels the four channels deliver, tap DC staircase; no layout: the area row is not run)"; then `ladder.speccheck --record` of those results. Seed: none (nominal corner models).
- **R2**: reports/tree2_256_rows.json, made by (the record's words): "make tree2-256 on 2026-12-18 (.venv/bin/python -m ladder.benchrun --out build/tree2_bench/ladder256 --netlist schematic --bench tapdc,kickback,c2c --supplies 1.08 --no-mc: the fast decks, tap DC staircase; then .venv/bin/python -m ladder.sizing_check bench-rows)". Seed: none.
- **R3**: reports/tree2_256_mc40.json, made by (the record's words): "make tree2-256-mc on 2026-12-17, run as: .venv/bin/python -m ladder.sizing_check mc-dc --taps 256 --out build/tree2_mc40/ladder256; .venv/bin/python -m ladder.benchrun --out build/tree2_mc40/ladder256 --netlist schematic --bench kickback --mc-set mc40 --mc-only --jobs 4; the same with --bench c2c --mc-range 0:20 and --mc-range 20:40 into build/tree2_mc40_c2c_a and _b (--jobs 2 each); then .venv/bin/python -m ladder.sizing_check mc-rows". Seeds 20261217 + i, i = 0..39 (`.option seed` / `setseed`, one draw a sample), tt, 1.08 V, schematic.
- **R4**: build/tree2/ladder256/results/area.json (written 2026-12-19): the steps of `make tree2-signoff` at 256 taps (its compile, `.venv/bin/python -m ladder compile --taps 256 --arch tree2 --out build/tree2/ladder256`, writes the GDS bounding box; then DRC, LVS, the guard ring, the area cross-check and `ladder.blocks`); sign-off clean. No seed.
- **R5**: build/datasheet/ladder256/results/kickback.json (written 2026-12-19): `.venv/bin/python -m ladder compile --taps 256 --arch tree2 --no-layout --out build/datasheet/ladder256` then `.venv/bin/python -m ladder.benchrun --out build/datasheet/ladder256 --netlist schematic --bench kickback --corners ss --supplies 1.08 --no-mc --jobs 1` (run kickback_schematic_ss_1.08, 110 s on one core). Seed: none.
- **R6**: build/datasheet/ladder256/results/datasheet_dcop.json: .venv/bin/python -m ladder.datasheet --taps 256 --run-dc-op (ngspice op of ladder256.sim.spice at tt (mos_tt, res_typ), 1.08 V, 2026-12-19) (39.96 s, 0 op fallback methods). Seed: none.
- **R7**: reports/tapdc256.json (`ladder.sample tapdc-record` of the tap DC runs of make tree2-256), made by (the record's words): "make tree2-256 (benches/tapdc_stair.spice, arch tree2, schematic, 1.08 V, tt/ss/ff)"; record ok: tt ok, 556 s, hold 6 ns, second reader's worst difference 1.56 uV (tolerance 7.84 uV); ss ok, 596 s, hold 6 ns, second reader's worst difference 4.1 uV (tolerance 7.84 uV); ff ok, 585 s, hold 6 ns, second reader's worst difference 1.22 uV (tolerance 7.84 uV). Seed: none.
- **R8**: tests/cases/string_as_drawn.json (`make string-drawn`, `ladder.string_drawn measure`), made by (the record's words): "make string-drawn on 2026-12-18 (ladder compile --arch tree2, ladder.pex --no-compare at 64 and 256 taps, ladder.string_drawn measure)"; its 256-tap record: the string current of the schematic and of Magic's extracted netlist at every corner. Seed: none.
- **R9**: tests/fixtures/extracted256_independent.json: figures of an independent check of the drawn 256-tap ladder after extraction, taken from elsewhere (not made by this project's runs, not reproduced by its benches). Source: the issue 'The sizing report and the README say that the string as drawn adds 0.6 % to a segment, but the extracted layout draws each segment about 1.4 times the schematic's' and its case c-asdrawn (its closing paragraph: the same extracted 256-tap netlist at ss, 1.08 V, on the specification's events). Method: its own Magic extraction of `python -m ladder compile --taps 256 --arch tree2` (the kit's magicrc, flattened, extract all, extresist tolerance 10, ext2spice with extresist on), the kit's rppd with postsim=1, the specification's short kickback and c2c events. Seed: none.
