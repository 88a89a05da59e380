* tapdc: tap DC sweep of a resistor-string reference ladder (IHP SG13G2)
*
* TEMPLATE. ladder/benchrun.py fills the placeholders (the names below, each written in
* double braces in the deck) and writes one filled copy per run folder
* (build/ladderN/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/tapdc.spice), beside
* the netlist under test and the kit's .spiceinit (+ `set num_threads=1`).
* A filled copy runs on its own, from inside its run folder:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tapdc.spice
*
* Placeholders (all values come from spec/ladder.yaml, the design and the netlist file):
*   RUN              run name
*   MOS_SECTION      cornerMOSlv.lib section: mos_tt|mos_ss|mos_ff, or its *_mismatch form
*   RES_SECTION      cornerRES.lib section: res_typ|res_wcs|res_bcs, or its *_mismatch form
*   NETLIST          netlist file holding .subckt CELL (schematic or extracted form)
*   CELL, TAPS       cell name and tap count N
*   TEMP_C           temperature (spec temperature_c)
*   SUPPLY           VDD = VREFP = supply; VREFN = VSS = 0
*   SEED_LINE        `.option seed=S` on a Monte Carlo sample, a comment otherwise
*   ADDRESS_SOURCES  one DC source per select bit and channel: VA<c>_<b> sel<c>_<b> 0
*   DUT_PINS         the nets on the ladder's ports, in the .subckt's port order
*   ADDRESS_ALTERS   per step, every channel's address set to k (bit b of k on SEL<c>_<b>)
*   OUTFILE          plain-text result file
*
* Result file: a '#' header, then one line per address k = 0..N-1:
*   <plot scale> k V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP
* I_VREFP is the current out of the VREFP source into the ladder (A), i.e. -i(VREFP).
* The run ends by echoing TAPDC_DONE; the runner treats its absence as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}
.include {{NETLIST}}

.temp {{TEMP_C}}
{{SEED_LINE}}

* supplies: VDD = VREFP = supply, VREFN = VSS = 0
VDD   vdd   0 {{SUPPLY}}
VREFP vrefp 0 {{SUPPLY}}
VREFN vrefn 0 0
VSS   vss   0 0

* address sources, all channels (stepped by alter in .control)
{{ADDRESS_SOURCES}}

XDUT {{DUT_PINS}} {{CELL}}

.control
set wr_singlescale
set numdgt=12
let vsup = {{SUPPLY}}
echo "# tapdc {{RUN}}: k V(OUT0) V(OUT1) V(OUT2) V(OUT3) I_VREFP(A, out of the source)" > {{OUTFILE}}
echo "# columns: scale k out0 out1 out2 out3 i_vrefp" >> {{OUTFILE}}
set appendwrite
let k = 0
while k < {{TAPS}}
{{ADDRESS_ALTERS}}
  op
  let i_vrefp = -i(vrefp)
  print k v(out0) v(out1) v(out2) v(out3) i_vrefp
  wrdata {{OUTFILE}} k v(out0) v(out1) v(out2) v(out3) i_vrefp
  let k = k + 1
end
echo TAPDC_DONE
.endc

.end
