"""Characterise the kit's switch devices and rppd for the hand sizing model; read the table.

    python -m ladder.switchchar --out tests/cases/switch_char.json [--run-dir DIR] [--jobs N]
                                [--timeout S] [--spec spec/ladder.yaml]

Bench: benches/switch_char.spice, one deck per corner x supply of spec/ladder.yaml (corners,
supplies_v and temperature_c are read from the spec, never typed here), each in its own run
folder <run-dir>/<corner>_<supply>/ (default run-dir build/switch_char) with the kit's
.spiceinit + `set num_threads=1`; ngspice runs with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1, at
most 4 at a time (--jobs, default min(4, cores)), each under a --timeout in seconds.
All MOS: sg13_lv_nmos / sg13_lv_pmos, L = 0.13 um, bulk on its rail (nmos VSS, pmos VDD).

Tables (JSON, every value a measurement, W and L in um, v in V):
  ron[dev][corner][supply]    {"w_um", "v", "ohm": [[Ron at each v] for each W]}: gate on
                              (nmos VDD, pmos 0), source at v, drain at v + 1 mV;
                              Ron = 1 mV / I (I: the channel current, see the deck's header).
                              v from 0 to the supply in 0.025 V steps, the supply itself the
                              last point. Off devices give large values (1e9 .. 1e20 ohm),
                              stored as they are; never zero or negative (the run fails).
  tg[corner][supply]          {"wn_um", "wp_um", "v", "ohm": [[...] for each (wn, wp) pair]}:
                              nmos wn || pmos wp, both gates on, measured as a unit.
  c_off[dev][corner][supply]  {"w_um", "v", "f_per_um": [[C / W at each v] for each W]}:
                              device off (nmos gate 0, pmos gate VDD), capacitance into the
                              bus terminal at DC level v, the other terminal held at v
                              (its level changes the figure by < 1e-7 relative); ac at freq_hz,
                              C = Im(I) / (2 pi f). v from 0 to the supply in 0.1 V steps (+ supply).
  c_on[dev][corner][supply]   the same with the gate on: the capacitance one terminal of an on
                              device shows with the other terminal held by a DC source.
  c_gate[dev][corner][supply] gate capacitance (gate on its on level + 1 V ac) with source and
                              drain both held at the channel voltage v (same v grid).
  rppd[corner]                {"w_um", "l_um", "ohm": [[R at each L] for each W],
                               "c_bulk": {"w_um", "l_um", "f": [...]}}: b=0, bulk on VSS,
                              1 mV across; c_bulk: both ends driven, capacitance to the bulk.
                              Measured in every supply's deck; the runner requires the decks
                              to agree (1e-9 relative) and stores one set per corner.
plus "made_by" (the command), "ngspice" (its version line), "kit", "sections" (corner ->
library sections), "temperature_c", "supplies_v", "l_um", "freq_hz".

A run FAILS, and the command raises (exit 1, no table written), on: ngspice missing or not
starting, a missing kit file or library section, a timeout, a non-zero exit, a log line that
reads as an error, a missing SWITCH_CHAR_DONE line, a missing result file, a header or line
of a result file that does not parse, a wrong count of rows or columns, a NaN / inf, or a
current, resistance or capacitance that is zero or negative. Nothing is skipped silently.

Readers (for ladder.sizing_rules and others): load(), ron(), tg_ron(), c_off_per_um(),
c_on_per_um(), c_gate_per_um(), rppd_ohm(), rppd_fit().
"""
import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import KIT, benchrun

REPO = Path(__file__).resolve().parent.parent
TEMPLATE = REPO / "benches" / "switch_char.spice"
SPEC = REPO / "spec" / "ladder.yaml"
DECK = "switch_char.spice"
DONE = "SWITCH_CHAR_DONE"
OPFILE, DCFILE, ACFILE = "switch_char.op.txt", "switch_char.dc.txt", "switch_char.ac.txt"
COMMAND = "python -m ladder.switchchar"
DEFAULT_RUN_DIR = Path("build") / "switch_char"
DEFAULT_TIMEOUT_S = 300
MAX_JOBS = 4

# bench grid (the design of this bench, not of the ladder)
L_UM = 0.13
DV = 1e-3                                   # V across a device or rppd for a resistance
V_STEP_RON = 0.025                          # V, passed-voltage grid of the Ron sweeps
V_STEP_C = 0.1                              # V, bus / channel levels of the capacitances
RON_W_UM = (0.15, 0.3, 0.5, 1, 2, 3, 4, 6, 8)
TG_PAIRS = ((1, 1), (2, 0.15), (0.15, 2), (4, 4))
C_W_UM = (0.15, 1, 4)
RPPD_W_UM = (0.5, 1, 2, 5, 10, 20, 40)
RPPD_L_UM = (0.5, 1, 2, 4)
RPPD_C_GEOM = ((10, 1), (20, 2))
FREQ_HZ = 10e6
DEVS = ("nmos", "pmos")
MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
C_KINDS = ("c_off", "c_on", "c_gate")
SECTIONS = ("ron", "tg", "c_off", "c_on", "c_gate", "rppd")
RPPD_FIT_TOL = 2e-3                         # the fit must meet every measured geometry this well
RPPD_SUPPLY_TOL = 1e-9                      # the rppd figures of the supplies' decks must agree


class CharError(benchrun.BenchError):
    """A bench run or its result that cannot be used (never a silent skip)."""


# ---- grids and names ---------------------------------------------------------------------------

def fmt(x):
    return f"{float(x):g}"


def tag(x):
    """0.15 -> '0p15' (names of nodes, sources and vectors)."""
    return fmt(x).replace(".", "p").replace("-", "m")


def v_grid(supply, step):
    """0 to supply in steps; the supply added as the last point when the step misses it."""
    supply = float(supply)
    n = int(math.floor(supply / step + 1e-9))
    pts = [round(i * step, 12) for i in range(n + 1)]
    if supply - pts[-1] > 1e-9:
        pts.append(supply)
    return pts


def supply_key(s):
    return fmt(s)


# ---- spec and plan -----------------------------------------------------------------------------

def load_spec(path=SPEC):
    with open(path) as f:
        spec = yaml.safe_load(f)
    if not isinstance(spec, dict):
        raise CharError(f"{path}: not a mapping")
    for key in ("corners", "supplies_v", "temperature_c"):
        if key not in spec:
            raise CharError(f"{path}: no '{key}'")
    for name, c in spec["corners"].items():
        if not isinstance(c, dict) or "mos" not in c or "res" not in c:
            raise CharError(f"{path}: corner {name!r} needs mos and res sections")
    if not spec["supplies_v"]:
        raise CharError(f"{path}: supplies_v is empty")
    return spec


def plan(spec, corners=None):
    runs = []
    for name in corners or ():
        if name not in spec["corners"]:
            raise CharError(f"corner {name!r} is not one of the spec's {list(spec['corners'])}")
    for cname, c in spec["corners"].items():
        if corners and cname not in corners:
            continue
        for sup in spec["supplies_v"]:
            runs.append(dict(corner=cname, mos=c["mos"], res=c["res"], supply_v=float(sup),
                             temp_c=spec["temperature_c"], name=f"{cname}_{fmt(sup)}"))
    return runs


# ---- deck --------------------------------------------------------------------------------------

def _wrdata(fname, names):
    """`let`-named vectors -> one wrdata command (one result block)."""
    return f"wrdata {fname} " + " ".join(names)


def deck(run):
    """(placeholder values, expected result blocks). A block: (file, key, scale name or None
    for an op, [vector names], rows), in the order the deck writes each file."""
    sup = float(run["supply_v"])
    vr = v_grid(sup, V_STEP_RON)
    vc = v_grid(sup, V_STEP_C)
    dev, op_w, dc_w, ac_w, blocks = [], [], [], [], []
    on_gate = {"nmos": "vdd", "pmos": "vss"}
    off_gate = {"nmos": "vss", "pmos": "vdd"}
    bulk = {"nmos": "vss", "pmos": "vdd"}

    def mos(name, d, g, s, kind, w):
        return f"{name} {d} {g} {s} {bulk[kind]} {MODEL[kind]} w={fmt(w)}u l={fmt(L_UM)}u"

    # -- Ron cells: copy A (drain v + 1 mV) and copy B (drain v), sources on pv via ammeters
    dev.append("* ---- on-resistance cells: copy A drain at v + 1 mV, copy B drain at v")
    ron_cells = {}
    for kind in DEVS:
        cells = []
        for w in RON_W_UM:
            c = f"r{kind[0]}_{tag(w)}"
            dev += [f"VSA_{c} pv sa_{c} 0", mos(f"XMA_{c}", "pd", on_gate[kind], f"sa_{c}", kind, w),
                    f"VSB_{c} pv sb_{c} 0", mos(f"XMB_{c}", "pv", on_gate[kind], f"sb_{c}", kind, w)]
            cells.append(c)
        ron_cells[kind] = cells
    tg_cells = []
    for wn, wp in TG_PAIRS:
        c = f"tg_{tag(wn)}_{tag(wp)}"
        dev += [f"VSA_{c} pv sa_{c} 0",
                mos(f"XMNA_{c}", "pd", "vdd", f"sa_{c}", "nmos", wn),
                mos(f"XMPA_{c}", "pd", "vss", f"sa_{c}", "pmos", wp),
                f"VSB_{c} pv sb_{c} 0",
                mos(f"XMNB_{c}", "pv", "vdd", f"sb_{c}", "nmos", wn),
                mos(f"XMPB_{c}", "pv", "vss", f"sb_{c}", "pmos", wp)]
        tg_cells.append(c)
    dc_w.append("let vpass = v(pv)")
    for key, cells in (("ron_nmos", ron_cells["nmos"]), ("ron_pmos", ron_cells["pmos"]), ("tg", tg_cells)):
        names = []
        for c in cells:
            dc_w.append(f"let i_{c} = i(vsb_{c}) - i(vsa_{c})")
            names.append(f"i_{c}")
        dc_w.append(_wrdata(DCFILE, ["vpass"] + names))
        blocks.append((DCFILE, key, "v-sweep", ["vpass"] + names, len(vr)))

    # -- capacitance cells, one copy per level
    dev.append("* ---- bus / channel levels")
    for k, v in enumerate(vc):
        dev.append(f"VLV{k} lv{k} 0 {fmt(v)}")
    gate_dc = {"nmos": fmt(sup), "pmos": "0"}
    for ckind, what in (("c_off", "of"), ("c_on", "on"), ("c_gate", "gt")):
        dev.append(f"* ---- {ckind} cells")
        for kind in DEVS:
            for w in C_W_UM:
                names = []
                for k, v in enumerate(vc):
                    c = f"c{what}_{kind[0]}_{tag(w)}_{k}"
                    if ckind == "c_gate":
                        dev += [f"VBG_{c} g_{c} 0 dc {gate_dc[kind]} ac 1",
                                mos(f"XM_{c}", f"lv{k}", f"g_{c}", f"lv{k}", kind, w)]
                        ac_w.append(f"let q_{c} = imag(-i(vbg_{c}))")
                    else:
                        gate = off_gate[kind] if ckind == "c_off" else on_gate[kind]
                        dev += [f"VBO_{c} b_{c} 0 dc {fmt(v)} ac 1",
                                mos(f"XM_{c}", f"b_{c}", gate, f"lv{k}", kind, w)]
                        ac_w.append(f"let q_{c} = imag(-i(vbo_{c}))")
                    names.append(f"q_{c}")
                ac_w.append(_wrdata(ACFILE, names))
                blocks.append((ACFILE, f"{ckind}_{kind}_{tag(w)}", "frequency", names, 1))

    # -- rppd: resistance (op) and capacitance to the bulk (ac)
    dev.append("* ---- rppd resistance cells (1 mV across) and capacitance cells")
    rc_names = []
    for w, l in RPPD_C_GEOM:
        c = f"rc_{tag(w)}_{tag(l)}"
        dev += [f"VRC_{c} e_{c} 0 dc 0 ac 1", f"XR_{c} e_{c} e_{c} vss rppd w={fmt(w)}u l={fmt(l)}u b=0"]
        ac_w.append(f"let q_{c} = imag(-i(vrc_{c}))")
        rc_names.append(f"q_{c}")
    ac_w.append(_wrdata(ACFILE, rc_names))
    blocks.append((ACFILE, "rppd_c", "frequency", rc_names, 1))
    lvl = [f"lvl_{k}" for k in range(len(vc))]
    op_w += [f"let {n} = v(lv{k})" for k, n in enumerate(lvl)] + [_wrdata(OPFILE, lvl)]
    blocks.append((OPFILE, "levels", None, lvl, 1))
    for w in RPPD_W_UM:
        names = []
        for l in RPPD_L_UM:
            c = f"r_{tag(w)}_{tag(l)}"
            dev += [f"VRA_{c} a_{c} 0 {fmt(DV)}", f"XR_{c} a_{c} e2_{c} vss rppd w={fmt(w)}u l={fmt(l)}u b=0",
                    f"VRB_{c} e2_{c} 0 0"]
            op_w.append(f"let i_{c} = i(vrb_{c})")
            names.append(f"i_{c}")
        op_w.append(_wrdata(OPFILE, names))
        blocks.append((OPFILE, f"rppd_{tag(w)}", None, names, 1))

    pwl = [(i, v) for i, v in enumerate(vr)]
    vals = {"RUN": run["name"], "MOS_SECTION": run["mos"], "RES_SECTION": run["res"],
            "TEMP_C": fmt(run["temp_c"]), "SUPPLY": fmt(sup),
            "V_PWL": ", ".join(f"{x},{fmt(v)}" for x, v in pwl), "LAST": len(vr) - 1,
            "DEVICES": "\n".join(dev), "FREQ": fmt(FREQ_HZ),
            "OP_WRITE": "\n".join(op_w), "DC_WRITE": "\n".join(dc_w), "AC_WRITE": "\n".join(ac_w)}
    return vals, blocks


# ---- result files and log ----------------------------------------------------------------------

def parse_blocks(text, expected, what):
    """A result file of wrdata blocks -> {key: array (rows, len(names))} (the scale column
    dropped). expected: [(key, scale name or None, names, rows)] in file order. Raises on a
    header that differs, a line that does not parse, a wrong count of rows or columns, a NaN
    or inf, or text after the last block."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    out, pos = {}, 0
    for key, scale, names, nrows in expected:
        if pos >= len(lines):
            raise CharError(f"{what}: block {key} missing (file ends after {pos} lines)")
        head = lines[pos].split()
        want = [scale.lower() if scale else head[0].lower() if head else ""] + [n.lower() for n in names]
        if [h.lower() for h in head] != want:
            raise CharError(f"{what} line {pos + 1}: header of block {key} is {lines[pos][:120]!r}, "
                            f"expected {' '.join(want)[:120]!r}")
        rows = []
        for i in range(nrows):
            n = pos + 2 + i
            if n > len(lines):
                raise CharError(f"{what}: block {key} has {i} rows, expected {nrows}")
            s = lines[n - 1].split()
            if len(s) != len(want):
                raise CharError(f"{what} line {n}: {len(s)} fields, expected {len(want)}: "
                                f"{lines[n - 1][:120]!r}")
            try:
                vals = [float(x) for x in s]
            except ValueError:
                raise CharError(f"{what} line {n}: unparsable: {lines[n - 1][:120]!r}") from None
            if not all(math.isfinite(x) for x in vals):
                raise CharError(f"{what} line {n}: non-finite value: {lines[n - 1][:120]!r}")
            rows.append(vals)
        out[key] = np.array(rows)[:, 1:]
        pos += 1 + nrows
    if pos != len(lines):
        raise CharError(f"{what} line {pos + 1}: unexpected text after the last block: {lines[pos][:120]!r}")
    return out


def check_log(log, what="ngspice log"):
    """Fail on a line that reads as an error or a log without its SWITCH_CHAR_DONE line."""
    bad = benchrun.bad_lines(log)
    if bad:
        raise CharError(f"{what}: ngspice printed: " + " | ".join(bad[:5]))
    benchrun.op_chains(log)
    if not any(ln.strip() == DONE for ln in log.splitlines()):
        raise CharError(f"{what}: no {DONE} line (the run did not end)")


def ngspice_version():
    exe = shutil.which("ngspice")
    if exe is None:
        raise CharError("ngspice not found on PATH")
    p = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60,
                       stdin=subprocess.DEVNULL, env=dict(os.environ, PDK=KIT))
    for ln in (p.stdout + p.stderr).splitlines():
        m = re.search(r"(ngspice-\S+.*)$", ln)
        if m:
            return m.group(1).strip()
    raise CharError(f"`ngspice -v` printed no version line: {(p.stdout + p.stderr)[:200]!r}")


# ---- one run -----------------------------------------------------------------------------------

def prepare(run, run_dir, ngdir, template):
    folder = Path(run_dir) / run["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = (ngdir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* switchchar: one thread\nset num_threads=1\n")
    vals, blocks = deck(run)
    (folder / DECK).write_text(benchrun.fill(template, vals))
    return folder, blocks


def read_results(folder, blocks, run):
    """Parse the run folder's log and result files -> raw measurements of the run."""
    log_path = folder / "ngspice.log"
    if not log_path.is_file():
        raise CharError(f"{run['name']}: no ngspice.log")
    check_log(log_path.read_text(errors="replace"), f"{run['name']}/ngspice.log")
    got = {}
    for fname in (OPFILE, DCFILE, ACFILE):
        p = folder / fname
        if not p.is_file():
            raise CharError(f"{run['name']}: result file {fname} missing")
        exp = [(k, s, n, r) for f, k, s, n, r in blocks if f == fname]
        got.update(parse_blocks(p.read_text(errors="replace"), exp, f"{run['name']}/{fname}"))
    return run_tables(got, run)


def _positive(arr, what):
    a = np.asarray(arr, dtype=float)
    bad = ~np.isfinite(a) | (a <= 0)
    if bad.any():
        idx = tuple(int(i) for i in np.argwhere(bad)[0])
        raise CharError(f"{what}: value {a[idx]!r} at index {idx} is not a positive number")
    return a


def run_tables(got, run):
    """Raw blocks -> the run's tables (Ron in ohm, C in F per um or F, R in ohm)."""
    name, sup = run["name"], float(run["supply_v"])
    vr, vc = v_grid(sup, V_STEP_RON), v_grid(sup, V_STEP_C)
    lv = got["levels"][0]
    if not np.allclose(lv, vc, rtol=0, atol=1e-9):
        raise CharError(f"{name}: bus levels {lv.tolist()} are not the grid {vc}")
    res = {"ron": {}, "c_off": {}, "c_on": {}, "c_gate": {}}
    for key in ("ron_nmos", "ron_pmos", "tg"):
        a = got[key]
        if not np.allclose(a[:, 0], vr, rtol=0, atol=1e-9):
            raise CharError(f"{name}: {key} sweep voltages {a[:, 0].tolist()} are not the grid {vr}")
        i = _positive(a[:, 1:].T, f"{name}: {key} channel current (A)")
        ohm = (DV / i).tolist()
        if key == "tg":
            res["tg"] = {"wn_um": [p[0] for p in TG_PAIRS], "wp_um": [p[1] for p in TG_PAIRS],
                         "v": vr, "ohm": ohm}
        else:
            res["ron"][key[4:]] = {"w_um": list(RON_W_UM), "v": vr, "ohm": ohm}
    w_omega = 2 * math.pi * FREQ_HZ
    for ckind in C_KINDS:
        for kind in DEVS:
            rows = []
            for w in C_W_UM:
                q = got[f"{ckind}_{kind}_{tag(w)}"][0]
                c = _positive(q / w_omega, f"{name}: {ckind} {kind} W={fmt(w)} capacitance (F)")
                rows.append((c / w).tolist())
            res[ckind][kind] = {"w_um": list(C_W_UM), "v": vc, "f_per_um": rows}
    ohm = []
    for w in RPPD_W_UM:
        i = _positive(got[f"rppd_{tag(w)}"][0], f"{name}: rppd W={fmt(w)} current (A)")
        ohm.append((DV / i).tolist())
    cb = _positive(got["rppd_c"][0] / w_omega, f"{name}: rppd capacitance (F)")
    res["rppd"] = {"w_um": list(RPPD_W_UM), "l_um": list(RPPD_L_UM), "ohm": ohm,
                   "c_bulk": {"w_um": [g[0] for g in RPPD_C_GEOM], "l_um": [g[1] for g in RPPD_C_GEOM],
                              "f": cb.tolist()}}
    return res


def execute(run, run_dir, ngdir, template, timeout_s):
    t0 = time.monotonic()
    folder, blocks = prepare(run, run_dir, ngdir, template)
    benchrun.run_ngspice(folder, timeout_s, DECK, DONE, "ngspice.log")
    res = read_results(folder, blocks, run)
    return res, time.monotonic() - t0


# ---- the whole table ---------------------------------------------------------------------------

def build_table(spec, run_dir=DEFAULT_RUN_DIR, jobs=MAX_JOBS, timeout_s=DEFAULT_TIMEOUT_S,
                corners=None, made_by=COMMAND, log=print):
    """Run every deck (or the corners given) and return the table. Raises CharError naming
    every run that failed."""
    if not 1 <= int(jobs) <= MAX_JOBS:
        raise CharError(f"jobs {jobs}: 1..{MAX_JOBS} ngspice runs at a time")
    ngdir = benchrun.kit_ngspice_dir()
    runs = plan(spec, corners)
    for r in runs:
        benchrun.check_sections(ngdir, r["mos"], r["res"])
    if not TEMPLATE.is_file():
        raise CharError(f"deck template missing: {TEMPLATE}")
    template = TEMPLATE.read_text()
    version = ngspice_version()
    Path(run_dir).mkdir(parents=True, exist_ok=True)

    def one(r):
        try:
            res, sec = execute(r, run_dir, ngdir, template, timeout_s)
        except (benchrun.BenchError, ValueError, OSError) as e:
            log(f"  {r['name']}: FAIL {e}")
            return r, None, str(e)
        log(f"  {r['name']}: ok, {sec:.1f} s")
        return r, res, sec

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=int(jobs)) as ex:
        outs = list(ex.map(one, runs))
    failed = [f"{r['name']}: {why}" for r, res, why in outs if res is None]
    if failed:
        raise CharError(f"{len(failed)} of {len(runs)} runs failed: " + " || ".join(failed))
    seconds = {r["name"]: why for r, res, why in outs}
    log(f"switchchar: {len(runs)} runs, {time.monotonic() - t0:.1f} s wall, "
        f"{sum(seconds.values()):.1f} s of runs (jobs={jobs})")

    corners_run = list(dict.fromkeys(r["corner"] for r in runs))
    table = {"made_by": made_by, "ngspice": version, "kit": KIT,
             "sections": {c: {"mos": spec["corners"][c]["mos"], "res": spec["corners"][c]["res"]}
                          for c in corners_run},
             "temperature_c": spec["temperature_c"],
             "supplies_v": [float(s) for s in spec["supplies_v"]],
             "l_um": L_UM, "freq_hz": FREQ_HZ, "dv_v": DV,
             "ron": {d: {} for d in DEVS}, "tg": {},
             "c_off": {d: {} for d in DEVS}, "c_on": {d: {} for d in DEVS},
             "c_gate": {d: {} for d in DEVS}, "rppd": {}}
    for r, res, _ in outs:
        c, s = r["corner"], supply_key(r["supply_v"])
        for d in DEVS:
            table["ron"][d].setdefault(c, {})[s] = res["ron"][d]
            for ck in C_KINDS:
                table[ck][d].setdefault(c, {})[s] = res[ck][d]
        table["tg"].setdefault(c, {})[s] = res["tg"]
        if c not in table["rppd"]:
            table["rppd"][c] = res["rppd"]
        else:   # the same rppd measured in another supply's deck: must agree
            a = np.array(table["rppd"][c]["ohm"])
            b = np.array(res["rppd"]["ohm"])
            if np.max(np.abs(a / b - 1)) > RPPD_SUPPLY_TOL:
                raise CharError(f"rppd at corner {c} differs between supplies by "
                                f"{np.max(np.abs(a / b - 1)):.3g} relative")
    for c in table["rppd"]:
        fit = rppd_fit(table, c)
        if fit["max_rel_err"] > RPPD_FIT_TOL:
            raise CharError(f"rppd at corner {c}: the fit R = Rsh*L/(W+dW) + Rh/W misses a measured "
                            f"geometry by {fit['max_rel_err']:.3g} (> {RPPD_FIT_TOL:g})")
    validate(table)
    return table


def dumps(obj, ind=0):
    """JSON text: mappings one key a line, a list of numbers on one line (full precision)."""
    pad, pad1 = " " * ind, " " * (ind + 1)
    if isinstance(obj, dict):
        if not obj:
            return "{}"
        items = [f"{pad1}{json.dumps(str(k))}: {dumps(v, ind + 1)}" for k, v in obj.items()]
        return "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(obj, list) and any(isinstance(x, (dict, list)) for x in obj):
        return "[\n" + ",\n".join(pad1 + dumps(x, ind + 1) for x in obj) + "\n" + pad + "]"
    return json.dumps(obj)


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(dumps(table) + "\n")
    tmp.replace(path)


# ---- readers -----------------------------------------------------------------------------------

def _finite_pos(x, where, allow_zero=False):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ValueError(f"{where}: {x!r} is not a number")
    if not math.isfinite(x):
        raise ValueError(f"{where}: {x!r} is not finite")
    if x < 0 or (x == 0 and not allow_zero):
        raise ValueError(f"{where}: {x!r} is not positive")


def _axis(a, where):
    """A grid: a non-empty list of finite numbers >= 0, strictly increasing."""
    if not isinstance(a, list) or not a:
        raise ValueError(f"{where}: not a non-empty list")
    for i, x in enumerate(a):
        _finite_pos(x, f"{where}[{i}]", allow_zero=True)
    if any(b <= a_ for a_, b in zip(a, a[1:])):
        raise ValueError(f"{where}: not strictly increasing")


def _grid(g, where, axes, value, shape_of):
    if not isinstance(g, dict):
        raise ValueError(f"{where}: not a mapping")
    for ax in axes + (value,):
        if ax not in g:
            raise ValueError(f"{where}: no '{ax}'")
    for ax in axes:
        _axis(g[ax], f"{where}.{ax}")
    vals = g[value]
    n0, n1 = shape_of(g)
    if not isinstance(vals, list) or len(vals) != n0:
        raise ValueError(f"{where}.{value}: {len(vals) if isinstance(vals, list) else 'no'} rows, expected {n0}")
    for i, row in enumerate(vals):
        if not isinstance(row, list) or len(row) != n1:
            raise ValueError(f"{where}.{value}[{i}]: expected a list of {n1}")
        for j, x in enumerate(row):
            _finite_pos(x, f"{where}.{value}[{i}][{j}]")


def validate(t):
    """Raise ValueError naming the first thing wrong: a section or entry missing, a value that
    is not a finite positive number (grids: finite, >= 0 and increasing), a shape mismatch."""
    if not isinstance(t, dict):
        raise ValueError("table: not a JSON object")
    for k in ("made_by", "ngspice", "kit", "sections", "temperature_c", "supplies_v", "l_um",
              "freq_hz") + SECTIONS:
        if k not in t:
            raise ValueError(f"table: section '{k}' missing")
    for k in ("made_by", "ngspice", "kit"):
        if not isinstance(t[k], str) or not t[k]:
            raise ValueError(f"table.{k}: not a non-empty string")
    if not isinstance(t["temperature_c"], (int, float)) or not math.isfinite(t["temperature_c"]):
        raise ValueError("table.temperature_c: not a finite number")
    for k in ("l_um", "freq_hz"):
        _finite_pos(t[k], f"table.{k}")
    sections = t["sections"]
    if not isinstance(sections, dict) or not sections:
        raise ValueError("table.sections: not a non-empty mapping")
    for c, s in sections.items():
        if not isinstance(s, dict) or not isinstance(s.get("mos"), str) or not isinstance(s.get("res"), str):
            raise ValueError(f"table.sections.{c}: needs mos and res section names")
    if not isinstance(t["supplies_v"], list) or not t["supplies_v"]:
        raise ValueError("table.supplies_v: not a non-empty list")
    for i, s in enumerate(t["supplies_v"]):
        _finite_pos(s, f"table.supplies_v[{i}]")
    sups = [supply_key(s) for s in t["supplies_v"]]

    def per_cs(node, where, check):
        if not isinstance(node, dict):
            raise ValueError(f"{where}: not a mapping")
        for c in sections:
            if c not in node or not isinstance(node[c], dict):
                raise ValueError(f"{where}: corner '{c}' missing")
            for s in sups:
                if s not in node[c]:
                    raise ValueError(f"{where}.{c}: supply '{s}' missing")
                check(node[c][s], f"{where}.{c}.{s}")

    wv = lambda g: (len(g["w_um"]), len(g["v"]))  # noqa: E731
    for d in DEVS:
        if not isinstance(t["ron"], dict) or d not in t["ron"]:
            raise ValueError(f"table.ron: device '{d}' missing")
        per_cs(t["ron"][d], f"table.ron.{d}", lambda g, w: _grid(g, w, ("w_um", "v"), "ohm", wv))
        for ck in C_KINDS:
            if not isinstance(t[ck], dict) or d not in t[ck]:
                raise ValueError(f"table.{ck}: device '{d}' missing")
            per_cs(t[ck][d], f"table.{ck}.{d}", lambda g, w: _grid(g, w, ("w_um", "v"), "f_per_um", wv))

    def tg_check(g, w):
        _grid(g, w, ("v",), "ohm", lambda g: (len(g.get("wn_um", [])), len(g["v"])))
        for ax in ("wn_um", "wp_um"):
            a = g.get(ax)
            if not isinstance(a, list) or len(a) != len(g["ohm"]):
                raise ValueError(f"{w}.{ax}: expected a list of {len(g['ohm'])}")
            for i, x in enumerate(a):
                _finite_pos(x, f"{w}.{ax}[{i}]")
    per_cs(t["tg"], "table.tg", tg_check)
    if not isinstance(t["rppd"], dict):
        raise ValueError("table.rppd: not a mapping")
    for c in sections:
        g = t["rppd"].get(c)
        where = f"table.rppd.{c}"
        if g is None:
            raise ValueError(f"{where}: corner missing")
        _grid(g, where, ("w_um", "l_um"), "ohm", lambda g: (len(g["w_um"]), len(g["l_um"])))
        cb = g.get("c_bulk")
        if not isinstance(cb, dict):
            raise ValueError(f"{where}.c_bulk: missing")
        for ax in ("w_um", "l_um", "f"):
            a = cb.get(ax)
            if not isinstance(a, list) or not a or len(a) != len(cb.get("f") or []):
                raise ValueError(f"{where}.c_bulk.{ax}: not a list as long as f")
            for i, x in enumerate(a):
                _finite_pos(x, f"{where}.c_bulk.{ax}[{i}]")
    return t


def load(path):
    """Read and validate a table written by this module; raises ValueError naming what is wrong
    (unreadable or truncated JSON, a section missing, a NaN, a zero or negative value)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ValueError(f"{path}: cannot read: {e}") from None
    try:
        t = json.loads(text)
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not valid JSON (truncated?): {e}") from None
    try:
        return validate(t)
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


def _entry(node, corner, supply, where):
    if corner not in node:
        raise ValueError(f"{where}: no corner {corner!r} (have {list(node)})")
    s = supply_key(supply)
    if s not in node[corner]:
        raise ValueError(f"{where}: no supply {s} at corner {corner} (have {list(node[corner])})")
    return node[corner][s]


def _v_interp(vgrid, row, v, where):
    if not (vgrid[0] - 1e-12 <= v <= vgrid[-1] + 1e-12):
        raise ValueError(f"{where}: v = {v} outside the measured {vgrid[0]}..{vgrid[-1]} V")
    return float(np.interp(v, vgrid, row))


def _dev(dev):
    if dev not in DEVS:
        raise ValueError(f"device {dev!r}: one of {DEVS}")
    return dev


def ron(table, dev, corner, supply, w, v):
    """Ron (ohm) of one device (gate on, bulk on its rail, L = 0.13 um) passing v volts, width
    w um: linear in v between the measured points (0.025 V apart), log-log in W between the
    measured widths (Ron ~ W^-a locally). w outside the measured widths (0.15 .. 8 um) or v
    outside 0..supply: ValueError."""
    g = _entry(table["ron"][_dev(dev)], corner, supply, f"ron.{dev}")
    ws, vg = g["w_um"], g["v"]
    if not (ws[0] * (1 - 1e-9) <= w <= ws[-1] * (1 + 1e-9)):
        raise ValueError(f"ron.{dev}: W = {w} um outside the measured {ws[0]}..{ws[-1]} um")
    w = min(max(w, ws[0]), ws[-1])
    r = [_v_interp(vg, row, v, f"ron.{dev}") for row in g["ohm"]]
    return float(np.exp(np.interp(math.log(w), np.log(ws), np.log(r))))


def tg_ron(table, corner, supply, wn, wp, v):
    """Ron of a transmission gate: the parallel of ron(nmos, wn) and ron(pmos, wp) (the table's
    measured gates, section "tg", check this within 5 % in tests/test_switch_char.py)."""
    rn = ron(table, "nmos", corner, supply, wn, v)
    rp = ron(table, "pmos", corner, supply, wp, v)
    return rn * rp / (rn + rp)


def _c_per_um(table, kind, dev, corner, supply, v, w):
    g = _entry(table[kind][_dev(dev)], corner, supply, f"{kind}.{dev}")
    ws, vg = g["w_um"], g["v"]
    per = [_v_interp(vg, row, v, f"{kind}.{dev}") for row in g["f_per_um"]]
    if w is None:
        return max(per)
    if not (ws[0] * (1 - 1e-9) <= w <= ws[-1] * (1 + 1e-9)):
        raise ValueError(f"{kind}.{dev}: W = {w} um outside the measured {ws[0]}..{ws[-1]} um")
    total = np.interp(w, ws, [p * x for p, x in zip(per, ws)])
    return float(total / w)


def c_off_per_um(table, dev, corner, supply, v, w=None):
    """Capacitance (F per um of W) an OFF device (nmos gate 0, pmos gate VDD) puts on a bus
    node at v volts; linear in v between the measured levels (0.1 V apart). w=None: the largest
    per-um value over the measured widths (0.15, 1, 4 um; the narrowest has the most edge per
    um), an upper bound for any W in range; w given: the total C interpolated linearly in W
    between the measured widths (C = C0 + c*W), divided by w."""
    return _c_per_um(table, "c_off", dev, corner, supply, v, w)


def c_on_per_um(table, dev, corner, supply, v, w=None):
    """Capacitance (F per um of W) one terminal of an ON device (gate on) shows at v volts with
    its other terminal held by a DC source; interpolation as c_off_per_um."""
    return _c_per_um(table, "c_on", dev, corner, supply, v, w)


def c_gate_per_um(table, dev, corner, supply, v, w=None):
    """Gate capacitance (F per um of W), gate on its on level, source and drain both at the
    channel voltage v; interpolation as c_off_per_um."""
    return _c_per_um(table, "c_gate", dev, corner, supply, v, w)


def rppd_fit(table, corner):
    """Least-squares fit (relative error) of R = Rsh*L/(W + dW) + Rh/W to the corner's measured
    geometries -> {"rsh_ohm_sq", "dw_um", "rhead_ohm_um", "max_rel_err"}."""
    if corner not in table["rppd"]:
        raise ValueError(f"rppd: no corner {corner!r} (have {list(table['rppd'])})")
    g = table["rppd"][corner]
    W, L = np.meshgrid(np.array(g["w_um"], float), np.array(g["l_um"], float), indexing="ij")
    R = np.array(g["ohm"], float)
    W, L, R = W.ravel(), L.ravel(), R.ravel()

    def solve(dw):
        A = np.stack([L / (W + dw), 1 / W], axis=1) / R[:, None]
        coef, *_ = np.linalg.lstsq(A, np.ones_like(R), rcond=None)
        err = (np.stack([L / (W + dw), 1 / W], axis=1) @ coef) / R - 1
        return float(np.sum(err ** 2)), coef, float(np.max(np.abs(err)))

    lo, hi = -0.2, 0.2
    gr = (math.sqrt(5) - 1) / 2
    for _ in range(80):                       # golden section on dW
        a, b = hi - gr * (hi - lo), lo + gr * (hi - lo)
        if solve(a)[0] < solve(b)[0]:
            hi = b
        else:
            lo = a
    dw = (lo + hi) / 2
    _, coef, mx = solve(dw)
    return {"rsh_ohm_sq": float(coef[0]), "dw_um": dw, "rhead_ohm_um": float(coef[1]),
            "max_rel_err": mx}


def rppd_ohm(table, corner, w, l):
    """rppd (b=0) resistance in ohm, W x L in um: from a FIT, R = Rsh*L/(W + dW) + Rh/W, fitted
    per corner to the 28 measured geometries (the runner refuses a table the fit misses by
    more than 0.2 % anywhere). W within the measured 0.5..40 um; L >= 0.5 um (the DRC minimum;
    R is linear in L in the model, so L beyond the measured 4 um is allowed)."""
    g = table["rppd"].get(corner)
    if g is None:
        raise ValueError(f"rppd: no corner {corner!r}")
    ws = g["w_um"]
    if not (ws[0] * (1 - 1e-9) <= w <= ws[-1] * (1 + 1e-9)):
        raise ValueError(f"rppd: W = {w} um outside the measured {ws[0]}..{ws[-1]} um")
    if l < g["l_um"][0] * (1 - 1e-9):
        raise ValueError(f"rppd: L = {l} um below the measured minimum {g['l_um'][0]} um")
    f = rppd_fit(table, corner)
    return f["rsh_ohm_sq"] * l / (w + f["dw_um"]) + f["rhead_ohm_um"] / w


# ---- command -----------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, required=True, help="the JSON table to write")
    ap.add_argument("--run-dir", type=Path, default=DEFAULT_RUN_DIR,
                    help="folder for the run folders (default build/switch_char)")
    ap.add_argument("--jobs", type=int, default=min(MAX_JOBS, len(os.sched_getaffinity(0))),
                    help=f"ngspice runs at a time, 1..{MAX_JOBS}")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="per run, seconds")
    ap.add_argument("--spec", type=Path, default=SPEC)
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= MAX_JOBS:
        ap.error(f"--jobs {a.jobs}: 1..{MAX_JOBS}")
    made_by = " ".join([COMMAND] + [shlex.quote(x) for x in argv])
    spec = load_spec(a.spec)
    t0 = time.monotonic()
    table = build_table(spec, a.run_dir, a.jobs, a.timeout, made_by=made_by)
    write_table(table, a.out)
    load(a.out)
    print(f"switchchar: wrote {a.out} ({time.monotonic() - t0:.1f} s)")
    return 0


def cli(argv=None):
    try:
        return main(argv)
    except (benchrun.BenchError, ValueError, OSError, yaml.YAMLError, subprocess.SubprocessError) as e:
        print(f"switchchar: FAILED: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
