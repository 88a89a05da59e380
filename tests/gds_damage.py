"""Apply a planted layout fault (a patch file in tests/patches) to a COPY of a GDS.

Test code only: the product never reads these files. Operations, on the flattened top cell:
  bridge:  draw a strip on a metal layer joining the shapes that carry two net labels (a short)
  open:    remove the metal shape that carries a net's label on that layer (an open)
  spacer:  add a floating metal rectangle at a given distance beside the block's outermost shape
           of that layer, within the same rows (a spacing cut)
"""
import klayout.db as db
import yaml

METAL = {"Metal1": (8, 0, 25), "Metal2": (10, 0, 25), "Metal3": (30, 0, 25), "Metal4": (50, 0, 25)}


class PatchError(RuntimeError):
    pass


def load(path):
    text = open(path).read()
    first = text.splitlines()[0] if text else ""
    if "DELIBERATE TEST BUG" not in first:
        raise PatchError(f"{path}: first line must say it is a deliberate test bug")
    return yaml.safe_load(text)


def _flat(src, top):
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(top)
    if c is None:
        raise PatchError(f"no cell {top} in {src}")
    c.flatten(-1, True)
    return ly, c


def _labels(ly, c, metal, name):
    ln, dt, tdt = METAL[metal]
    li = ly.find_layer(ln, tdt)
    if li is None:
        raise PatchError(f"no {metal} text layer")
    pts = [s.text.trans.disp for s in c.shapes(li).each() if s.is_text() and s.text.string == name]
    if not pts:
        raise PatchError(f"no {metal} label {name}")
    return pts


def _shape_at(ly, c, metal, pt):
    ln, dt, _ = METAL[metal]
    li = ly.layer(ln, dt)
    reg = db.Region(c.shapes(li)).merged()
    probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
    hit = reg.interacting(probe)
    if hit.is_empty():
        raise PatchError(f"no {metal} shape under the label at {pt}")
    return li, reg, hit


def bridge(ly, c, metal, a, b, width_um):
    pa = _labels(ly, c, metal, a)[0]
    pb = _labels(ly, c, metal, b)[0]
    li, _, _ = _shape_at(ly, c, metal, pa)
    _shape_at(ly, c, metal, pb)
    w = int(round(width_um / ly.dbu / 2))
    box = db.Box(min(pa.x, pb.x) - w, min(pa.y, pb.y) - w, max(pa.x, pb.x) + w, max(pa.y, pb.y) + w)
    c.shapes(li).insert(box)


def open_net(ly, c, metal, net):
    p = _labels(ly, c, metal, net)[0]
    li, reg, hit = _shape_at(ly, c, metal, p)
    c.shapes(li).clear()
    c.shapes(li).insert(reg - hit)
    # keep the label on a small island so the port still exists, cut off from its net
    d = int(round(0.1 / ly.dbu))
    c.shapes(li).insert(db.Box(p.x - d, p.y - d, p.x + d, p.y + d))


def spacer(ly, c, metal, dist_um, width_um, length_um):
    """Floating rectangle `dist_um` to the right of the rightmost shape edge of `metal`."""
    ln, dt, _ = METAL[metal]
    li = ly.layer(ln, dt)
    reg = db.Region(c.shapes(li)).merged()
    if reg.is_empty():
        raise PatchError(f"no {metal} shapes")
    bb = reg.bbox()
    # the shape that reaches the right edge, and a stretch of it to stand beside
    edge = [p for p in reg.each() if p.bbox().right == bb.right]
    pb = edge[0].bbox()
    dist, wid, ln_ = (int(round(v / ly.dbu)) for v in (dist_um, width_um, length_um))
    yc = (pb.top + pb.bottom) // 2
    h = min(ln_, pb.height())
    box = db.Box(bb.right + dist, yc - h // 2, bb.right + dist + wid, yc - h // 2 + h)
    c.shapes(li).insert(box)
    return box


def apply(patch_path, src, dst, top):
    p = load(patch_path)
    ly, c = _flat(src, top)
    op = p["op"]
    if op == "bridge":
        bridge(ly, c, p["layer"], p["nets"][0], p["nets"][1], p.get("width_um", 0.3))
    elif op == "open":
        open_net(ly, c, p["layer"], p["net"])
    elif op == "spacer":
        spacer(ly, c, p["layer"], p["distance_um"], p.get("width_um", 0.5), p.get("length_um", 2.0))
    else:
        raise PatchError(f"unknown op {op}")
    ly.write(dst)
    return p
