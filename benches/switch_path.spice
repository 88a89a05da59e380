* switch_path: reduced model of one kickback event, the independent half of the kickback
* bench's cross-check (IHP SG13G2)
*
* TEMPLATE, filled by ladder/pathcheck.py beside each kickback run (same folder, same corner
* and supply); runs on its own from there:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b switch_path.spice
* For each event e, a circuit of its own, built from sources other than the kickback waveform:
*   * the string as an RC line: each segment an ideal resistor of the value the kickback run's
*     DC op gives ((V(t(i+1)) - V(ti)) / I), each inner tap a capacitor counted from the
*     transistor terminals the design puts on it (kit facts: an off transmission gate loads a
*     bus with 1.6..1.74 fF per um of W), the ends on ideal sources at the op's VREFN/VREFP;
*   * the switch path: only the devices that connect the event's tap to OUTc at the event's
*     address (the design's models, W and L; gates on their rails), each path node with its
*     own terminal count of capacitance;
*   * the 0.5 pF capacitor, starting at the event's precharge level (.ic, tran uic), every
*     other node at its DC value.
* What it leaves out: the other channels (their capacitors and trees), the off branches' own
* resistance, wiring. Result: time, then per event V(OUT model) and V(tap model).
*
* Placeholders: RUN, MOS_SECTION (nominal section: fresh devices, not the ladder's drawn
* sample), TEMP_C, SUPPLY, CIRCUITS (per event), ICS (.ic lines), TSTOP, TMAX, VECTORS,
* PATHFILE. The run ends by echoing SWITCH_PATH_DONE.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.temp {{TEMP_C}}

VDD vdd 0 {{SUPPLY}}
VSS vss 0 0

{{CIRCUITS}}

{{ICS}}

.control
set wr_singlescale
set numdgt=12
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}} uic
echo "# switch_path {{RUN}}: time {{VECTORS}}" > {{PATHFILE}}
set appendwrite
wrdata {{PATHFILE}} {{VECTORS}}
echo SWITCH_PATH_DONE
.endc

.end
