* gradient: DC op of a resistor-string reference ladder's string alone (IHP SG13G2) under a
* sheet-resistance gradient across the string's area
*
* TEMPLATE. ladder/gradient.py fills the placeholders (the names below, each written in double
* braces in the deck) and writes one filled copy per (order, gradient) into its run folder
* (<run-dir>/<order>_<gradient>/gradient.spice) beside the kit's .spiceinit
* (+ `set num_threads=1`). A filled copy runs on its own, from inside its run folder:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b gradient.spice
*
* The string: the compiled simulation netlist's own rppd lines (ladder<N>.sim.spice; the N-1
* segments XRRS<k> from tap T<k> to T<k+1> and the two dummies XRRDN, XRRDP, each end of a
* dummy on its rail), with everything else of the ladder (trees, decoders) left out: they carry
* no DC current. Each segment keeps its kit subcircuit, w and m; only its l is written as
* l = L * (1 + f_k), f_k the relative sheet-resistance change of the gradient field at the
* segment's centre (ladder/floorplan.py segment_positions). In the kit's rppd model
* (R = Rsh*l/(w + 0.012 um) + 70 ohm*um/w a finger, divided by m) that scales the body term by
* exactly (1 + f_k) and leaves the heads alone, as a sheet-resistance change does. The dummies
* are written unchanged.
*
* Placeholders (values from spec/ladder.yaml, the netlist and the gradient):
*   RUN              run name (<order>_<gradient>)
*   DESCRIPTION      one comment line: taps, order, gradient, peak-to-peak, pitches
*   MOS_SECTION      cornerMOSlv.lib section (spec corners.tt.mos: mos_tt)
*   RES_SECTION      cornerRES.lib section (spec corners.tt.res: res_typ)
*   TEMP_C           temperature (spec temperature_c)
*   VREFN_V, VREFP_V the reference span (spec reference:, 0 and 0.2 V)
*   STRING           the string's rppd lines, l scaled per segment
*   PRINTS           `print ... >> OUTFILE` lines: every tap voltage and the VREFP current
*   OUTFILE          plain-text result file
*
* Result file: a '#' header, then one `name = value` line per vector: v(vrefn), v(t1) ..
* v(t<N-2>), v(vrefp), i(vrefp). The run ends by echoing GRADIENT_DONE; the runner treats its
* absence, a missing or repeated tap, or an unparsable line as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}
.temp {{TEMP_C}}

* {{DESCRIPTION}}

VREFP vrefp 0 {{VREFP_V}}
VREFN vrefn 0 {{VREFN_V}}
VSS   vss   0 0

{{STRING}}

.control
set numdgt=15
op
echo "# gradient {{RUN}}: name = value (V, A); i(vrefp) is the current into the VREFP source" > {{OUTFILE}}
{{PRINTS}}
echo GRADIENT_DONE
.endc

.end
