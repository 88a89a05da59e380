* kickback: tap recovery and channel-to-channel under kickback, four phased channels (IHP SG13G2)
*
* TEMPLATE. ladder/benchrun.py fills the placeholders (the names below, each written in
* double braces in the deck) from spec/ladder.yaml (definitions, kickback:), the design and
* the netlist under test, and writes one filled copy per run folder
* (build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/kickback.spice), beside the
* netlist and the kit's .spiceinit (+ `set num_threads=1`). A filled copy runs on its own:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b kickback.spice
*
* What it does (spec definitions timing, load, kickback_event, tap_recovery, channel_to_channel):
*   T = 1/(85 MHz). Event e (0, 1, ...) comes at LEAD + e*T on channel e mod 4 (the spec's
*   event list, in order): the channel's address steps to the event's tap and its 0.5 pF
*   sampling capacitor CSc, precharged by the bench to the event's level during the channel's
*   2T off time, is connected to OUTc for 2T (the channel's phase).
*   1. The DC state before the first event (capacitors on their precharge sources, not on the
*      ladder): every string tap t0..t(N-1), the current out of VREFP and V(OUT0..3) (each
*      channel on its first address) -> OPFILE. The runner takes the inner taps' DC values
*      from the string's nodes and each end's from a channel's OUTc sitting on it (in an
*      extracted netlist the VREFN/VREFP ports lie behind the rails' wiring). Setting "fast"
*      (the benches' own) reads it from the transient's first point (its initial operating
*      point: the same solution, solved once); setting "reference" solves a separate `op`
*      first (today's deck before the fast setting, kept for the accuracy check).
*   2. `tran`: the events; the capacitors' and OUTc voltages and every string tap -> WAVEFILE.
*   3. A second reader: ngspice's own `meas` of each capacitor at the end of its window and of
*      its phase -> MEASFILE (ladder.benchrun holds them against its reading of WAVEFILE).
* Settings (ladder/kickback.py SETTINGS): solver (`.options klu` or ngspice's default Sparse),
* the transient's largest step TMAX, the op once or twice, and the saved vectors (fast: only
* those read; reference: all).
* The bench's elements (sources, the 0.5 pF capacitors, the 1-ohm / 1e12-ohm switches
* connecting and precharging them, nodesets) are the bench's; the block under test is XDUT.
* Nodesets: every string tap on its divider value between VREFN and VREFP and every tree node
* on the value of the tap its initial address reaches (a starting guess for the op of a large ladder; the op's solution does not
* depend on them).
*
* Placeholders:
*   RUN, MOS_SECTION, RES_SECTION, NETLIST, CELL, TEMP_C, SUPPLY, VREFN_V, VREFP_V,
*   SEED_LINE, DUT_PINS  as in tapdc.spice (SUPPLY: VDD, the address levels; VREFN_V, VREFP_V:
*                    the reference span)
*   CLOAD            sampling capacitor (spec kickback.load_pf)
*   BENCH_SOURCES    per channel c and select bit b: VA<c>_<b> (address PWL, 0/SUPPLY); per
*                    channel: VCON<c> (connect), VCPRE<c> (precharge switch), VPRE<c> (precharge
*                    level: VREFN_V + f*(VREFP_V - VREFN_V), f the event's fraction of the span)
*   NODESETS         .nodeset lines
*   (the op's vectors, written by OP_BEFORE_TRAN or OP_FROM_TRAN: v(vrefn) v(xdut.t1) ...
*                    v(vrefp) i_vrefp v(out0) ... v(out3))
*   TAP_VECTORS      v(xdut.t1) ... v(xdut.t(N-2)) (the string's inner taps)
*   TSTEP, TSTOP, TMAX  tran step, end and largest step
*   SOLVER_OPTIONS   `.options klu` (fast) or a comment (reference: Sparse)
*   SAVE_LINE        `save` of the vectors read (fast) or a comment (reference: all saved)
*   OP_BEFORE_TRAN   the separate `op` and its OPFILE (reference) or a comment
*   OP_FROM_TRAN     OPFILE from the transient's first point (fast) or a comment
*   MEAS_LINES       `meas tran` lines of the second reader and the echo lines writing them
*   OPFILE, WAVEFILE, MEASFILE  result files
* The run ends by echoing KICKBACK_DONE; the runner treats its absence as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}
.include {{NETLIST}}

.temp {{TEMP_C}}
{{SEED_LINE}}
{{SOLVER_OPTIONS}}

* supplies: VDD = supply, VSS = 0 (the logic rails); VREFN, VREFP = the spec's reference span
* for this supply (spec reference:)
VDD   vdd   0 {{SUPPLY}}
VREFP vrefp 0 {{VREFP_V}}
VREFN vrefn 0 {{VREFN_V}}
VSS   vss   0 0

* bench switches: control 0 V open, 1 V closed
.model swbench sw vt=0.5 vh=0 ron=1 roff=1e12

* the four sampling capacitors, connected to OUTc (SON) or to their precharge level (SPRE)
CS0   cs0  0 {{CLOAD}}
SON0  out0 cs0  con0  0 swbench
SPRE0 cs0  pre0 cpre0 0 swbench
CS1   cs1  0 {{CLOAD}}
SON1  out1 cs1  con1  0 swbench
SPRE1 cs1  pre1 cpre1 0 swbench
CS2   cs2  0 {{CLOAD}}
SON2  out2 cs2  con2  0 swbench
SPRE2 cs2  pre2 cpre2 0 swbench
CS3   cs3  0 {{CLOAD}}
SON3  out3 cs3  con3  0 swbench
SPRE3 cs3  pre3 cpre3 0 swbench

* addresses, connect and precharge controls, precharge levels (the event list)
{{BENCH_SOURCES}}

XDUT {{DUT_PINS}} {{CELL}}

{{NODESETS}}

.control
set wr_singlescale
set numdgt=12
{{SAVE_LINE}}
{{OP_BEFORE_TRAN}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
{{OP_FROM_TRAN}}
echo "# kickback {{RUN}} tran: time cs0 cs1 cs2 cs3 out0 out1 out2 out3 {{TAP_VECTORS}}" > {{WAVEFILE}}
set appendwrite
wrdata {{WAVEFILE}} v(cs0) v(cs1) v(cs2) v(cs3) v(out0) v(out1) v(out2) v(out3) {{TAP_VECTORS}}
echo "# kickback {{RUN}} meas: name value (V)" > {{MEASFILE}}
{{MEAS_LINES}}
echo KICKBACK_DONE
.endc

.end
