"""Gradient bench for the string's segment order (arch tree2): INL and DNL of the string when its
sheet resistance follows a gradient across the string's area, for each order of
ladder/floorplan.py (ORDERS: "serpentine", "interleaved"), from numpy and from ngspice.

    python -m ladder.gradient --taps 256 --report reports/gradient.md --json reports/gradient.json \\
        --run-dir build/h_grad/run [--ptp-pct 1] [--col-pitch UM] [--seg-pitch UM]
        [--netlist ladder256.sim.spice] [--jobs 1] [--timeout 120] [--spec spec/ladder.yaml]

What it computes, per order and gradient:
  * positions: each segment's centre from floorplan.segment_positions(taps, order, col_pitch,
    seg_pitch); the pitches default to nominal_pitches() (the floorplan's nominal pitches; the
    layout will pass the drawn ones);
  * field: the relative sheet-resistance change f_k at segment k's centre, over the bounding box
    of the segment centres, with a peak-to-peak of `ptp` (default 1 %) across that box
    (GRADIENTS: linear_x, linear_y, diagonal = along the box's corner-to-corner diagonal,
    quadratic = bowl, r^2 from the box's centre; "none" = zero field, the baseline);
  * numpy: the string in series, segment k's resistance from the kit rppd formula
    (ihp-sg13g2-kit-facts.md: R = Rsh*L/(W + 0.012 um) + 70 ohm*um/W a finger, divided by m)
    with only the body term scaled by (1 + f_k); tap voltages from VREFN to VREFP; INL and DNL
    by the spec's definitions (ladder.measure: endpoint fit, worst |INL|, worst |DNL|, in LSB);
  * ngspice: the compiled simulation netlist's own rppd lines (the N-1 segments and the two
    dummies) in benches/gradient.spice, each segment's l written as L*(1 + f_k) (the kit model
    then scales the body term exactly by 1 + f_k and leaves the heads alone), VREFN/VREFP from
    the spec's reference (0 and 0.2 V), corner tt (spec corners.tt: mos_tt + res_typ), `op`,
    every tap voltage printed and parsed, INL and DNL by the same definitions;
  * agreement: ngspice's INL (and DNL) vector against numpy's, tap by tap, within
    max(5 % of numpy's worst |INL| (|DNL|), 1e-4 LSB). Both come from the same positions and
    field, so a factor in the field, a swapped order or a wrong segment is a disagreement.

Run folders: <run-dir>/<order>_<gradient>/ with the filled deck, the kit's .spiceinit
(+ `set num_threads=1`), ngspice.log and gradient.out.txt; ngspice runs with PDK=ihp-sg13g2 and
OMP_NUM_THREADS=1 (ladder.benchrun.run_ngspice, which also fails a run on ngspice's error lines).
The exit status is 0 when every run ended and agreed, 1 otherwise (the report says which), 2 on
an input it refuses.
"""
import argparse
import datetime
import hashlib
import json
import math
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import floorplan, measure

REPO = Path(__file__).resolve().parent.parent
TEMPLATE = REPO / "benches" / "gradient.spice"
SPEC = REPO / "spec" / "ladder.yaml"
DECK = "gradient.spice"
OUTFILE = "gradient.out.txt"
DONE = "GRADIENT_DONE"

ORDERS = floorplan.ORDERS
GRADIENTS = ("linear_x", "linear_y", "diagonal", "quadratic")
ZERO = "none"
DEFAULT_PTP = 0.01            # 1 % peak-to-peak across the box
CORNER = "tt"
SUPPLY_V = 1.08               # the supply whose reference span the bench applies (spec reference:)

# kit rppd formula (../shared/notes/ihp-sg13g2-kit-facts.md, "rppd"): R = Rsh*L/(W+DW) + HEAD/W
RSH_OHM_SQ = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
DW_UM = 0.012
HEAD_OHM_UM = 70.0

TOL_REL = 0.05                # numpy vs ngspice: 5 % of numpy's worst figure ...
TOL_ABS_LSB = 1e-4            # ... or 1e-4 LSB, whichever is larger
TIE_LSB = 1e-9                # two orders' figures closer than this are a tie


class GradientError(ValueError):
    pass


def nominal_pitches():
    """The floorplan's NOMINAL pitches in um (placeholders, not drawn: the layout of arch tree2
    is not built yet; the tiler will pass the drawn ones): column pitch 31.0 um (one group's
    column: switches, buses and its stacked segments), segment pitch 3.18 um (one segment of
    RPPD_M fingers in the tap cell's height)."""
    return {"col_pitch_um": 31.0, "seg_pitch_um": 3.18}


# ---- positions and fields ----------------------------------------------------------------------

def check_positions(pos, nseg=None):
    """pos as an (nseg, 2) float array of segment centres; GradientError on a missing list, a
    wrong length, an entry that is not an (x, y) pair of finite numbers, or two segments on one
    centre (a garbled list)."""
    if pos is None:
        raise GradientError("no segment positions")
    try:
        a = np.array(pos, dtype=float)
    except (TypeError, ValueError) as e:
        raise GradientError(f"segment positions are not (x, y) pairs of numbers: {e}") from None
    if a.ndim != 2 or a.shape[1] != 2 or a.shape[0] < 1:
        raise GradientError(f"segment positions: expected (x, y) pairs, got shape {a.shape}")
    if nseg is not None and a.shape[0] != nseg:
        raise GradientError(f"segment positions: {a.shape[0]} given, the string has {nseg} segments")
    if not np.all(np.isfinite(a)):
        raise GradientError("segment positions: non-finite value")
    if len({(float(x), float(y)) for x, y in a}) != a.shape[0]:
        raise GradientError("segment positions: two segments on one centre")
    return a


def positions(taps, order, col_pitch=None, seg_pitch=None):
    """Segment centres (um) of the string in `order`, from floorplan.segment_positions."""
    nom = nominal_pitches()
    cp = nom["col_pitch_um"] if col_pitch is None else float(col_pitch)
    sp = nom["seg_pitch_um"] if seg_pitch is None else float(seg_pitch)
    if not (cp > 0 and sp > 0 and math.isfinite(cp) and math.isfinite(sp)):
        raise GradientError(f"pitches {cp!r}, {sp!r} um: give positive numbers")
    try:
        floorplan.check_order(order)
        p = floorplan.segment_positions(taps, order, cp, sp)
    except floorplan.FloorplanError as e:
        raise GradientError(str(e)) from None
    return check_positions(p, taps - 1)


def box(pos):
    """(x centre, y centre, x span, y span) of the segment centres' bounding box."""
    a = check_positions(pos)
    x0, y0 = a.min(axis=0)
    x1, y1 = a.max(axis=0)
    return (x0 + x1) / 2, (y0 + y1) / 2, x1 - x0, y1 - y0


def field(pos, kind, ptp=DEFAULT_PTP):
    """Relative sheet-resistance change at each position (dRsh/Rsh), peak-to-peak `ptp` across
    the bounding box of the positions, zero at the box's centre for the linear fields:
      linear_x   ptp * (x - xc) / Lx
      linear_y   ptp * (y - yc) / Ly
      diagonal   ptp * ((x - xc) Lx + (y - yc) Ly) / (Lx^2 + Ly^2)   (along the corner-to-corner
                 diagonal; its extremes are the box's two corners on it)
      quadratic  ptp * (r^2 / rmax^2 - 1/2), r from the box's centre, rmax its corner (a bowl:
                 -ptp/2 at the centre, +ptp/2 at the corners)
      none       zero
    A field along a direction in which the box has no extent is refused."""
    a = check_positions(pos)
    if isinstance(ptp, bool) or not isinstance(ptp, (int, float)) or not math.isfinite(ptp) \
            or not 0 <= ptp < 0.5:
        raise GradientError(f"peak-to-peak {ptp!r}: give a relative change 0 <= ptp < 0.5")
    xc, yc, lx, ly = box(a)
    dx, dy = a[:, 0] - xc, a[:, 1] - yc
    if kind == ZERO:
        return np.zeros(len(a))
    if kind == "linear_x":
        if not lx > 0:
            raise GradientError("linear_x: the segments span no width in x")
        return ptp * dx / lx
    if kind == "linear_y":
        if not ly > 0:
            raise GradientError("linear_y: the segments span no height in y")
        return ptp * dy / ly
    if kind == "diagonal":
        if not (lx > 0 and ly > 0):
            raise GradientError("diagonal: the segments' box has no diagonal")
        return ptp * (dx * lx + dy * ly) / (lx * lx + ly * ly)
    if kind == "quadratic":
        r2max = (lx * lx + ly * ly) / 4
        if not r2max > 0:
            raise GradientError("quadratic: the segments' box has no extent")
        return ptp * ((dx * dx + dy * dy) / r2max - 0.5)
    raise GradientError(f"gradient {kind!r}: give one of {(ZERO,) + GRADIENTS}")


# ---- the string: netlist lines, resistances, tap voltages -------------------------------------

RPPD_LINE = re.compile(r"^\s*XR(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\b(.*)$", re.I)
UM = re.compile(r"^([0-9.eE+-]+)u$")


def _um(val, what):
    m = UM.match(val)
    try:
        x = float(m.group(1)) if m else float("nan")
    except ValueError:
        x = float("nan")
    if not (math.isfinite(x) and x > 0):
        raise GradientError(f"{what}: {val!r} is not a length in um (e.g. 0.5u)")
    return x


def tap_net(k, taps):
    return "VREFN" if k == 0 else "VREFP" if k == taps - 1 else f"T{k}"


def default_netlist(taps):
    """The simulation netlist the compiler writes for arch tree2 (ladder.netlister.sim of
    design.build(taps, arch='tree2')), as text."""
    from . import design, netlister
    return netlister.sim(design.build(taps, arch="tree2"))


def string_of(text, taps):
    """The string's rppd lines of a simulation netlist: {"segments": [...N-1, k order],
    "dummies": [RDN, RDP]}, each {name, line, a, b, w, l, m}. Refuses a missing, repeated or
    misconnected segment, a missing dummy, and a line without w, l."""
    segs, dums = {}, {}
    for line in text.splitlines():
        m = RPPD_LINE.match(line)
        if not m:
            continue
        name, a, b, _bn, rest = m.groups()
        params = dict(t.split("=", 1) for t in rest.split() if "=" in t)
        if "w" not in params or "l" not in params:
            raise GradientError(f"XR{name}: no w= or l=")
        rec = {"name": name, "line": line.strip(), "a": a.upper(), "b": b.upper(),
               "w": _um(params["w"], f"XR{name} w"), "l": _um(params["l"], f"XR{name} l"),
               "m": int(params.get("m", "1"))}
        if rec["m"] < 1:
            raise GradientError(f"XR{name}: m={rec['m']}")
        key = name.upper()
        if key.startswith("RS") and key[2:].isdigit():
            k = int(key[2:])
            if k in segs:
                raise GradientError(f"segment X{name} twice")
            segs[k] = rec
        elif key in ("RDN", "RDP"):
            dums[key] = rec
        else:
            raise GradientError(f"XR{name}: an rppd that is neither a segment nor a dummy")
    if sorted(segs) != list(range(taps - 1)):
        miss = sorted(set(range(taps - 1)) - set(segs))
        extra = sorted(set(segs) - set(range(taps - 1)))
        raise GradientError(f"string of {taps} taps: segments missing {miss[:5]}, extra {extra[:5]}")
    for k, s in segs.items():
        if (s["a"], s["b"]) != (tap_net(k, taps), tap_net(k + 1, taps)):
            raise GradientError(f"segment X{s['name']} on {s['a']}..{s['b']}, expected "
                                f"{tap_net(k, taps)}..{tap_net(k + 1, taps)}")
    for key, rail in (("RDN", "VREFN"), ("RDP", "VREFP")):
        if key not in dums:
            raise GradientError(f"dummy XR{key} missing")
        if (dums[key]["a"], dums[key]["b"]) != (rail, rail):
            raise GradientError(f"dummy XR{key} not on its rail {rail}")
    return {"segments": [segs[k] for k in range(taps - 1)], "dummies": [dums["RDN"], dums["RDP"]]}


def rppd_r(w, l, m=1, rsh=RSH_OHM_SQ["res_typ"], scale=0.0):
    """Kit rppd resistance (ohm) of a device of m fingers W x L (um), the body term scaled by
    (1 + scale): (Rsh*L*(1 + scale)/(W + 0.012) + 70/W) / m."""
    w, l, m, scale = (np.asarray(x, dtype=float) for x in (w, l, m, scale))
    return (rsh * l * (1.0 + scale) / (w + DW_UM) + HEAD_OHM_UM / w) / m


def body_fraction(w, l, rsh=RSH_OHM_SQ["res_typ"]):
    body = rsh * l / (w + DW_UM)
    return float(body / (body + HEAD_OHM_UM / w))


def tap_voltages(r, vrefn, vrefp):
    """Tap voltages t0..t(N-1) of a string of series resistances r[0..N-2] from VREFN (t0) to
    VREFP (t(N-1))."""
    a = np.asarray(r, dtype=float)
    if a.ndim != 1 or a.size < 1 or not np.all(np.isfinite(a)) or not np.all(a > 0):
        raise GradientError("segment resistances: need a 1-D list of positive finite values")
    c = np.concatenate([[0.0], np.cumsum(a)])
    return vrefn + (vrefp - vrefn) * c / c[-1]


def figures(v):
    """INL and DNL (spec definitions, ladder.measure) of tap voltages v."""
    inl, dnl = measure.inl(v), measure.dnl(v)
    return {"inl": inl, "dnl": dnl, "inl_lsb": measure.worst_abs(inl),
            "dnl_lsb": measure.worst_abs(dnl), "inl_at_tap": int(np.argmax(np.abs(inl))),
            "dnl_at_segment": int(np.argmax(np.abs(dnl)))}


def numpy_case(string, pos, kind, ptp, vrefn, vrefp, rsh=RSH_OHM_SQ["res_typ"]):
    """The string's tap voltages and figures with segment k's body scaled by field(pos)[k]."""
    segs = string["segments"]
    p = check_positions(pos, len(segs))
    f = field(p, kind, ptp)
    r = rppd_r([s["w"] for s in segs], [s["l"] for s in segs], [s["m"] for s in segs], rsh, f)
    v = tap_voltages(r, vrefn, vrefp)
    out = figures(v)
    out.update(field=f, r=r, v=v)
    return out


# ---- ngspice deck, run, parse ------------------------------------------------------------------

def string_lines(string, f):
    """The deck's string: each segment's own netlist line with l = L*(1 + f_k) (the line
    unchanged where f_k is 0), then the dummies unchanged."""
    segs = string["segments"]
    f = np.asarray(f, dtype=float)
    if f.shape != (len(segs),) or not np.all(np.isfinite(f)) or not np.all(f > -1):
        raise GradientError(f"field: expected {len(segs)} finite values above -1")
    out = []
    for s, fk in zip(segs, f):
        if fk == 0.0:
            out.append(s["line"])
            continue
        new = f"l={s['l'] * (1.0 + fk):.12g}u"
        line, n = re.subn(r"(?<=\s)l=\S+", new, s["line"], count=1, flags=re.I)
        if n != 1:
            raise GradientError(f"XR{s['name']}: no l= to scale")
        out.append(line)
    out += [d["line"] for d in string["dummies"]]
    return out


def print_names(taps):
    return ["v(vrefn)"] + [f"v(t{k})" for k in range(1, taps - 1)] + ["v(vrefp)", "i(vrefp)"]


def deck_values(run, taps, string, f, spec_values, description):
    names = print_names(taps)
    prints = [f"print {' '.join(names[i:i + 8])} >> {OUTFILE}" for i in range(0, len(names), 8)]
    return {"RUN": run, "DESCRIPTION": description, "MOS_SECTION": spec_values["mos"],
            "RES_SECTION": spec_values["res"], "TEMP_C": f"{spec_values['temp_c']:g}",
            "VREFN_V": f"{spec_values['vrefn_v']:g}", "VREFP_V": f"{spec_values['vrefp_v']:g}",
            "STRING": "\n".join(string_lines(string, f)), "PRINTS": "\n".join(prints),
            "OUTFILE": OUTFILE}


OUT_LINE = re.compile(r"^\s*([vi]\([a-z0-9_]+\))\s*=\s*(\S+)\s*$", re.I)


def parse_out(text, taps):
    """(tap voltages t0..t(N-1), current into the VREFP source) from a result file; refuses a
    missing, repeated, unparsable or non-finite value."""
    want = print_names(taps)
    got = {}
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        m = OUT_LINE.match(s)
        if not m:
            raise GradientError(f"result line not understood: {s[:80]!r}")
        name = m.group(1).lower()
        if name in got:
            raise GradientError(f"result: {name} twice")
        try:
            x = float(m.group(2))
        except ValueError:
            raise GradientError(f"result: {name} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(x):
            raise GradientError(f"result: {name} is not finite")
        got[name] = x
    missing = [n for n in want if n not in got]
    if missing:
        raise GradientError(f"result misses {len(missing)} values: {missing[:5]}")
    extra = sorted(set(got) - set(want))
    if extra:
        raise GradientError(f"result holds values of no tap: {extra[:5]}")
    return np.array([got[n] for n in want[:-1]]), got["i(vrefp)"]


def compare(np_fig, v_ng):
    """ngspice tap voltages against numpy's figures: the INL and DNL vectors, tap by tap, within
    max(TOL_REL * numpy's worst |INL| (|DNL|), TOL_ABS_LSB)."""
    ng = figures(v_ng)
    if len(ng["inl"]) != len(np_fig["inl"]):
        raise GradientError(f"ngspice gave {len(ng['inl'])} taps, numpy {len(np_fig['inl'])}")
    out = {"ngspice": ng}
    ok = True
    for key in ("inl", "dnl"):
        diff = float(np.max(np.abs(ng[key] - np_fig[key])))
        tol = max(TOL_REL * np_fig[f"{key}_lsb"], TOL_ABS_LSB)
        out[f"{key}_max_diff_lsb"] = diff
        out[f"{key}_tol_lsb"] = tol
        ok = ok and diff <= tol
    out["ok"] = bool(ok)
    return out


def kit_ngspice_dir():
    from . import benchrun
    return benchrun.kit_ngspice_dir()


def spec_values(spec_path=SPEC):
    """Corner tt's library sections, the temperature and the reference span (spec/ladder.yaml)."""
    from . import benchrun
    spec = benchrun.load_spec(spec_path)
    c = spec["corners"].get(CORNER)
    if not isinstance(c, dict) or "mos" not in c or "res" not in c:
        raise GradientError(f"{spec_path}: corners.{CORNER} is not {{mos, res}}")
    vn, vp = benchrun.reference(spec, SUPPLY_V)
    return {"mos": c["mos"], "res": c["res"], "temp_c": float(spec["temperature_c"]),
            "vrefn_v": vn, "vrefp_v": vp, "supply_v": SUPPLY_V}


def write_run(folder, ngdir, template, values):
    from . import benchrun
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = (Path(ngdir) / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* gradient: one thread\nset num_threads=1\n")
    (folder / DECK).write_text(benchrun.fill(template, values))
    return folder


def run_deck(folder, taps, timeout_s):
    """Run a filled folder; (tap voltages, i(vrefp), seconds). GradientError on any failure."""
    from . import benchrun
    t0 = time.monotonic()
    try:
        benchrun.run_ngspice(Path(folder), timeout_s, deck=DECK, done=DONE)
    except benchrun.BenchError as e:
        raise GradientError(f"{folder}: {e}") from None
    p = Path(folder) / OUTFILE
    if not p.is_file():
        raise GradientError(f"{folder}: no {OUTFILE}")
    v, i = parse_out(p.read_text(), taps)
    return v, i, time.monotonic() - t0


# ---- the bench ---------------------------------------------------------------------------------

def cases(gradients=GRADIENTS, orders=ORDERS, baseline=True):
    gs = ((ZERO,) if baseline else ()) + tuple(gradients)
    return [(o, g) for g in gs for o in orders]


def run_bench(taps, run_dir, ptp=DEFAULT_PTP, col_pitch=None, seg_pitch=None, netlist_text=None,
              spec_path=SPEC, jobs=1, timeout_s=120, gradients=GRADIENTS, orders=ORDERS,
              ngspice=True):
    """Every (order, gradient) case, numpy and (ngspice=True) ngspice; a dict for the JSON."""
    t_start = time.monotonic()
    nom = nominal_pitches()
    cp = nom["col_pitch_um"] if col_pitch is None else float(col_pitch)
    sp = nom["seg_pitch_um"] if seg_pitch is None else float(seg_pitch)
    sv = spec_values(spec_path)
    rsh = RSH_OHM_SQ.get(sv["res"])
    if rsh is None:
        raise GradientError(f"no kit sheet resistance for section {sv['res']}")
    src = "netlister.sim(design.build(taps, arch='tree2'))"
    if netlist_text is None:
        netlist_text = default_netlist(taps)
    else:
        src = "file"
    string = string_of(netlist_text, taps)
    seg0 = string["segments"][0]
    pos = {o: positions(taps, o, cp, sp) for o in orders}
    xc, yc, lx, ly = box(pos[orders[0]])
    recs = []
    for order, kind in cases(gradients, orders):
        npc = numpy_case(string, pos[order], kind, ptp, sv["vrefn_v"], sv["vrefp_v"], rsh)
        recs.append({"order": order, "gradient": kind, "np": npc, "field": npc["field"]})
    if ngspice:
        ngdir = kit_ngspice_dir()
        from . import benchrun
        benchrun.check_sections(ngdir, sv["mos"], sv["res"])
        template = TEMPLATE.read_text()
        run_dir = Path(run_dir)

        def one(rec):
            name = f"{rec['order']}_{rec['gradient']}"
            desc = (f"{taps} taps, order {rec['order']}, gradient {rec['gradient']}, "
                    f"{ptp * 100:g} % peak-to-peak across the box of segment centres, "
                    f"pitches {cp:g} x {sp:g} um")
            try:
                folder = write_run(run_dir / name, ngdir, template,
                                   deck_values(name, taps, string, rec["field"], sv, desc))
                v, i, dt = run_deck(folder, taps, timeout_s)
                cmp = compare(rec["np"], v)
                rec.update(status="ok" if cmp["ok"] else "disagree", cmp=cmp, i_vrefp_a=i,
                           run_s=dt, folder=str(folder))
            except (GradientError, ValueError, OSError) as e:
                rec.update(status="fail", error=str(e))
            return rec

        with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as ex:
            list(ex.map(one, recs))
    results = []
    for rec in recs:
        npc = rec["np"]
        r = {"order": rec["order"], "gradient": rec["gradient"],
             "field_range": [float(np.min(rec["field"])), float(np.max(rec["field"]))],
             "numpy": {"inl_lsb": npc["inl_lsb"], "dnl_lsb": npc["dnl_lsb"],
                       "inl_at_tap": npc["inl_at_tap"], "dnl_at_segment": npc["dnl_at_segment"]}}
        if ngspice:
            r["status"] = rec["status"]
            if "cmp" in rec:
                ng = rec["cmp"]["ngspice"]
                r["ngspice"] = {"inl_lsb": ng["inl_lsb"], "dnl_lsb": ng["dnl_lsb"],
                                "inl_at_tap": ng["inl_at_tap"], "dnl_at_segment": ng["dnl_at_segment"],
                                "i_vrefp_ua": -rec["i_vrefp_a"] * 1e6, "run_s": round(rec["run_s"], 3),
                                "run_folder": rec["folder"]}
                r["agreement"] = {k: rec["cmp"][k] for k in ("inl_max_diff_lsb", "inl_tol_lsb",
                                                             "dnl_max_diff_lsb", "dnl_tol_lsb", "ok")}
            else:
                r["error"] = rec.get("error")
        results.append(r)
    return {
        "taps": taps, "arch": "tree2", "ptp": ptp, "gradients": list(gradients), "orders": list(orders),
        "col_pitch_um": cp, "seg_pitch_um": sp,
        "pitches": "nominal (gradient.nominal_pitches)" if (cp, sp) == (nom["col_pitch_um"], nom["seg_pitch_um"])
        else "given",
        "box_um": {"x_centre": xc, "y_centre": yc, "x_span": lx, "y_span": ly},
        "segment": {"w_um": seg0["w"], "l_um": seg0["l"], "m": seg0["m"], "rsh_ohm_sq": rsh,
                    "r_ohm": float(rppd_r(seg0["w"], seg0["l"], seg0["m"], rsh)),
                    "body_fraction": body_fraction(seg0["w"], seg0["l"], rsh)},
        "corner": CORNER, "mos_section": sv["mos"], "res_section": sv["res"], "temp_c": sv["temp_c"],
        "vrefn_v": sv["vrefn_v"], "vrefp_v": sv["vrefp_v"],
        "netlist": {"source": src, "sha256": hashlib.sha256(netlist_text.encode()).hexdigest()},
        "tolerance": {"rel": TOL_REL, "abs_lsb": TOL_ABS_LSB,
                      "rule": "per tap, |ngspice - numpy| <= max(rel * numpy worst, abs)"},
        "ngspice_run": bool(ngspice),
        "results": results,
        "wall_s": round(time.monotonic() - t_start, 3),
    }


def all_ok(res):
    return res["ngspice_run"] and all(r.get("status") == "ok" for r in res["results"])


def _get(res, order, kind):
    for r in res["results"]:
        if r["order"] == order and r["gradient"] == kind:
            return r
    return None


def verdict(res):
    """Per gradient the order of smaller worst |INL| (numpy; None for a tie), and overall the
    order whose worst |INL| over the gradients is smaller, with its figures."""
    per = {}
    for g in res["gradients"]:
        a, b = (_get(res, o, g)["numpy"]["inl_lsb"] for o in res["orders"])
        per[g] = None if abs(a - b) <= TIE_LSB else res["orders"][0 if a < b else 1]
    worst = {}
    for o in res["orders"]:
        vals = [(_get(res, o, g)["numpy"]["inl_lsb"], g) for g in res["gradients"]]
        worst[o] = max(vals)
    o0, o1 = res["orders"]
    overall = None if abs(worst[o0][0] - worst[o1][0]) <= TIE_LSB else min(worst, key=lambda o: worst[o][0])
    return {"per_gradient": per, "worst": {o: {"inl_lsb": w[0], "gradient": w[1]} for o, w in worst.items()},
            "overall": overall}


GRAD_TEXT = {"linear_x": "linear x", "linear_y": "linear y", "diagonal": "diagonal",
             "quadratic": "quadratic bowl", ZERO: "none (baseline)"}

# the mechanism behind each (gradient, winner) the floorplan's geometry predicts; a result the
# geometry does not predict gets no mechanism sentence, only the numbers
WHY = {
    ("linear_x", "interleaved"): "interleaving puts consecutive groups in mirrored columns, so a "
                                 "ramp across the columns cancels pair by pair instead of adding up "
                                 "along the string",
    ("diagonal", "interleaved"): None,     # shares the x sentence (the box is wide: mostly x)
    ("quadratic", "serpentine"): "the bowl is symmetric about the middle column: the serpentine "
                                 "order walks it down and up again so the error returns to zero "
                                 "mid-string, while interleaving steps in from both edges towards "
                                 "the centre and turns the bowl into a ramp along the string",
    ("linear_y", None): "a y gradient sees both orders alike, since the order only moves groups "
                        "between columns and every column runs the same slots",
}


def _join(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def why_sentences(res, v):
    """Two sentences: who wins (numbers), and why (the geometry's mechanisms the results show)."""
    f = lambda x: f"{x:.3g}"
    o0, o1 = res["orders"]
    w = v["worst"]
    per = v["per_gradient"]
    pp = f"{res['ptp'] * 100:g} %"
    if v["overall"] is None:
        s1 = (f"Neither order wins: both reach a worst |INL| of {f(w[o0]['inl_lsb'])} LSB over the four "
              f"gradients at {pp} peak-to-peak.")
    else:
        win = v["overall"]
        lose = o1 if win == o0 else o0
        margin = (w[lose]["inl_lsb"] / w[win]["inl_lsb"] - 1) * 100
        wins = [GRAD_TEXT[g] for g, o in per.items() if o == win]
        loses = [GRAD_TEXT[g] for g, o in per.items() if o == lose]
        ties = [GRAD_TEXT[g] for g, o in per.items() if o is None]
        s1 = (f"The {win} order wins on the worst case over the four gradients at {pp} peak-to-peak, "
              f"{f(w[win]['inl_lsb'])} LSB ({GRAD_TEXT[w[win]['gradient']]}) against "
              f"{f(w[lose]['inl_lsb'])} LSB for {lose} ({GRAD_TEXT[w[lose]['gradient']]}), a margin of "
              f"{margin:.0f} %"
              + (f", although {lose} is better on {_join(loses)}" if loses else "")
              + (f" ({win} on {_join(wins)})" if wins and loses else (f", better on {_join(wins)}" if wins else ""))
              + (f" and {_join(ties)} is equal for both" if ties else "") + ".")
    parts = []
    if per.get("linear_x") == "interleaved":
        parts.append(WHY[("linear_x", "interleaved")]
                     + (" (the diagonal of a box this wide is mostly x)" if per.get("diagonal") == "interleaved" else ""))
    if per.get("quadratic") == "serpentine":
        parts.append(WHY[("quadratic", "serpentine")])
    if "linear_y" in per and per["linear_y"] is None:
        parts.append(WHY[("linear_y", None)])
    if parts:
        s2 = "Why: " + "; ".join(parts) + "."
    else:
        s2 = "The floorplan's geometry predicts none of these outcomes; see the table."
    return s1, s2


def report_md(res, command, date):
    v = verdict(res)
    s1, s2 = why_sentences(res, v)
    seg = res["segment"]
    lines = [
        f"# Gradient bench: segment order against a sheet-resistance gradient ({res['taps']} taps, arch tree2)",
        "",
        f"Made by `{command}` on {date}" + (f" (numpy and ngspice, {res['wall_s']:.1f} s)." if res["ngspice_run"]
                                              else " (numpy only)."),
        "",
        f"The string alone ({res['taps'] - 1} segments of {seg['m']} x rppd {seg['w_um']:g} x {seg['l_um']:g} um, "
        f"{seg['r_ohm']:.4g} ohm each, body {seg['body_fraction'] * 100:.1f} % of it; the two dummies), "
        f"VREFN {res['vrefn_v']:g} V, VREFP {res['vrefp_v']:g} V, {res['corner']} ({res['mos_section']}, "
        f"{res['res_section']}), {res['temp_c']:g} C. Each segment's sheet resistance is changed by the field at its "
        f"centre (ladder/floorplan.py segment_positions, column pitch {res['col_pitch_um']:g} um, segment pitch "
        f"{res['seg_pitch_um']:g} um: {res['pitches']}; box of centres {res['box_um']['x_span']:.4g} x "
        f"{res['box_um']['y_span']:.4g} um), {res['ptp'] * 100:g} % peak-to-peak across that box: linear along x, "
        "along y, along the box's diagonal, and a bowl (r^2 from the box's centre). numpy: kit rppd formula, body "
        "term scaled; ngspice: the netlist's own rppd lines with l = L(1 + f), `op`. INL and DNL by the "
        "specification's definitions (endpoint fit), worst over taps, in LSB.",
        "",
        "| gradient | order | worst INL numpy | worst INL ngspice | worst DNL numpy | worst DNL ngspice | numpy vs ngspice |",
        "|---|---|---|---|---|---|---|",
    ]
    for r in res["results"]:
        n = r["numpy"]
        if "ngspice" in r:
            g = r["ngspice"]
            a = r["agreement"]
            agree = (f"{'agree' if a['ok'] else 'DISAGREE'} (INL diff {a['inl_max_diff_lsb']:.1e} / tol "
                     f"{a['inl_tol_lsb']:.1e})")
            gi, gd = f"{g['inl_lsb']:.4g}", f"{g['dnl_lsb']:.4g}"
        elif res["ngspice_run"]:
            gi = gd = "FAIL"
            agree = r.get("error", "")[:80]
        else:
            gi = gd = "not run"
            agree = "not run"
        lines.append(f"| {GRAD_TEXT[r['gradient']]} | {r['order']} | {n['inl_lsb']:.4g} | {gi} | "
                     f"{n['dnl_lsb']:.4g} | {gd} | {agree} |")
    lines += ["", "## Which order wins", "", s1 + " " + s2, ""]
    if res["ngspice_run"]:
        ok = all_ok(res)
        note = (f"numpy against ngspice: {'every run ended and agreed' if ok else 'NOT every run ended and agreed'} "
                f"(per tap, within max({res['tolerance']['rel'] * 100:g} % of numpy's worst figure, "
                f"{res['tolerance']['abs_lsb']:g} LSB)).")
        base = [r for r in res["results"] if r["gradient"] == ZERO and "ngspice" in r]
        grad = [r for r in res["results"] if r["gradient"] != ZERO and "agreement" in r]
        if base and grad:
            b = max(r["ngspice"]["inl_lsb"] for r in base)
            d = max(r["agreement"]["inl_max_diff_lsb"] for r in grad)
            note += (f" With no gradient ngspice's string shows {b:.2g} LSB of INL (numpy: 0)"
                     + (f", and that floor is the largest difference over the gradients ({d:.2g} LSB)."
                        if d <= 1.1 * b else f"; the largest difference over the gradients is {d:.2g} LSB."))
            cur = [r["ngspice"]["i_vrefp_ua"] for r in base]
            note += f" String current {cur[0]:.4g} uA."
        lines += [note, "", f"Netlist: {res['netlist']['source']}, sha256 {res['netlist']['sha256'][:16]}.", ""]
    return "\n".join(lines)


def to_json(res, command, date):
    out = dict(res)
    out["command"] = command
    out["date"] = date
    out["verdict"] = verdict(res)
    out["sentences"] = list(why_sentences(res, out["verdict"]))
    out["all_ok"] = all_ok(res)
    return out


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="ladder.gradient", description=__doc__.split("\n")[0])
    ap.add_argument("--taps", type=int, required=True, help="16, 64 or 256")
    ap.add_argument("--report", help="markdown report to write")
    ap.add_argument("--json", help="JSON record to write")
    ap.add_argument("--run-dir", help="folder of the ngspice run folders (required unless --numpy-only)")
    ap.add_argument("--ptp-pct", type=float, default=DEFAULT_PTP * 100, help="peak-to-peak across the box, %% (default 1)")
    nom = nominal_pitches()
    ap.add_argument("--col-pitch", type=float, default=nom["col_pitch_um"], help="column pitch, um (default: nominal)")
    ap.add_argument("--seg-pitch", type=float, default=nom["seg_pitch_um"], help="segment pitch, um (default: nominal)")
    ap.add_argument("--netlist", help="a compiled ladder<N>.sim.spice (default: the tree2 design's, in memory)")
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time (default 1)")
    ap.add_argument("--timeout", type=float, default=120.0, help="seconds an ngspice run may take")
    ap.add_argument("--numpy-only", action="store_true", help="no ngspice")
    a = ap.parse_args(argv)
    from . import ALLOWED_TAPS
    if a.taps not in ALLOWED_TAPS:
        print(f"ladder.gradient: error: --taps {a.taps}: give one of {ALLOWED_TAPS}", file=sys.stderr)
        return 2
    if not a.numpy_only and not a.run_dir:
        print("ladder.gradient: error: give --run-dir (or --numpy-only)", file=sys.stderr)
        return 2
    try:
        text = Path(a.netlist).read_text() if a.netlist else None
        res = run_bench(a.taps, a.run_dir, a.ptp_pct / 100.0, a.col_pitch, a.seg_pitch, text, a.spec,
                        a.jobs, a.timeout, ngspice=not a.numpy_only)
    except (GradientError, OSError) as e:
        print(f"ladder.gradient: error: {e}", file=sys.stderr)
        return 2
    except Exception as e:   # a refused spec or kit (benchrun.BenchError)
        if type(e).__name__ == "BenchError":
            print(f"ladder.gradient: error: {e}", file=sys.stderr)
            return 2
        raise
    command = "python -m ladder.gradient " + shlex.join(argv)
    date = datetime.date.today().isoformat()
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(report_md(res, command, date))
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(to_json(res, command, date), indent=1) + "\n")
    for r in res["results"]:
        n = r["numpy"]
        ng = r.get("ngspice")
        print(f"{r['order']:12s} {r['gradient']:10s} INL {n['inl_lsb']:.4g} DNL {n['dnl_lsb']:.4g} LSB"
              + (f" | ngspice INL {ng['inl_lsb']:.4g} DNL {ng['dnl_lsb']:.4g} ({r['status']}, {ng['run_s']:.2f} s)"
                 if ng else (f" | ngspice {r['status']}: {r.get('error')}" if res["ngspice_run"] else "")))
    if res["ngspice_run"] and not all_ok(res):
        print("ladder.gradient: not every ngspice run ended and agreed with numpy", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
