* tapdc_stair: tap DC levels of a resistor-string reference ladder as a transient staircase (IHP SG13G2)
*
* TEMPLATE. ladder/benchrun.py fills the placeholders (the names below, each written in
* double braces in the deck) and writes one filled copy per run folder
* (build/ladderN/runs/tapdc_<netlist>_<corner>_<supply>[_s<i>]/tapdc_stair.spice), beside the
* netlist under test and the kit's .spiceinit (+ `set num_threads=1`). A filled copy runs on
* its own, from inside its run folder:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc_stair.spice
*
* How the addresses are stepped: one transient. Walk position i (0 .. N-1) holds address
* g(i) = i XOR (i >> 1) (Gray order: one select bit changes between neighbouring positions) on
* all four channels together, from i*HOLD to (i+1)*HOLD; the changing bit ramps from one rail
* to the other in EDGE at the start of its position. Each select bit is a time PWL source (not
* a B-source of a swept voltage: with those Newton stalls). The level each channel delivers at
* address g(i) is V(OUTc) at the end of position i's hold, (i+1)*HOLD; the runner also reads it
* a quarter hold earlier (the settling check) and takes the string's DC taps and the current
* from the transient's first point, its operating point (position 0), as the second reader:
* no DC current flows through a tree, so a delivered level equals its string tap at DC.
* Integration: `method=gear` (trapezoidal rang by about 1 mV on each step), KLU. HOLD, TMAX and
* TRTOL come from ladder/benchrun.py STAIR (chosen by the measured error budget, README).
*
* Placeholders (all values come from spec/ladder.yaml, the design and the netlist file):
*   RUN, MOS_SECTION, RES_SECTION, NETLIST, CELL, TEMP_C, SUPPLY, VREFN_V, VREFP_V, SEED_LINE,
*   DUT_PINS, NODESETS   as in tapdc.spice
*   ADDRESS_SOURCES  one PWL source per select bit and channel: VA<c>_<b> sel<c>_<b> 0 PWL(...)
*   TRTOL            the transient's truncation-error factor
*   SAVE_VECTORS     v(out0..3), v(vrefn), v(vrefp), i(vrefp) and the string's inner taps
*   TSTEP, TSTOP, TMAX  tran step, end (N*HOLD) and largest step
*   OP_FROM_TRAN     OPFILE from the transient's first point: v(vrefn) v(xdut.t1) ... v(vrefp)
*                    i_vrefp v(out0) ... v(out3)
*   WAVEFILE         the staircase: time V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP
* The run ends by echoing TAPDC_DONE; the runner treats its absence as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}
.include {{NETLIST}}

.temp {{TEMP_C}}
{{SEED_LINE}}
.options klu method=gear trtol={{TRTOL}}

* supplies: VDD = supply, VSS = 0 (the logic rails); VREFN, VREFP = the spec's reference span
* for this supply (spec reference:)
VDD   vdd   0 {{SUPPLY}}
VREFP vrefp 0 {{VREFP_V}}
VREFN vrefn 0 {{VREFN_V}}
VSS   vss   0 0

* address sources, all channels: the staircase (time PWLs)
{{ADDRESS_SOURCES}}

XDUT {{DUT_PINS}} {{CELL}}

{{NODESETS}}

.control
set wr_singlescale
set numdgt=12
save {{SAVE_VECTORS}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{OP_FROM_TRAN}}
echo "# tapdc_stair {{RUN}}: time V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP(A, out of the source)" > {{WAVEFILE}}
set appendwrite
wrdata {{WAVEFILE}} v(out0) v(out1) v(out2) v(out3) i_vrefp
unset appendwrite
echo TAPDC_DONE
.endc

.end
