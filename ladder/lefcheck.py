"""LEF check (KLayout Python): every metal shape the GDS draws is covered in the LEF, and every
LEF PIN lies on its own port label of the GDS.

    python -m ladder.lefcheck --gds G.gds --top CELL --lef G.lef --json OUT.json

Two terms, both judged on every run:

1. Coverage. A router treats any area of a routing layer that no PIN or OBS shape of a macro
   covers as free to route (LEF/DEF language reference, MACRO OBS). So for every metal routing
   layer of the kit, the shapes the GDS draws on it, read flat from the top cell (every level of
   the hierarchy), must lie inside the union of the LEF's OBS rectangles and PIN port rectangles
   on that layer:

       uncovered(layer) = drawn(layer) NOT (OBS rects + PIN rects of that layer)   must be empty

2. Pins on their ports. Coverage alone does not see which PIN lies where: a LEF whose VREFN and
   VREFP pins trade rectangles covers the same metal. The ports are read from the GDS itself, from
   its text labels on a metal's label purpose (the kit layer map's `NAME <layer>/PIN` row, e.g.
   Metal2 text at 10/25), flattened from the top cell. A label is a port label when its point
   lies on a pin-purpose shape of the same metal (the map's row of that layer with purpose PIN
   and not NET, e.g. 10/2) or when the LEF has a PIN of its name; any other label names an
   internal net (the compiler labels some for LVS, on no pin shape) and is a net label. Then:

     * for every port label, the LEF PIN of the label's name has a rectangle on the label's metal
       that contains the label's point, and no PIN of another name has a rectangle there;
       a port label whose name has no PIN in the LEF fails;
     * no PIN has a rectangle on a net label's metal that contains the net label's point;
     * every LEF PIN holds at least one port label of its name (as above);
     * a GDS with no port label at all fails: no PIN can be placed on a port.

   "Contains" includes the rectangle's edge (a point on the edge is on the pin, as a router sees
   it; klayout.db Box.contains, as used here, and the on-pin-shape test, Texts.interacting, both
   count the edge). The JSON's `pins` section gives, per PIN, the port labels it holds, its
   rectangle count, its verdict and why; per failing label, its name, metal, point (um) and which
   PIN(s) hold it (`held_by`); and `failed`, the names at fault (PINs and labels).

This check stands apart from the writer (ladder/views/lef.py, gdstk): it reads

  * the kit's routing layers from the kit's own files: their names from the kit's tech LEF
    ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, every top-level LAYER of
    TYPE ROUTING: Metal1..Metal5, TopMetal1, TopMetal2) and their GDS numbers from the kit's
    layer map ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map: every row of the layer
    that is drawn metal, NET/PIN/FILL, i.e. drawing 0, pin 2 and fill 22; the LEFOBS purpose and
    the text rows are not metal; the pin shapes, the rows of purpose PIN without NET; the
    labels, the `NAME <layer>/PIN` rows). A routing layer with no drawing row, no pin row or no
    label row in the map is bad input;
  * the GDS with klayout.db (not gdstk), the top cell flattened;
  * the LEF text itself, line by line, every line of it parsed: VERSION, BUSBITCHARS,
    DIVIDERCHAR, UNITS / DATABASE MICRONS, one MACRO (CLASS, ORIGIN, FOREIGN, SIZE, SYMMETRY,
    SITE; PIN with DIRECTION, USE, SHAPE and PORT / LAYER / RECT; OBS with LAYER / RECT) and
    END LIBRARY as the file's last statement. Any other line (a POLYGON, a PATH, a LAYER with
    options, two statements on a line, a RECT before its LAYER) is an error, not a skip.

LEF coordinates to GDS coordinates: the LEF reference shifts a macro by its ORIGIN before
placement, and FOREIGN's point is that placement origin's offset from the GDS cell's origin; so
a LEF point u lies at GDS point u + ORIGIN + FOREIGN point (the compiler writes ORIGIN -x0 -y0
and FOREIGN x0 y0: the LEF rectangles are in GDS coordinates). A FOREIGN with an orientation
other than N is refused. Every LEF coordinate must fall on the GDS database grid. Both terms
use the same moved rectangles.

Verdict: ok when every routing layer's uncovered region is empty and every PIN lies on its port
(`terms`: coverage, pins). Per layer the JSON gives the drawn shape count and area, the OBS and
PIN rectangles read, the uncovered area (um2) and polygon count, and up to EXAMPLES uncovered
boxes (um, GDS coordinates). A layer the GDS does not draw on passes with nothing to cover; an
OBS or PIN on a layer the GDS leaves empty is not judged by the coverage term (obstructing more
than is drawn is allowed).

Exit 0 when ok, 1 when a shape is uncovered or a PIN is not on its port; 2 on bad input: a
missing, empty or unreadable GDS or LEF, a top cell the GDS lacks, a LEF line not parsed, a LEF
cut short (no END of its macro or no END LIBRARY), no MACRO or more than one, a MACRO or FOREIGN
name that is not the top cell, a LEF layer name the kit's tech LEF does not have, a coordinate
off the grid, or a kit file missing or without the routing layers. The JSON is written in every
case (ok false, with the error, on bad input); the JSON of an earlier run is removed first.
"""
import argparse
import json
import os
import re
import sys
import time

try:
    import klayout.db as db
except ImportError:                       # inside `klayout -zz -r`
    import pya as db

from . import kit

EXAMPLES = 5
TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
LAYER_MAP = ("libs.tech", "klayout", "tech", "sg13g2.map")
METAL_PURPOSES = ("NET", "PIN", "FILL")   # the layer map's purposes that are drawn metal
LABEL_ROW = "NAME"                        # the layer map's label rows: NAME <layer>/PIN

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = r"[^\s;]+"


class InputError(RuntimeError):
    pass


# ---- the kit's routing layers --------------------------------------------------------------------

def kit_files():
    d = kit.kit_dir()
    out = []
    for parts in (TECH_LEF, LAYER_MAP):
        p = os.path.join(d, *parts)
        if not os.path.isfile(p):
            raise InputError(f"kit file missing: {p}")
        out.append(p)
    return tuple(out)


def read_tech_lef(path):
    """({layer name: TYPE} of every top-level LAYER of the tech LEF)."""
    layers, cur, typ = {}, None, None
    for line in _lines(path):
        s = line.split("#", 1)[0].strip()
        if cur is None:
            m = re.fullmatch(r"LAYER\s+(\S+)", s)      # a definition: no ';' (a VIA's LAYER has one)
            if m:
                cur, typ = m.group(1), None
            continue
        m = re.fullmatch(r"TYPE\s+(\w+)\s*;", s)
        if m:
            typ = m.group(1)
        elif re.fullmatch(r"END\s+" + re.escape(cur), s):
            layers[cur], cur = typ, None
    if cur is not None:
        raise InputError(f"{path}: LAYER {cur} has no END")
    if not any(t == "ROUTING" for t in layers.values()):
        raise InputError(f"{path}: no LAYER of TYPE ROUTING")
    return layers


def read_layer_map(path, names):
    """{routing layer: sorted [(gds layer, datatype), ...] drawn as metal} from the kit's map."""
    out = {n: set() for n in names}
    has_net = set()
    for line in _lines(path):
        s = line.split("#", 1)[0].split()
        if not s or s[0] not in out:
            continue
        if len(s) != 4 or not s[2].isdigit() or not s[3].isdigit():
            raise InputError(f"{path}: layer map row not understood: {line.strip()}")
        purposes = s[1].split(",")
        if any(p in METAL_PURPOSES for p in purposes):
            out[s[0]].add((int(s[2]), int(s[3])))
        if "NET" in purposes:
            has_net.add(s[0])
    missing = [n for n in names if n not in has_net]
    if missing:
        raise InputError(f"{path}: no drawing row for routing layer(s) {' '.join(missing)}")
    return {n: sorted(v) for n, v in out.items()}


def read_port_layers(path, names):
    """({routing layer: [(gds layer, datatype)] of its labels}, {routing layer: [(gds layer,
    datatype)] of its pin shapes}) from the kit's map: the rows `NAME <layer>/PIN` and the rows
    of the layer whose purposes hold PIN and not NET."""
    text = {n: set() for n in names}
    pin = {n: set() for n in names}
    for line in _lines(path):
        s = line.split("#", 1)[0].split()
        if len(s) < 2:
            continue
        if s[0] == LABEL_ROW and s[1].endswith("/PIN") and s[1][:-len("/PIN")] in text:
            if len(s) != 4 or not s[2].isdigit() or not s[3].isdigit():
                raise InputError(f"{path}: layer map row not understood: {line.strip()}")
            text[s[1][:-len("/PIN")]].add((int(s[2]), int(s[3])))
        elif s[0] in pin and len(s) == 4 and s[2].isdigit() and s[3].isdigit():
            purposes = s[1].split(",")
            if "PIN" in purposes and "NET" not in purposes:
                pin[s[0]].add((int(s[2]), int(s[3])))
    for what, d in (("label (NAME <layer>/PIN)", text), ("pin (PIN, no NET)", pin)):
        missing = [n for n in names if not d[n]]
        if missing:
            raise InputError(f"{path}: no {what} row for routing layer(s) {' '.join(missing)}")
    return {n: sorted(v) for n, v in text.items()}, {n: sorted(v) for n, v in pin.items()}


def routing_layers(tech_lef=None, layer_map=None):
    """(all kit layer names, {routing layer: [(layer, datatype), ...]}, files read)."""
    if tech_lef is None or layer_map is None:
        t, m = kit_files()
        tech_lef, layer_map = tech_lef or t, layer_map or m
    all_layers = read_tech_lef(tech_lef)
    routing = [n for n, t in all_layers.items() if t == "ROUTING"]
    return set(all_layers), read_layer_map(layer_map, routing), dict(tech_lef=tech_lef, layer_map=layer_map)


def _lines(path):
    if not os.path.isfile(path):
        raise InputError(f"missing: {path}")
    try:
        txt = open(path).read()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"unreadable: {path}: {e}")
    return txt.splitlines()


# ---- the LEF ------------------------------------------------------------------------------------

def read_lef(path):
    """The one macro of a LEF: dict(name, origin, foreign, foreign_at, size, pins {name: [(layer,
    (x0, y0, x1, y1))]}, obs [(layer, rect)]), coordinates in um as written. Every line parsed."""
    lines = _lines(path)
    if not any(l.strip() for l in lines):
        raise InputError(f"empty: {path}")
    macro, state, layer, pin, ended = None, "top", None, None, False
    units = False

    def bad(i, why="line not understood"):
        raise InputError(f"{path}:{i}: {why}: {lines[i - 1].strip()!r}")

    def num(*xs):
        return tuple(float(x) for x in xs)

    for i, line in enumerate(lines, 1):
        s = line.split("#", 1)[0].strip()
        if not s:
            continue
        if ended:
            bad(i, "after END LIBRARY")
        if state == "top":
            if re.fullmatch(r"VERSION\s+[\d.]+\s*;", s) or re.fullmatch(r'(BUSBITCHARS|DIVIDERCHAR)\s+"[^"]*"\s*;', s):
                continue
            if s == "UNITS":
                state = "units"
                continue
            m = re.fullmatch(r"MACRO\s+(" + NAME + ")", s)
            if m:
                if macro is not None:
                    bad(i, "a second MACRO (one macro expected)")
                macro = dict(name=m.group(1), origin=(0.0, 0.0), foreign=None, foreign_at=(0.0, 0.0),
                             size=None, pins={}, obs=[], end=False)
                state = "macro"
                continue
            if s == "END LIBRARY" or re.fullmatch(r"END\s+LIBRARY", s):
                ended = True
                continue
            bad(i)
        elif state == "units":
            if re.fullmatch(r"DATABASE\s+MICRONS\s+\d+\s*;", s):
                units = True
                continue
            if re.fullmatch(r"END\s+UNITS", s):
                state = "top"
                continue
            bad(i)
        elif state == "macro":
            m = re.fullmatch(r"ORIGIN\s+(" + NUM + r")\s+(" + NUM + r")\s*;", s)
            if m:
                macro["origin"] = num(*m.groups())
                continue
            m = re.fullmatch(r"FOREIGN\s+(" + NAME + r")(?:\s+(" + NUM + r")\s+(" + NUM + r")(?:\s+(\w+))?)?\s*;", s)
            if m:
                if macro["foreign"] is not None:
                    bad(i, "a second FOREIGN")
                if m.group(4) not in (None, "N"):
                    bad(i, "FOREIGN orientation other than N not supported")
                macro["foreign"] = m.group(1)
                if m.group(2) is not None:
                    macro["foreign_at"] = num(m.group(2), m.group(3))
                continue
            m = re.fullmatch(r"SIZE\s+(" + NUM + r")\s+BY\s+(" + NUM + r")\s*;", s)
            if m:
                macro["size"] = num(*m.groups())
                continue
            if re.fullmatch(r"(CLASS|SYMMETRY|SITE)(\s+\w+)+\s*;", s):
                continue
            m = re.fullmatch(r"PIN\s+(" + NAME + ")", s)
            if m:
                pin = m.group(1)
                if pin in macro["pins"]:
                    bad(i, "a second PIN of this name")
                macro["pins"][pin] = []
                state = "pin"
                continue
            if s == "OBS":
                state, layer = "obs", None
                continue
            m = re.fullmatch(r"END\s+(" + NAME + ")", s)
            if m:
                if m.group(1) != macro["name"]:
                    bad(i, f"END of another name than the MACRO {macro['name']}")
                macro["end"] = True
                state = "top"
                continue
            bad(i)
        elif state == "pin":
            if re.fullmatch(r"(DIRECTION|USE|SHAPE)\s+\w+\s*;", s):
                continue
            if s == "PORT":
                state, layer = "port", None
                continue
            m = re.fullmatch(r"END\s+(" + NAME + ")", s)
            if m and m.group(1) == pin:
                state = "macro"
                continue
            bad(i)
        elif state in ("port", "obs"):
            m = re.fullmatch(r"LAYER\s+(" + NAME + r")\s*;", s)
            if m:
                layer = m.group(1)
                continue
            m = re.fullmatch(r"RECT\s+" + r"\s+".join(["(" + NUM + ")"] * 4) + r"\s*;", s)
            if m:
                if layer is None:
                    bad(i, "RECT before any LAYER")
                r = num(*m.groups())
                if r[0] == r[2] or r[1] == r[3]:
                    bad(i, "RECT of no area")
                (macro["obs"] if state == "obs" else macro["pins"][pin]).append((layer, r))
                continue
            if s == "END":
                state = "pin" if state == "port" else "macro"
                continue
            bad(i)
    if macro is None:
        raise InputError(f"{path}: no MACRO")
    if not macro["end"]:
        raise InputError(f"{path}: cut short: no END {macro['name']}")
    if not ended:
        raise InputError(f"{path}: cut short: no END LIBRARY")
    if not units:
        raise InputError(f"{path}: no UNITS DATABASE MICRONS")
    if macro["foreign"] is None:
        raise InputError(f"{path}: MACRO {macro['name']} has no FOREIGN (which GDS cell it is)")
    del macro["end"]
    return macro


# ---- the check ----------------------------------------------------------------------------------

def _dbu_int(v, dbu, what):
    q = v / dbu
    if abs(q - round(q)) > 1e-6:
        raise InputError(f"{what}: {v} um is not on the GDS grid of {dbu} um")
    return int(round(q))


def read_gds(gds, top):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise InputError(f"missing or empty GDS: {gds}")
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:                  # klayout raises RuntimeError on a garbled stream
        raise InputError(f"unreadable GDS: {gds}: {e}")
    cell = ly.cell(top)
    if cell is None:
        raise InputError(f"{gds}: no cell {top}")
    return ly, cell


def _um(v, dbu):
    return round(v * dbu, 4)


def port_check(ly, cell, lef_pins, labels, pin_shapes, shift, lef):
    """The pins term: {ok, count, labels, net_labels, label_layers, pin_shape_layers, per_pin,
    failing_labels, no_pin, failed, reasons}; every PIN rectangle moved by shift (ORIGIN + FOREIGN)
    into GDS coordinates; containment includes the edge (klayout.db Box.contains)."""
    dbu = ly.dbu
    boxes = {}                                         # pin -> [(layer, db.Box in GDS dbu)]
    for p, shapes in lef_pins.items():
        for lay, r in shapes:
            x0, y0, x1, y1 = (_dbu_int(v, dbu, f"{lef}: PIN {p} RECT on {lay}") for v in r)
            boxes.setdefault(p, []).append(
                (lay, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(shift)))
    found = []                                         # (name, layer, x, y, on a pin shape)
    for name, purposes in labels.items():
        pin_reg = db.Region()
        for ln, dt in pin_shapes[name]:
            li = ly.find_layer(ln, dt)
            if li is not None:
                pin_reg.insert(db.Region(cell.begin_shapes_rec(li)))
        for ln, dt in purposes:
            li = ly.find_layer(ln, dt)
            if li is None:
                continue
            texts = db.Texts(cell.begin_shapes_rec(li))
            on = {(t.string, t.x, t.y) for t in texts.interacting(pin_reg).each()}
            for t in texts.each():
                found.append((t.string, name, t.x, t.y, (t.string, t.x, t.y) in on))
    found.sort(key=lambda f: (f[0], f[1], f[2], f[3]))
    per_pin = {p: dict(ok=True, labels=[], rects=len(lef_pins[p]), why=[]) for p in lef_pins}
    failing, failed, reasons, no_pin = [], set(), [], set()
    n_port = n_net = 0
    for text, lay, x, y, on_pin in found:
        pt = db.Point(x, y)
        at = f"{lay} {_um(x, dbu)} {_um(y, dbu)} um"
        holders = sorted(p for p, bs in boxes.items() if any(l == lay and b.contains(pt) for l, b in bs))
        port = on_pin or text in lef_pins
        others = [p for p in holders if p != text]
        if port:
            n_port += 1
            if text in lef_pins and text in holders:
                per_pin[text]["labels"].append([lay, _um(x, dbu), _um(y, dbu)])
            if text not in lef_pins:
                why = (f"port label {text!r} ({at}): no PIN {text} in the LEF"
                       + (f"; it lies in PIN {', '.join(holders)}" if holders else ""))
                no_pin.add(text)
            elif text not in holders:
                why = (f"port label {text} ({at}) lies in no rectangle of PIN {text} on {lay}"
                       + (f"; it lies in PIN {', '.join(others)}" if others else ""))
            elif others:
                why = f"port label {text} ({at}) lies in PIN {text} and also in PIN {', '.join(others)}"
            else:
                continue
            bad = {text} | set(holders)
        else:
            n_net += 1
            if not holders:
                continue
            why = f"net label {text!r} ({at}, on no pin shape) lies in PIN {', '.join(holders)}"
            bad = set(holders)
        failing.append(dict(name=text, layer=lay, at=[_um(x, dbu), _um(y, dbu)], port=port,
                            on_pin_shape=on_pin, held_by=holders, why=why))
        reasons.append(why)
        failed |= bad
        for p in bad & set(per_pin):
            per_pin[p]["ok"] = False
            per_pin[p]["why"].append(why)
    for p, d in per_pin.items():
        if not d["labels"]:
            why = (f"PIN {p} holds no port label of its name (none inside its {d['rects']} "
                   f"rectangle(s) on the label's metal)")
            d["ok"] = False
            d["why"].append(why)
            reasons.append(why)
            failed.add(p)
    if n_port == 0:
        reasons.insert(0, "the GDS has no port label (text on a metal's label purpose on a pin shape, or "
                          "named as a PIN): no PIN can be placed on its port")
    return dict(ok=not reasons, count=len(lef_pins), labels=n_port, net_labels=n_net,
                label_layers={n: [list(x) for x in v] for n, v in labels.items()},
                pin_shape_layers={n: [list(x) for x in v] for n, v in pin_shapes.items()},
                per_pin=per_pin, failing_labels=failing, no_pin=sorted(no_pin), failed=sorted(failed),
                reasons=reasons)


def run(gds, top, lef, tech_lef=None, layer_map=None):
    t0 = time.time()
    kit_layers, routing, files = routing_layers(tech_lef, layer_map)
    labels, pin_shapes = read_port_layers(files["layer_map"], list(routing))
    m = read_lef(lef)
    if m["name"] != top:
        raise InputError(f"{lef}: MACRO {m['name']} is not the top cell {top}")
    if m["foreign"] != top:
        raise InputError(f"{lef}: FOREIGN {m['foreign']} is not the top cell {top}")
    rects = [(p, lay, r) for p, sh in m["pins"].items() for lay, r in sh] + [(None, lay, r) for lay, r in m["obs"]]
    unknown = sorted({lay for _, lay, _ in rects if lay not in kit_layers})
    if unknown:
        raise InputError(f"{lef}: layer(s) the kit does not have: {' '.join(unknown)}")
    ly, cell = read_gds(gds, top)
    dbu = ly.dbu
    dx = _dbu_int(m["origin"][0] + m["foreign_at"][0], dbu, "ORIGIN + FOREIGN x")
    dy = _dbu_int(m["origin"][1] + m["foreign_at"][1], dbu, "ORIGIN + FOREIGN y")
    shift = db.Trans(db.Vector(dx, dy))
    a2 = lambda a: round(a * dbu * dbu, 6)
    box_um = lambda b: [round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4), round(b.top * dbu, 4)]
    layers, reasons = {}, []
    for name, purposes in routing.items():
        drawn = db.Region()
        for ln, dt in purposes:
            li = ly.find_layer(ln, dt)
            if li is not None:
                drawn.insert(db.Region(cell.begin_shapes_rec(li)))
        n_shapes = drawn.count()
        drawn.merge()
        cover = db.Region()
        n_obs = n_pin = 0
        for p, lay, r in rects:
            if lay != name:
                continue
            x0, y0, x1, y1 = (_dbu_int(v, dbu, f"{lef}: RECT on {lay}") for v in r)
            cover.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(shift))
            n_obs += p is None
            n_pin += p is not None
        left = drawn - cover
        ok = left.is_empty()
        layers[name] = dict(gds=[list(x) for x in purposes], ok=ok, drawn_shapes=n_shapes,
                            drawn_area_um2=a2(drawn.area()), obs_rects=n_obs, pin_rects=n_pin,
                            uncovered_area_um2=a2(left.area()), uncovered_polygons=left.count(),
                            examples=[box_um(q.bbox()) for q in list(left.each())[:EXAMPLES]])
        if not ok:
            reasons.append(f"{name}: {left.count()} drawn region(s), {a2(left.area())} um2, not covered by "
                           f"OBS or PIN (e.g. {layers[name]['examples'][0]} um)")
    coverage_ok = not reasons
    pins = port_check(ly, cell, m["pins"], labels, pin_shapes, shift, lef)
    reasons += ["pins: " + r for r in pins["reasons"]]
    return dict(tool="ladder.lefcheck", ok=coverage_ok and pins["ok"], terms=dict(coverage=coverage_ok, pins=pins["ok"]),
                gds=gds, top=top, lef=lef, macro=m["name"],
                foreign=m["foreign"], lef_to_gds_um=[dx * dbu, dy * dbu], dbu=dbu, kit=files,
                pins=pins, obs_layers=sorted({lay for lay, _ in m["obs"]}),
                drawn_layers=sorted(n for n, d in layers.items() if d["drawn_shapes"]),
                layers=layers, reasons=reasons, seconds=round(time.time() - t0, 2))


def _write(path, d):
    if path:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as fh:
            json.dump(d, fh, indent=1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--json")
    ap.add_argument("--tech-lef", help="the kit's tech LEF (default: from $PDK_ROOT)")
    ap.add_argument("--layer-map", help="the kit's GDS layer map (default: from $PDK_ROOT)")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)                    # no result from an earlier run may stand for this one
    try:
        r = run(a.gds, a.top, a.lef, a.tech_lef, a.layer_map)
    except (InputError, kit.KitError) as e:
        _write(a.json, dict(tool="ladder.lefcheck", ok=False, gds=a.gds, top=a.top, lef=a.lef,
                            reasons=[f"input: {e}"], input_error=str(e)))
        print(f"LEF CHECK {a.top}: BAD INPUT: {e}", file=sys.stderr)
        return 2
    _write(a.json, r)
    for name, d in r["layers"].items():
        if d["drawn_shapes"] or d["obs_rects"] or d["pin_rects"]:
            print(f"  {name:10s} {'ok  ' if d['ok'] else 'FAIL'} {d['drawn_shapes']} shape(s) drawn, "
                  f"{d['obs_rects']} OBS + {d['pin_rects']} PIN rect(s), uncovered {d['uncovered_area_um2']} um2")
    pp = r["pins"]
    print(f"  {'pins':10s} {'ok  ' if pp['ok'] else 'FAIL'} {pp['count']} PIN(s), {pp['labels']} port label(s), "
          f"{pp['net_labels']} net label(s); "
          + ("every PIN on its own port label(s), no other's" if pp["ok"] else
             f"at fault: {' '.join(pp['failed']) or '(no port label)'}"))
    for f in pp["failing_labels"]:
        print(f"    label {f['name']} at {f['layer']} {f['at'][0]} {f['at'][1]} um: held by "
              f"{' '.join(f['held_by']) or 'no PIN'}")
    terms = (f"every metal drawn covered by OBS or PIN: {'yes' if r['terms']['coverage'] else 'NO'}; "
             f"every PIN on its own port label(s) of the GDS, no other's: {'yes' if r['terms']['pins'] else 'NO'}")
    print(f"LEF CHECK {a.top}: PASS: {terms} ({pp['labels']} port labels, {pp['count']} PINs)" if r["ok"]
          else f"LEF CHECK {a.top}: FAIL: {terms}: " + "; ".join(r["reasons"]))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
