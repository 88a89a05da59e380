* tapdc: tap DC sweep of a resistor-string reference ladder (IHP SG13G2)
*
* TEMPLATE. ladder/benchrun.py fills the placeholders (the names below, each written in
* double braces in the deck) and writes one filled copy per run folder
* (build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/tapdc.spice), beside
* the netlist under test and the kit's .spiceinit (+ `set num_threads=1`).
* A filled copy runs on its own, from inside its run folder:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc.spice
*
* How the addresses are stepped: one `dc` sweep of a bench source VK (the "walk position"
* x = 0 .. N-1 in SUBSTEPS steps per unit). Walk position i holds address g(i) = i XOR (i >> 1)
* (Gray order: one select bit changes between neighbouring positions), the same on every
* channel. Each select bit is a bench B-source, a piecewise-linear function of V(kaddr) that
* ramps the changing bit from one rail to the other across the interval between two
* positions: the sweep moves the gates in small steps and each point starts from the last
* one's solution (an address change in one step needs ngspice's gmin stepping at 256 taps).
* At whole positions every bit sits on its rail: those rows are the DC readings.
* Nodesets put the string taps on the divider between VREFN and VREFP and every tree node on
* the value of the tap address 0 reaches (a starting guess for the first point; the solution
* does not depend on them).
*
* Placeholders (all values come from spec/ladder.yaml, the design and the netlist file):
*   RUN              run name
*   MOS_SECTION      cornerMOSlv.lib section: mos_tt|mos_ss|mos_ff, or its *_mismatch form
*   RES_SECTION      cornerRES.lib section: res_typ|res_wcs|res_bcs, or its *_mismatch form
*   NETLIST          netlist file holding .subckt CELL (schematic or extracted form)
*   CELL             cell name
*   TEMP_C           temperature (spec temperature_c)
*   SUPPLY           VDD = supply (VSS = 0): the logic rail, the select bits swing 0..SUPPLY
*   VREFN_V, VREFP_V the reference span at this supply (spec reference:): the VREFN and VREFP
*                    sources, the string's ends
*   SEED_LINE        `.option seed=S` on a Monte Carlo sample, a comment otherwise
*   ADDRESS_SOURCES  one B-source per select bit and channel: BA<c>_<b> sel<c>_<b> 0 V=pwl(V(kaddr), ...)
*   DUT_PINS         the nets on the ladder's ports, in the .subckt's port order
*   NODESETS         .nodeset lines
*   LAST, STEP       N-1 and 1/SUBSTEPS
*   OUTFILE          plain-text result file
*
* Result file: a '#' header, then one line per sweep point x (SUBSTEPS per position):
*   x V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP
* I_VREFP is the current out of the VREFP source into the ladder (A), i.e. -i(VREFP). The
* runner keeps the whole positions and maps position i to address g(i).
* The run ends by echoing TAPDC_DONE; the runner treats its absence as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}
.include {{NETLIST}}

.temp {{TEMP_C}}
{{SEED_LINE}}

* supplies: VDD = supply, VSS = 0 (the logic rails); VREFN, VREFP = the spec's reference span
* for this supply (spec reference:)
VDD   vdd   0 {{SUPPLY}}
VREFP vrefp 0 {{VREFP_V}}
VREFN vrefn 0 {{VREFN_V}}
VSS   vss   0 0

* address sources, all channels: functions of the walk position V(kaddr)
VK kaddr 0 0
{{ADDRESS_SOURCES}}

XDUT {{DUT_PINS}} {{CELL}}

{{NODESETS}}

.control
set wr_singlescale
set numdgt=12
dc vk 0 {{LAST}} {{STEP}}
let i_vrefp = -i(vrefp)
echo "# tapdc {{RUN}}: x V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP(A, out of the source)" > {{OUTFILE}}
echo "# columns: x out0 out1 out2 out3 i_vrefp; position i = x holds address i XOR (i >> 1)" >> {{OUTFILE}}
set appendwrite
wrdata {{OUTFILE}} v(out0) v(out1) v(out2) v(out3) i_vrefp
echo TAPDC_DONE
.endc

.end
