"""Area cross-check of a compiled ladder: the GDS bounding box against the LEF SIZE, the compiler's
area row (results/area.json) and an independent figure, the sum of the leaf footprints.

  python -m ladder.area --out build/ladderN --json build/ladderN/results/area_check.json

Reads, from the build folder OUT: design.json (the devices and their leaves), <cell>.gds (gdstk,
bounding box of the top cell <cell>), <cell>.lef (ladder.views.lef.read_size) and
results/area.json (the figure speccheck's area row reads); and the leaf footprints as drawn,
tests/cases/leaf_footprints.json (ladder/footprints.py; --footprints for another copy).

Footprint sum: every leaf instance of the design, from design.json:
  * rppd_segment, dummy_segment (model rppd, m fingers): m x bbox width x contact-to-contact
    length (neighbouring segments share a head, so the length along the string is the
    contact pitch, not the PCell's height);
  * tap_switch (one sg13_lv_nmos MTN<tag> and one sg13_lv_pmos MTP<tag>): the transmission-gate
    core's bbox at (wn, wp);
  * inverter (MIN<tag>, MIP<tag>): the inverter core's bbox at (wn, wp).
Each size is taken from the table where it holds that size ("table"); else from the linear rule
the drawing code follows and the table shows ("formula"): rppd width = W + (width - w) and
contact pitch = L + (pitch_cc - l), both offsets the same on every rppd row; the gate cores'
width fixed at a given L and height = max(wn, wp) + (height - max(wn, wp)), the offset the same on
every tg row (the inverter core, one drawn size, uses its own offset: the two cores are drawn by
the same pair_frame/mos code). A rule the table does not bear out, another L, or a leaf with no
footprint (e.g. the tree2 arch's onehot_decoder) is refused as bad input: nothing is guessed.
The sum leaves out every gap, route, track and the guard ring, so it is a lower bound.

Verdict (exit 1 when any fails):
  * GDS bbox area and LEF SIZE area within REL_TOL (1e-6) of each other, relative to the larger;
    also width and height each (a transposed SIZE keeps the area);
  * results/area.json area_mm2 within REL_TOL of the GDS bbox area, for the same tap count;
  * footprint sum <= GDS area (the lower bound);
  * ratio GDS area / footprint sum inside the band RATIO_BAND[arch] = (k_lo, k_hi), measured on
    the compiled designs (see RATIO_BAND): a factor of 2 in either the bbox or the footprint sum,
    either way, falls outside.
Bad input (exit 2, no JSON written): a missing or garbled design.json, GDS, LEF, area.json or
footprint table, a device the leaves cannot account for, an arch with no measured band.
The JSON of an earlier run is removed first.
"""
import argparse
import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FOOTPRINTS = os.path.join(ROOT, "tests", "cases", "leaf_footprints.json")

REL_TOL = 1e-6          # GDS bbox vs LEF SIZE vs area.json (LEF writes 3 decimals of a 1 nm grid: exact)
RULE_TOL = 1e-6         # how exactly the table must bear out a linear rule (um)
SIZE_TOL = 1e-9         # a size "in the table" (um)

# GDS area / footprint sum, measured on the compiled binary design (2026-12-18, this tree):
#   16 taps 2.847, 64 taps 2.940, 256 taps 3.274 (see the module's report / README).
# A factor 2 moves the ratio to 1.42..1.64 (bbox halved or footprints doubled) or 5.69..6.55
# (bbox doubled or footprints halved). k_lo = 2.0 lies between 1.64 and the lowest measured
# 2.847 (1.22x and 1.42x away), k_hi = 4.5 between the highest measured 3.274 and 5.69 (1.37x and
# 1.27x away). Other archs: no layout measured yet, so no band (refused, not guessed).
RATIO_BAND = {"binary": (2.0, 4.5)}

# leaf -> (nmos name prefix, pmos name prefix) of its transistor pair
PAIRS = {"tap_switch": ("MTN", "MTP"), "inverter": ("MIN", "MIP")}
RPPD_LEAVES = ("rppd_segment", "dummy_segment")


class AreaInputError(ValueError):
    """An input is missing, garbled or cannot be accounted for: the check cannot be made."""


def _num(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise AreaInputError(f"{what}: not a finite number ({x!r})")
    return float(x)


def _pos(x, what):
    v = _num(x, what)
    if v <= 0:
        raise AreaInputError(f"{what}: not positive ({x!r})")
    return v


def rel_diff(a, b):
    """|a - b| relative to the larger of the two (symmetric in a and b)."""
    return abs(a - b) / max(abs(a), abs(b))


# ---- inputs ----------------------------------------------------------------------------------

def load_json(path, what):
    if not os.path.isfile(path):
        raise AreaInputError(f"{what} missing: {path}")
    try:
        with open(path) as fh:
            return json.load(fh)
    except (ValueError, UnicodeDecodeError) as e:
        raise AreaInputError(f"{what} garbled ({path}): {e}")


def load_design(out):
    d = load_json(os.path.join(out, "design.json"), "design.json")
    if not isinstance(d, dict):
        raise AreaInputError("design.json garbled: not an object")
    for k in ("taps", "cell", "arch", "devices"):
        if k not in d:
            raise AreaInputError(f"design.json garbled: no {k}")
    if not isinstance(d["devices"], list) or not d["devices"]:
        raise AreaInputError("design.json garbled: no devices")
    if not isinstance(d["cell"], str) or not d["cell"]:
        raise AreaInputError("design.json garbled: cell is not a name")
    return d


def load_footprints(path):
    f = load_json(path, "leaf footprint table")
    if not isinstance(f, dict):
        raise AreaInputError(f"leaf footprint table garbled ({path}): not an object")
    for key in ("rppd", "tg", "inverter"):
        if not f.get(key):
            raise AreaInputError(f"leaf footprint table garbled ({path}): no {key} section")
    rows = {"rppd": [], "tg": [], "inverter": []}
    try:
        for r in f["rppd"]:
            rows["rppd"].append({k: _pos(r[k], f"rppd row {k}") for k in ("w", "l", "width", "pitch_cc")})
        for r in f["tg"]:
            rows["tg"].append({k: _pos(r[k], f"tg row {k}") for k in ("wn", "wp", "l", "width", "height")})
        inv = f["inverter"]
        for r in (inv if isinstance(inv, list) else [inv]):
            rows["inverter"].append({k: _pos(r[k], f"inverter row {k}") for k in ("wn", "wp", "l", "width", "height")})
    except (KeyError, TypeError) as e:
        raise AreaInputError(f"leaf footprint table garbled ({path}): row without {e}")
    return rows


def gds_bbox(path, top):
    """(x0, y0, x1, y1) of cell `top` in um (gdstk, the same reading as the LEF writer's)."""
    import gdstk
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise AreaInputError(f"GDS missing or empty: {path}")
    try:
        lib = gdstk.read_gds(path, unit=1e-6)
    except Exception as e:                      # gdstk raises plain errors on a bad stream
        raise AreaInputError(f"GDS unreadable ({path}): {e}")
    cell = next((c for c in lib.top_level() if c.name == top), None)
    if cell is None:
        raise AreaInputError(f"GDS {path}: no top cell {top}")
    bb = cell.bounding_box()
    if bb is None:
        raise AreaInputError(f"GDS {path}: cell {top} is empty")
    (x0, y0), (x1, y1) = bb
    if not (x1 > x0 and y1 > y0):
        raise AreaInputError(f"GDS {path}: cell {top} has a degenerate bounding box")
    return float(x0), float(y0), float(x1), float(y1)


def lef_size(path):
    from .views import lef
    if not os.path.isfile(path):
        raise AreaInputError(f"LEF missing: {path}")
    try:
        w, h = lef.read_size(path)
    except (lef.LefError, UnicodeDecodeError) as e:
        raise AreaInputError(f"LEF garbled: {e}")
    return _pos(w, "LEF SIZE width"), _pos(h, "LEF SIZE height")


def load_area_json(path, taps):
    a = load_json(path, "compiler's area record (results/area.json)")
    try:
        v = _pos(a["area_mm2"], "area.json area_mm2")
        t = a["taps"]
    except (KeyError, TypeError) as e:
        raise AreaInputError(f"area.json garbled: no {e}")
    if t != taps:
        raise AreaInputError(f"area.json is for {t!r} taps, design.json for {taps!r}")
    return v


# ---- footprints ------------------------------------------------------------------------------

def _const(vals, what):
    """The one value all of vals share (within RULE_TOL), else the rule does not hold."""
    if not vals:
        raise AreaInputError(f"no rows for {what}")
    if max(vals) - min(vals) > RULE_TOL:
        raise AreaInputError(f"the footprint table does not bear out {what} "
                             f"(offsets {min(vals):g}..{max(vals):g}): refused, not guessed")
    return vals[0]


def rppd_fp(rows, w, l):
    """(width, contact pitch, source) of one rppd finger of W x L."""
    for r in rows["rppd"]:
        if abs(r["w"] - w) < SIZE_TOL and abs(r["l"] - l) < SIZE_TOL:
            return r["width"], r["pitch_cc"], "table"
    cw = _const([r["width"] - r["w"] for r in rows["rppd"]], "rppd width = W + const")
    cp = _const([r["pitch_cc"] - r["l"] for r in rows["rppd"]], "rppd pitch = L + const")
    return w + cw, l + cp, f"formula (width = W + {cw:g}, pitch = L + {cp:g})"


def core_fp(rows, kind, wn, wp, l):
    """(width, height, source) of a gate core ('tg' or 'inverter') at (wn, wp, l)."""
    for r in rows[kind]:
        if abs(r["wn"] - wn) < SIZE_TOL and abs(r["wp"] - wp) < SIZE_TOL and abs(r["l"] - l) < SIZE_TOL:
            return r["width"], r["height"], "table"
    at_l = [r for r in rows[kind] if abs(r["l"] - l) < SIZE_TOL]
    if not at_l:
        raise AreaInputError(f"{kind} core at L = {l:g} um: no drawn size at that L in the footprint "
                             f"table (the core's width depends on L): refused, not guessed")
    cw = _const([r["width"] for r in at_l], f"{kind} width fixed at L = {l:g}")
    # the height offset: from the tg rows (many sizes) where they exist at this L; the inverter's own
    tg_l = [r for r in rows["tg"] if abs(r["l"] - l) < SIZE_TOL]
    _const([r["height"] - max(r["wn"], r["wp"]) for r in tg_l], "tg height = max(wn, wp) + const")
    ch = _const([r["height"] - max(r["wn"], r["wp"]) for r in at_l], f"{kind} height = max(wn, wp) + const")
    return cw, max(wn, wp) + ch, f"formula (width {cw:g}, height = max(wn, wp) + {ch:g})"


def leaf_instances(devices):
    """[(leaf, key, m)] one entry a leaf instance: rppd leaves ('rppd', w, l) with m fingers;
    transistor pairs ('tg'|'inverter', wn, wp, l). Refuses devices it cannot account for."""
    out, pairs = [], {}
    for i, dv in enumerate(devices):
        if not isinstance(dv, dict):
            raise AreaInputError(f"design.json device {i}: not an object")
        try:
            name, model, leaf = dv["name"], dv["model"], dv["leaf"]
            w, l = _pos(dv["w"], f"{dv['name']} w"), _pos(dv["l"], f"{dv['name']} l")
        except KeyError as e:
            raise AreaInputError(f"design.json device {i}: no {e}")
        m = dv.get("m", 1)
        if isinstance(m, bool) or not isinstance(m, int) or m < 1:
            raise AreaInputError(f"design.json device {name}: m {m!r} is not a finger count")
        if leaf in RPPD_LEAVES:
            if model != "rppd":
                raise AreaInputError(f"device {name}: leaf {leaf} but model {model}")
            out.append((leaf, ("rppd", w, l), m))
        elif leaf in PAIRS:
            if m != 1:
                raise AreaInputError(f"device {name}: leaf {leaf} with m = {m}: no footprint for fingers")
            pn, pp = PAIRS[leaf]
            want = {pn: "sg13_lv_nmos", pp: "sg13_lv_pmos"}
            pre = name[:3]
            if pre not in want or model != want[pre]:
                raise AreaInputError(f"device {name} ({model}) of leaf {leaf}: not named {pn}<tag> "
                                     f"(sg13_lv_nmos) or {pp}<tag> (sg13_lv_pmos)")
            side = pairs.setdefault((leaf, name[3:]), {})
            if pre in side:
                raise AreaInputError(f"device {name}: leaf {leaf} {name[3:]} has two {pre} devices")
            side[pre] = (w, l)
        else:
            raise AreaInputError(f"device {name}: leaf {leaf!r} has no footprint in the leaf footprint "
                                 f"table (known: {', '.join(RPPD_LEAVES + tuple(PAIRS))}); add it to "
                                 f"ladder/footprints.py and tests/cases/leaf_footprints.json")
    for (leaf, tag), side in sorted(pairs.items()):
        pn, pp = PAIRS[leaf]
        if set(side) != {pn, pp}:
            raise AreaInputError(f"leaf {leaf} {tag}: needs {pn}{tag} and {pp}{tag}, has {sorted(side)}")
        (wn, ln), (wp, lp) = side[pn], side[pp]
        if abs(ln - lp) > SIZE_TOL:
            raise AreaInputError(f"leaf {leaf} {tag}: unequal L ({ln:g}, {lp:g})")
        out.append((leaf, ("tg" if leaf == "tap_switch" else "inverter", wn, wp, ln), 1))
    return out


def footprint_sum(devices, rows):
    """(total um2, [per leaf and size: leaf, size, count, each_um2, total_um2, source])."""
    groups = {}
    for leaf, key, m in leaf_instances(devices):
        groups[(leaf, key, m)] = groups.get((leaf, key, m), 0) + 1
    parts, total = [], 0.0
    for (leaf, key, m), n in sorted(groups.items(), key=str):
        if key[0] == "rppd":
            w, p, src = rppd_fp(rows, key[1], key[2])
            each = m * w * p
            size = dict(w=key[1], l=key[2], m=m, fp_width=round(w, 4), fp_pitch=round(p, 4))
        else:
            w, h, src = core_fp(rows, key[0], key[1], key[2], key[3])
            each = w * h
            size = dict(wn=key[1], wp=key[2], l=key[3], fp_width=round(w, 4), fp_height=round(h, 4))
        parts.append(dict(leaf=leaf, size=size, count=n, each_um2=round(each, 6),
                          total_um2=round(each * n, 4), source=src))
        total += each * n
    return total, parts


# ---- verdict ---------------------------------------------------------------------------------

def judge(gds_wh, lef_wh, area_json_um2, fp_um2, band, rel_tol=REL_TOL):
    """[check dicts] and the list of failure reasons; areas in um2, (w, h) in um."""
    gw, gh = gds_wh
    lw, lh = lef_wh
    ga, la = gw * gh, lw * lh
    k_lo, k_hi = band
    ratio = ga / fp_um2
    checks = [
        dict(name="gds_vs_lef_area", value=rel_diff(ga, la), limit=rel_tol,
             ok=rel_diff(ga, la) <= rel_tol, what=f"GDS bbox {ga:.4f} um2 vs LEF SIZE {la:.4f} um2"),
        dict(name="gds_vs_lef_width", value=rel_diff(gw, lw), limit=rel_tol,
             ok=rel_diff(gw, lw) <= rel_tol, what=f"GDS width {gw:.4f} um vs LEF {lw:.4f} um"),
        dict(name="gds_vs_lef_height", value=rel_diff(gh, lh), limit=rel_tol,
             ok=rel_diff(gh, lh) <= rel_tol, what=f"GDS height {gh:.4f} um vs LEF {lh:.4f} um"),
        dict(name="gds_vs_area_json", value=rel_diff(ga, area_json_um2), limit=rel_tol,
             ok=rel_diff(ga, area_json_um2) <= rel_tol,
             what=f"GDS bbox {ga:.4f} um2 vs results/area.json {area_json_um2:.4f} um2"),
        dict(name="footprint_le_gds", value=fp_um2 / ga, limit=1.0, ok=fp_um2 <= ga,
             what=f"footprint sum {fp_um2:.4f} um2 vs GDS bbox {ga:.4f} um2 (a lower bound)"),
        dict(name="ratio_ge_k_lo", value=ratio, limit=k_lo, ok=ratio >= k_lo,
             what=f"GDS / footprint sum {ratio:.4f} >= {k_lo:g}"),
        dict(name="ratio_le_k_hi", value=ratio, limit=k_hi, ok=ratio <= k_hi,
             what=f"GDS / footprint sum {ratio:.4f} <= {k_hi:g}"),
    ]
    reasons = [c["what"] + (f": relative difference {c['value']:.3g} > {c['limit']:g}"
                            if c["name"].startswith("gds_vs") else ": fails")
               for c in checks if not c["ok"]]
    return checks, reasons


def check(out, footprints=FOOTPRINTS):
    """The record of one build folder; raises AreaInputError on bad input."""
    if not os.path.isdir(out):
        raise AreaInputError(f"build folder missing: {out}")
    d = load_design(out)
    cell, taps, arch = d["cell"], d["taps"], d["arch"]
    if arch not in RATIO_BAND:
        raise AreaInputError(f"arch {arch!r}: no measured GDS / footprint band (RATIO_BAND has "
                             f"{sorted(RATIO_BAND)}); measure its layout and add one")
    rows = load_footprints(footprints)
    fp, parts = footprint_sum(d["devices"], rows)
    x0, y0, x1, y1 = gds_bbox(os.path.join(out, f"{cell}.gds"), cell)
    lw, lh = lef_size(os.path.join(out, f"{cell}.lef"))
    aj = load_area_json(os.path.join(out, "results", "area.json"), taps) * 1e6
    gw, gh = x1 - x0, y1 - y0
    checks, reasons = judge((gw, gh), (lw, lh), aj, fp, RATIO_BAND[arch])
    return dict(taps=taps, cell=cell, arch=arch,
                gds=dict(file=f"{cell}.gds", bbox=[x0, y0, x1, y1], width_um=gw, height_um=gh,
                         area_um2=gw * gh, area_mm2=gw * gh * 1e-6),
                lef=dict(file=f"{cell}.lef", width_um=lw, height_um=lh, area_um2=lw * lh),
                area_json=dict(file="results/area.json", area_um2=aj),
                footprint=dict(table=os.path.relpath(footprints, ROOT) if footprints.startswith(ROOT) else footprints,
                               sum_um2=fp, parts=parts,
                               note="leaf bboxes only (rppd: width x contact pitch x m): no gaps, "
                                    "routing, tracks or guard ring; a lower bound"),
                ratio=gw * gh / fp, band=dict(k_lo=RATIO_BAND[arch][0], k_hi=RATIO_BAND[arch][1]),
                rel_tol=REL_TOL, checks=checks, verdict="pass" if not reasons else "fail", reasons=reasons)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True, help="build folder (build/ladderN)")
    ap.add_argument("--json", help="result file (e.g. build/ladderN/results/area_check.json)")
    ap.add_argument("--footprints", default=FOOTPRINTS, help="leaf footprint table")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)                   # no result of an earlier run may stand for this one
    try:
        r = check(a.out, a.footprints)
    except AreaInputError as e:
        print(f"AREA CHECK FAILED TO RUN: {e}", file=sys.stderr)
        return 2
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        with open(a.json, "w") as fh:
            json.dump(r, fh, indent=1)
    print(f"area {r['cell']}: GDS bbox {r['gds']['area_mm2']:.6f} mm2 ({r['gds']['width_um']:.3f} x "
          f"{r['gds']['height_um']:.3f} um), LEF SIZE {r['lef']['area_um2'] * 1e-6:.6f} mm2, "
          f"footprint sum {r['footprint']['sum_um2'] * 1e-6:.6f} mm2, ratio {r['ratio']:.3f} "
          f"(band {r['band']['k_lo']:g}..{r['band']['k_hi']:g}): {r['verdict'].upper()}")
    for p in r["footprint"]["parts"]:
        print(f"  {p['leaf']:14s} x{p['count']:5d}  {p['each_um2']:9.4f} um2 each  ({p['source']})")
    for why in r["reasons"]:
        print(f"  FAIL: {why}")
    return 0 if r["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
