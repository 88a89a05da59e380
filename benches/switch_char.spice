* switch_char: characterisation of the kit devices for the hand sizing model (IHP SG13G2)
*
* TEMPLATE. ladder/switchchar.py fills the placeholders (the names below, each written in
* double braces in the deck) and writes one filled copy per corner and supply
* (build/switch_char/<corner>_<supply>/switch_char.spice) beside the kit's .spiceinit
* (+ `set num_threads=1`). A filled copy runs on its own, from inside its run folder:
*     PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b switch_char.spice
*
* All MOS are sg13_lv_nmos / sg13_lv_pmos with L = 0.13 um, bulk on its rail (nmos VSS,
* pmos VDD); every rppd has b=0 and its bulk on VSS. Every instance line, source and result
* vector is written by the runner (the blocks below); this file holds the fixed parts.
*
* 1. On-resistance (one `dc` sweep). VK walks x = 0, 1, .. LAST; BV makes the passed voltage
*    v = V(pv) a piecewise-linear function of x that lands on the v grid (0 to the supply in
*    0.025 V steps, the supply itself added as the last point). Each measured cell (a single
*    device of width W, or a transmission gate wn || wp with both gates on) is placed TWICE:
*      copy A: source at v, drain at v + 1 mV (node pd, VDP);
*      copy B: source and drain at v.
*    Each copy's source hangs on v through its own 0 V ammeter (VSA_<cell>, VSB_<cell>, from
*    pv into the source terminal). The channel current is I = i(VSB) - i(VSA): the source
*    junction and the gate-source leakage see the same bias in both copies and drop out
*    exactly, so an off device gives a small positive current, not junction leakage of
*    either sign. Ron = 1 mV / I (computed by the runner).
* 2. Capacitances (one `ac` analysis at FREQ, 1 V AC). For each bus level v_k (0 to the
*    supply in 0.1 V steps, the supply added) a node lv<k> is held at v_k by VLV<k>:
*      c_off  device off (nmos gate VSS, pmos gate VDD): drain = bus node, its own source
*             VBO_<cell> (DC v_k, AC 1); source held on lv<k>;
*      c_on   the same with the gate on (nmos gate VDD, pmos gate VSS): the capacitance seen
*             at one terminal with the other held by a DC source;
*      c_gate gate driven by VBG_<cell> (DC on level: VDD for nmos, 0 for pmos, AC 1); source
*             and drain both on lv<k> (the channel voltage), bulk on its rail;
*      rppd   both ends tied to VRC_<cell> (DC 0, AC 1), bulk on VSS: capacitance to the bulk.
*    The result vectors hold Im(I) of the current INTO the device terminal (= -i(source));
*    the runner takes C = Im(I) / (2 pi f).
* 3. rppd resistance (the `op`): end A at 1 mV (VRA_<cell>), end B on ground through the
*    0 V ammeter VRB_<cell>; R = 1 mV / i(VRB). The op also writes the levels V(lv<k>).
*
* Placeholders (values from spec/ladder.yaml and the runner's grids):
*   RUN           run name (<corner>_<supply>)
*   MOS_SECTION   cornerMOSlv.lib section: mos_tt|mos_ss|mos_ff
*   RES_SECTION   cornerRES.lib section: res_typ|res_wcs|res_bcs
*   TEMP_C        temperature (spec temperature_c)
*   SUPPLY        VDD (VSS = 0)
*   V_PWL         the pwl points (x, v) of the passed-voltage walk
*   LAST          last walk position x
*   DEVICES       instance lines and sources of every measured cell
*   FREQ          ac frequency (Hz)
*   OP_WRITE, DC_WRITE, AC_WRITE   `let` lines and `wrdata` commands of each analysis, into
*                 switch_char.op.txt, switch_char.dc.txt and switch_char.ac.txt
*
* Result files: wrdata with `wr_vecnames` and `wr_singlescale`: a block per wrdata command,
* a header line of vector names (the scale first) and one row per point. The runner checks
* every header against the names it wrote and every value for a number.
* The run ends by echoing SWITCH_CHAR_DONE; the runner treats its absence as a failure.

.lib cornerMOSlv.lib {{MOS_SECTION}}
.lib cornerRES.lib {{RES_SECTION}}

.temp {{TEMP_C}}

VDD vdd 0 {{SUPPLY}}
VSS vss 0 0

* passed-voltage walk: v = V(pv); pd = v + 1 mV
VK  kx 0 0
BV  pv 0 V = pwl(V(kx), {{V_PWL}})
VDP pd pv 1m

{{DEVICES}}

.control
echo switch_char run {{RUN}}: {{MOS_SECTION}} {{RES_SECTION}}, VDD {{SUPPLY}} V, {{TEMP_C}} C
set wr_singlescale
set wr_vecnames
set numdgt=13
set appendwrite
* --- rppd resistance and the bus levels (op)
op
{{OP_WRITE}}
* --- on-resistance sweep (dc)
dc vk 0 {{LAST}} 1
{{DC_WRITE}}
* --- capacitances (ac, one frequency)
ac lin 1 {{FREQ}} {{FREQ}}
{{AC_WRITE}}
echo SWITCH_CHAR_DONE
.endc

.end
