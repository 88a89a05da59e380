* switch_path: reduced model of a kickback run's event sequence, the independent half of the
* kickback bench's cross-check (IHP SG13G2)
*
* TEMPLATE, filled by ladder/benchrun.py (ladder/pathcheck.py writes the circuit) beside each
* kickback run (same folder, corner and supply); runs on its own from there:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b switch_path.spice
* The circuit, built from sources other than the kickback waveform and the ladder's netlist:
*   * the string as an RC line: each segment an ideal resistor of the value the kickback run's
*     DC op gives ((V(t(i+1)) - V(ti)) / I), each inner tap a capacitor counted from the
*     transistor terminals the design puts on it (kit facts: an off transmission gate loads a
*     bus with 1.6..1.74 fF per um of W), the ends on ideal sources at the op's values;
*   * per event, only the devices that connect its tap to OUTc at its address (the design's
*     models, W and L; gates on their rails), each path node with its own terminal count of
*     capacitance, joined to the channel's capacitor by a bench switch closed for the phase;
*   * the four 0.5 pF capacitors with the bench's own precharge switches and levels.
* Left out: the trees' off branches (their resistance), the address inverters, the wiring.
* Result: time, V(CS0..3), then the inner taps the events kick.
*
* Levels: VDD = SUPPLY, VSS = 0 are the logic rails (the path devices' gates and bulks); the
* string's ends VN, VP sit at the kickback op's V(VREFN), V(VREFP), which ladder.benchrun holds
* to the run's reference span VREFN_V..VREFP_V (spec reference:) before the model is built; the
* precharge levels are the kickback deck's own (fractions of that span).
*
* Placeholders: RUN, MOS_SECTION (nominal section: fresh devices, not the ladder's drawn
* sample), TEMP_C, SUPPLY, VREFN_V, VREFP_V, CIRCUITS, TSTEP, TSTOP, TMAX, VECTORS, PATHFILE.
* The run ends by echoing SWITCH_PATH_DONE.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.temp {{TEMP_C}}

VDD vdd 0 {{SUPPLY}}
VSS vss 0 0
* the reference span under test: {{VREFN_V}} .. {{VREFP_V}} V (the model's VN, VP below)

{{CIRCUITS}}

.control
set wr_singlescale
set numdgt=12
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
echo "# switch_path {{RUN}}: time {{VECTORS}}" > {{PATHFILE}}
set appendwrite
wrdata {{PATHFILE}} {{VECTORS}}
echo SWITCH_PATH_DONE
.endc

.end
