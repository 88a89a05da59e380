"""LEF view, read from the ladder's own GDS (gdstk): MACRO, CLASS BLOCK, SIZE = GDS bounding box,
one PIN per port with its pin rectangles, OBS (the whole box) on every metal drawn (ladder.lefcheck checks
both: the metal covered, and each PIN on its own port label of the GDS).

Each pin's DIRECTION and USE (ROLES, by the port's name; a port of no known role is refused):
  * SEL<c>_<b>: INPUT, USE SIGNAL (a digital select bit, driven from outside);
  * OUT<c>: OUTPUT, USE ANALOG (a reference level handed to the comparators, not a logic signal:
    the flow must neither buffer nor time it);
  * VREFN, VREFP: INPUT, USE ANALOG. They are the string's ends, set from outside (a reference
    buffer or bandgap) and carrying the string current, but they are references, not supplies:
    USE POWER would make a flow tie them into the chip's supply grid (global connections and
    PDN act on POWER/GROUND pins) and leave them out of routing as special nets; as ANALOG
    signal pins they are routed to the reference source (with wide wires by a non-default rule
    where the current asks for them), the detailed router checks their access, and no supply
    net takes them. INPUT for both: the level at each is imposed from outside;
  * VDD: INOUT, USE POWER; VSS: INOUT, USE GROUND (the kit's standard cells and memories give
    their supply pins DIRECTION INOUT).
The pins lie where the tiler drew them: each centred on a routing track of its layer
(ladder.tiler.TRACKS)."""
import re

import gdstk

# GDS (layer, datatype) of the drawn metal, its pin purpose and its label purpose
METALS = {"Metal1": (8, 0, 2, 25), "Metal2": (10, 0, 2, 25), "Metal3": (30, 0, 2, 25),
          "Metal4": (50, 0, 2, 25), "Metal5": (67, 0, 2, 25)}
# port name -> (DIRECTION, USE); the first pattern that matches the whole name
ROLES = ((r"SEL\d+_\d+", "INPUT", "SIGNAL"), (r"OUT\d+", "OUTPUT", "ANALOG"),
         (r"VREF[NP]", "INPUT", "ANALOG"), (r"VDD", "INOUT", "POWER"), (r"VSS", "INOUT", "GROUND"))


class LefError(RuntimeError):
    pass


def role(port):
    """(DIRECTION, USE) of a port, by its name; LefError for a name of no known role."""
    for pat, direction, use in ROLES:
        if re.fullmatch(pat, port):
            return direction, use
    raise LefError(f"port {port}: no pin direction known for it")


def _cell(gds, top):
    lib = gdstk.read_gds(gds)
    for c in lib.top_level():
        if c.name == top:
            return c
    raise LefError(f"{gds}: no top cell {top}")


def pins(cell, ports):
    """{port: [(metal, (x0, y0, x1, y1)), ...]} from pin rectangles that hold the port's label."""
    flat = cell.copy(cell.name + "_flat").flatten()
    out = {p: [] for p in ports}
    for metal, (ly, _, pdt, tdt) in METALS.items():
        rects = [p.bounding_box() for p in flat.polygons if p.layer == ly and p.datatype == pdt]
        for lab in flat.labels:
            if lab.layer != ly or lab.texttype != tdt or lab.text not in out:
                continue
            x, y = lab.origin
            for (a, b) in rects:
                if a[0] <= x <= b[0] and a[1] <= y <= b[1]:
                    out[lab.text].append((metal, (a[0], a[1], b[0], b[1])))
    missing = [p for p, s in out.items() if not s]
    if missing:
        raise LefError(f"no pin shape for port(s): {' '.join(missing)}")
    return out


def bbox(cell):
    bb = cell.bounding_box()
    if bb is None:
        raise LefError("empty cell")
    return bb


def used_metals(cell):
    flat = cell.copy(cell.name + "_flat2").flatten()
    layers = {(p.layer, p.datatype) for p in flat.polygons}
    return [m for m, (ly, dt, _, _) in METALS.items() if (ly, dt) in layers]


def write(gds, top, ports, path):
    roles = {p: role(p) for p in ports}
    cell = _cell(gds, top)
    (x0, y0), (x1, y1) = bbox(cell)
    pp = pins(cell, ports)
    f = lambda v: f"{v:.3f}"
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
         "END UNITS", "", f"MACRO {top}", "  CLASS BLOCK ;", f"  ORIGIN {f(-x0)} {f(-y0)} ;",
         f"  FOREIGN {top} {f(x0)} {f(y0)} ;", f"  SIZE {f(x1 - x0)} BY {f(y1 - y0)} ;", "  SYMMETRY X Y ;"]
    for p in ports:
        L += [f"  PIN {p}", f"    DIRECTION {roles[p][0]} ;", f"    USE {roles[p][1]} ;", "    PORT"]
        for metal, (a, b, c, d) in pp[p]:
            L += [f"      LAYER {metal} ;", f"        RECT {f(a)} {f(b)} {f(c)} {f(d)} ;"]
        L += ["    END", f"  END {p}"]
    L += ["  OBS"]
    for m in used_metals(cell):
        L += [f"    LAYER {m} ;", f"      RECT {f(x0)} {f(y0)} {f(x1)} {f(y1)} ;"]
    L += ["  END", f"END {top}", "", "END LIBRARY", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(L))
    return (x1 - x0) * (y1 - y0)


def read_size(path):
    """SIZE w BY h from a LEF file, in um (for cross-checks)."""
    txt = open(path).read()
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", txt, re.M)
    if not m:
        raise LefError(f"{path}: no SIZE line")
    return float(m.group(1)), float(m.group(2))
