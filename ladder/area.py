"""Area cross-check of a compiled ladder: the GDS bounding box against the LEF SIZE, the compiler's
area row (results/area.json) and an independent figure, the sum of the leaf footprints.

  python -m ladder.area --out build/ladderN --json build/ladderN/results/area_check.json
  python -m ladder.area --out build/tree2/ladderN --json build/tree2/ladderN/results/area_check.json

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
  * inverter (MIN<tag>, MIP<tag>): the inverter core's bbox at (wn, wp) (binary arch);
  * arch tree2 only: each decoder line (leaf onehot_decoder, its devices grouped by where level,
    channel, index: an n-input NAND MDN*/MDP* and its inverter MDIN*/MDIP*) and each address
    inverter (leaf inverter, where level "addr") is ONE cell of ladder/leaves/dec_cell.py (n = 0
    for the address inverter): the bbox of that cell at its device sizes from the table's
    dec_cell rows, drawn as the tiles draw it: the low decoder (dec_low) beside the array
    (tree2_side: VDD on Metal2, both ties), the high decoder and the address inverters in the
    foot's decoder row (tree2_foot: VDD on Metal3, NWell tie in every cell, the P+ tie in every
    other cell of the row, out_extra on the address inverters). Of the foot's N cells ceil(N/2)
    carry a P+ tie; which ones depends on the placement, so the sum gives them to the cells whose
    tie adds the least (a lower bound whatever the order). Table only: a decoder size or variant
    not in the table is refused (no formula).
Each size is taken from the table where it holds that size ("table"); else from the linear rule
the drawing code follows and the table shows ("formula"): rppd width = W + (width - w) and
contact pitch = L + (pitch_cc - l), both offsets the same on every rppd row; the gate cores'
width fixed at a given L and height = max(wn, wp) + (height - max(wn, wp)), the offset the same on
every tg row (the inverter core, one drawn size, uses its own offset: the two cores are drawn by
the same pair_frame/mos code). A rule the table does not bear out, another L, or a leaf with no
footprint in the arch (e.g. onehot_decoder in a binary design) is refused as bad input: nothing
is guessed.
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
DOG_W = 0.30            # a device narrower than this is drawn as a dog-bone (geom.is_dog) ...
DOG_DELTA = 0.06        # ... 2 x (0.37 - 0.34) um wider than a plain one (geom.act_w)
SIZE_TOL = 1e-9         # a size "in the table" (um)

# GDS area / footprint sum, measured on the compiled binary design (2026-12-18, this tree, after
# the pins were put on the platform's routing tracks: `python -m ladder compile --taps N` then
# `python -m ladder.area`): 16 taps 2.922, 64 taps 3.003, 256 taps 3.334 (README).
# A factor 2 moves the ratio to 1.461..1.667 (bbox halved or footprints doubled) or 5.845..6.668
# (bbox doubled or footprints halved). k_lo = 2.0 lies between 1.667 and the lowest measured
# 2.922 (1.20x and 1.46x away), k_hi = 4.5 between the highest measured 3.334 and 5.845 (1.35x and
# 1.30x away).
#
# Arch tree2, measured on the compiled tree2 design (python -m ladder compile --arch tree2; the
# decoder lines and address inverters counted as dec_cell footprints, 2026-12-18, this tree):
#   16 taps 3.485, 64 taps 2.974, 256 taps 2.552 (it falls with the tap count: the string and
# the level-1 switches fill the array as it grows, while at 16 taps the decoders, channels and
# gaps around a small array weigh most). A factor 2 moves the ratio to 1.276..1.742 (bbox halved
# or footprints doubled) or 5.104..6.970 (bbox doubled or footprints halved). So k_lo must lie in
# 1.742..2.552 and k_hi in 3.485..5.104; each is put near the geometric middle of its window,
# rounded: k_lo = 2.1 (1.21x above 1.742, 1.22x below the lowest measured 2.552), k_hi = 4.2
# (1.21x above the highest measured 3.485, 1.22x below 5.104). The window is narrower than the
# binary one (the tree2 ratios spread 1.37x over the three sizes, the binary 1.15x): the binary
# band (2.0, 4.5) would still catch a factor 2 but with as little as 1.13x of room (5.104 / 4.5),
# where this one leaves at least 1.21x on every side.
# Other archs: no layout measured, so no band (refused, not guessed).
RATIO_BAND = {"binary": (2.0, 4.5), "tree2": (2.1, 4.2)}

# leaf -> (nmos name prefix, pmos name prefix) of its transistor pair
PAIRS = {"tap_switch": ("MTN", "MTP"), "inverter": ("MIN", "MIP")}
RPPD_LEAVES = ("rppd_segment", "dummy_segment")
# the leaves each arch's layout draws, and how they are accounted: "rppd" (fingers), "pair" (a
# transistor-pair core: tg or inverter), "dec" (one dec_cell a decoder line / address inverter)
ARCH_LEAVES = {
    "binary": {"rppd_segment": "rppd", "dummy_segment": "rppd", "tap_switch": "pair", "inverter": "pair"},
    "tree2": {"rppd_segment": "rppd", "dummy_segment": "rppd", "tap_switch": "pair",
              "onehot_decoder": "dec", "inverter": "dec"},
}
# arch tree2's decoder cells as the tiles draw them (ladder/tiles/tree2_side.py, tree2_foot.py):
# where level -> (place, VDD rail layer, out_extra um); "side" cells carry both ties, "foot" cells
# the NWell tie always and the P+ tie in every other cell of the row
DEC_DRAWN = {"dec_low": ("side", "M2", 0.0), "dec_high": ("foot", "M3", 0.0), "addr": ("foot", "M3", 0.6)}
# device name prefixes of a decoder line (nand nmos, nand pmos, inverter nmos, inverter pmos) and
# of an address inverter (inverter nmos, pmos)
DEC_NAMES = {"nand": ("MDN", "MDP"), "inv": ("MDIN", "MDIP"), "addr": ("MIN", "MIP")}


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
        rows["dec_cell"] = [_dec_row(r) for r in f.get("dec_cell") or []]
    except (KeyError, TypeError) as e:
        raise AreaInputError(f"leaf footprint table garbled ({path}): row without {e}")
    return rows


def _dec_row(r):
    """One dec_cell row of the table (optional section: only arch tree2 needs it)."""
    n = r["n"]
    if isinstance(n, bool) or not isinstance(n, int) or n < 0:
        raise AreaInputError(f"dec_cell row n: not an input count ({n!r})")
    out = dict(n=n, vdd_layer=r["vdd_layer"])
    for k in ("ptie", "ntie"):
        if not isinstance(r[k], bool):
            raise AreaInputError(f"dec_cell row {k}: not true/false ({r[k]!r})")
        out[k] = r[k]
    for k in ("inv_wn", "inv_wp", "l", "width", "height"):
        out[k] = _pos(r[k], f"dec_cell row {k}")
    for k in ("nand_wn", "nand_wp"):
        out[k] = None if n == 0 else _pos(r[k], f"dec_cell row {k}")
    out["out_extra"] = _num(r["out_extra"], "dec_cell row out_extra")
    return out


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
    # a device narrower than a contacted Activ is drawn as a dog-bone, DOG_DELTA wider
    # (ladder.tiles.geom.act_w); the rule is the width less that, the same for every size
    ndog = lambda a, b: int(a < DOG_W - 1e-9) + int(b < DOG_W - 1e-9)
    base = _const([r["width"] - DOG_DELTA * ndog(r["wn"], r["wp"]) for r in at_l],
                  f"{kind} width fixed at L = {l:g} (+ {DOG_DELTA:g} a dog-bone device)")
    cw = round(base + DOG_DELTA * ndog(wn, wp), 4)
    # the height offset: from the tg rows (many sizes) where they exist at this L; the inverter's own
    # (a core whose two devices are both dog-bones is shorter than the rule: none is used, and a
    # size of that kind is refused below rather than fitted)
    if max(wn, wp) < DOG_W - 1e-9:
        raise AreaInputError(f"{kind} core {wn:g}/{wp:g} um: both devices dog-bones, no rule: refused")
    # a dog-bone pmos takes its gate pad one track lower (tap_switch.pad_p), so its pSD reaches
    # further down: the offset is fitted apart for the rows with and without one
    tall = lambda r: max(r["wn"], r["wp"]) >= DOG_W - 1e-9
    dogp = lambda r: r["wp"] < DOG_W - 1e-9
    same = lambda r: tall(r) and dogp(r) == (wp < DOG_W - 1e-9)
    tg_l = [r for r in rows["tg"] if abs(r["l"] - l) < SIZE_TOL and same(r)]
    _const([r["height"] - max(r["wn"], r["wp"]) for r in tg_l], "tg height = max(wn, wp) + const")
    ch = _const([r["height"] - max(r["wn"], r["wp"]) for r in at_l if same(r)],
                f"{kind} height = max(wn, wp) + const")
    return cw, max(wn, wp) + ch, f"formula (width {cw:g}, height = max(wn, wp) + {ch:g})"


def dec_fp(rows, key, ptie):
    """(width, height) of one decoder cell: key = ("dec", place, vdd_layer, out_extra, n, nand_wn,
    nand_wp, inv_wn, inv_wp, l), at the P+ tie variant ptie (the NWell tie always drawn). From the
    table's dec_cell rows only: a size or variant not in it is refused."""
    _, place, vdd, extra, n, nwn, nwp, iwn, iwp, l = key
    eq = lambda a, b: (a is None and b is None) or (a is not None and b is not None and abs(a - b) < SIZE_TOL)
    for r in rows.get("dec_cell", []):
        if (r["n"] == n and r["vdd_layer"] == vdd and r["ptie"] == ptie and r["ntie"]
                and eq(r["out_extra"], extra) and eq(r["nand_wn"], nwn) and eq(r["nand_wp"], nwp)
                and eq(r["inv_wn"], iwn) and eq(r["inv_wp"], iwp) and eq(r["l"], l)):
            return r["width"], r["height"]
    what = (f"address inverter {iwn:g}/{iwp:g}" if n == 0 else
            f"{n}-input decoder line NAND {nwn:g}/{nwp:g} inverter {iwn:g}/{iwp:g}")
    raise AreaInputError(f"decoder cell ({what} um, L {l:g}; {place}: VDD on {vdd}, "
                         f"{'with' if ptie else 'without'} P+ tie, out_extra {extra:g}) is not in the "
                         f"footprint table's dec_cell rows: refused, not guessed (draw it in "
                         f"ladder/footprints.py and regenerate tests/cases/leaf_footprints.json)")


def _dec_line(tag, devs):
    """The footprint key of one decoder line or address inverter (its devices); refuses a set of
    devices that is not one NAND + inverter (or one inverter)."""
    level = tag[0]
    place, vdd, extra = DEC_DRAWN[level]
    names = ", ".join(sorted(d["name"] for d in devs))
    nand = {"n": {}, "p": {}}
    inv = {}
    for d in devs:
        side = "n" if d["model"] == "sg13_lv_nmos" else "p" if d["model"] == "sg13_lv_pmos" else None
        if side is None:
            raise AreaInputError(f"device {d['name']} ({d['model']}) of decoder cell {tag}: not a MOS")
        if d.get("m", 1) != 1:
            raise AreaInputError(f"device {d['name']}: decoder device with m = {d.get('m')}: no footprint")
        stage = "addr" if level == "addr" else d["where"].get("stage")
        if stage not in (("addr",) if level == "addr" else ("nand", "inv")):
            raise AreaInputError(f"device {d['name']} of decoder line {tag}: stage {stage!r} "
                                 f"(nand or inv)")
        pre = DEC_NAMES[stage][0 if side == "n" else 1]
        if not d["name"].startswith(pre) or d["where"].get("side", side) != side:
            raise AreaInputError(f"device {d['name']} ({d['model']}) of decoder cell {tag}: not "
                                 f"named {pre}<tag> for its stage {stage}")
        if stage == "nand":
            m = d["where"].get("input")
            if isinstance(m, bool) or not isinstance(m, int) or m in nand[side]:
                raise AreaInputError(f"decoder line {tag}: NAND input {m!r} of {d['name']} "
                                     f"missing or repeated")
            nand[side][m] = d
        else:
            if side in inv:
                raise AreaInputError(f"decoder cell {tag}: two inverter {side}mos ({names})")
            inv[side] = d
    n = len(nand["n"])
    if set(inv) != {"n", "p"}:
        raise AreaInputError(f"decoder cell {tag}: needs an inverter nmos and pmos, has {names}")
    if sorted(nand["n"]) != list(range(n)) or sorted(nand["p"]) != list(range(n)):
        raise AreaInputError(f"decoder line {tag}: NAND inputs nmos {sorted(nand['n'])} pmos "
                             f"{sorted(nand['p'])}: not one NAND ({names})")
    if level != "addr" and n < 1:
        raise AreaInputError(f"decoder line {tag}: no NAND ({names})")
    ls = {round(d["l"], 6) for d in devs}
    if len(ls) != 1:
        raise AreaInputError(f"decoder cell {tag}: more than one L ({sorted(ls)}); one L a cell")
    nw = {side: {round(d["w"], 6) for d in nand[side].values()} for side in "np"}
    for side in "np":
        if len(nw[side]) > 1:
            raise AreaInputError(f"decoder line {tag}: NAND {side}mos of unequal W ({sorted(nw[side])})")
    return ("dec", place, vdd, extra, n, nw["n"].pop() if n else None, nw["p"].pop() if n else None,
            inv["n"]["w"], inv["p"]["w"], ls.pop())


def leaf_instances(devices, arch="binary"):
    """[(leaf, key, m)] one entry a leaf instance: rppd leaves ('rppd', w, l) with m fingers;
    transistor pairs ('tg'|'inverter', wn, wp, l); arch tree2's decoder cells ('dec', place,
    vdd_layer, out_extra, n, nand_wn, nand_wp, inv_wn, inv_wp, l). Refuses devices it cannot
    account for in that arch."""
    if arch not in ARCH_LEAVES:
        raise AreaInputError(f"arch {arch!r}: no leaves known (ARCH_LEAVES has {sorted(ARCH_LEAVES)})")
    kinds = ARCH_LEAVES[arch]
    out, pairs, decs = [], {}, {}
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
        kind = kinds.get(leaf)
        if kind == "rppd":
            if model != "rppd":
                raise AreaInputError(f"device {name}: leaf {leaf} but model {model}")
            out.append((leaf, ("rppd", w, l), m))
        elif kind == "pair":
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
        elif kind == "dec":
            wh = dv.get("where")
            lev = wh.get("level") if isinstance(wh, dict) else None
            ok = {"onehot_decoder": ("dec_low", "dec_high"), "inverter": ("addr",)}[leaf]
            if lev not in ok or "channel" not in wh or "index" not in wh:
                raise AreaInputError(f"device {name}: leaf {leaf} with where {wh!r}: arch {arch} draws "
                                     f"it as a decoder cell of level {' or '.join(ok)}, by channel "
                                     f"and index; cannot place it")
            decs.setdefault((lev, str(wh["channel"]), str(wh["index"])), (leaf, []))[1].append(
                dict(dv, w=w, l=l, m=m))
        else:
            raise AreaInputError(f"device {name}: leaf {leaf!r} has no footprint in the leaf footprint "
                                 f"table for arch {arch} (known: {', '.join(kinds)}); add it to "
                                 f"ladder/footprints.py and tests/cases/leaf_footprints.json")
    for (leaf, tag), side in sorted(pairs.items()):
        pn, pp = PAIRS[leaf]
        if set(side) != {pn, pp}:
            raise AreaInputError(f"leaf {leaf} {tag}: needs {pn}{tag} and {pp}{tag}, has {sorted(side)}")
        (wn, ln), (wp, lp) = side[pn], side[pp]
        if abs(ln - lp) > SIZE_TOL:
            raise AreaInputError(f"leaf {leaf} {tag}: unequal L ({ln:g}, {lp:g})")
        out.append((leaf, ("tg" if leaf == "tap_switch" else "inverter", wn, wp, ln), 1))
    for tag, (leaf, devs) in sorted(decs.items()):
        out.append((leaf, _dec_line(tag, devs), 1))
    return out


def footprint_sum(devices, rows, arch="binary"):
    """(total um2, [per leaf and size: leaf, size, count, each_um2, total_um2, source])."""
    items, foot = [], []
    for leaf, key, m in leaf_instances(devices, arch):
        if key[0] != "dec":
            items.append((leaf, key, m))
        elif key[1] == "side":
            items.append((leaf, key + (True,), m))     # the low decoder's cells: both ties
        else:
            foot.append((leaf, key, m))
    if foot:
        # the foot's decoder row: ceil(N/2) of its N cells carry a P+ tie (tree2_foot.ties); given
        # to the cells whose tie adds the least, so the sum is a lower bound whatever the order
        def tie_cost(key):
            (a, b), (c, d) = dec_fp(rows, key, True), dec_fp(rows, key, False)
            return a * b - c * d
        foot.sort(key=lambda it: (tie_cost(it[1]), str(it)))
        k = (len(foot) + 1) // 2
        items += [(leaf, key + (j < k,), m) for j, (leaf, key, m) in enumerate(foot)]
    groups = {}
    for leaf, key, m in items:
        groups[(leaf, key, m)] = groups.get((leaf, key, m), 0) + 1
    parts, total = [], 0.0
    for (leaf, key, m), n in sorted(groups.items(), key=str):
        if key[0] == "rppd":
            w, p, src = rppd_fp(rows, key[1], key[2])
            each = m * w * p
            size = dict(w=key[1], l=key[2], m=m, fp_width=round(w, 4), fp_pitch=round(p, 4))
        elif key[0] == "dec":
            w, h = dec_fp(rows, key[:-1], key[-1])
            src = "table"
            each = w * h
            size = dict(n=key[4], nand_wn=key[5], nand_wp=key[6], inv_wn=key[7], inv_wp=key[8], l=key[9],
                        place=key[1], vdd_layer=key[2], out_extra=key[3], ptie=key[10],
                        fp_width=round(w, 4), fp_height=round(h, 4))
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
    fp, parts = footprint_sum(d["devices"], rows, arch)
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
        z = p["size"]
        cell = (f"  [dec_cell n={z['n']} {z['place']} {'with' if z['ptie'] else 'no'} P+ tie "
                f"{z['fp_width']:g} x {z['fp_height']:g} um]") if "place" in z else ""
        print(f"  {p['leaf']:14s} x{p['count']:5d}  {p['each_um2']:9.4f} um2 each  ({p['source']}){cell}")
    for why in r["reasons"]:
        print(f"  FAIL: {why}")
    return 0 if r["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
