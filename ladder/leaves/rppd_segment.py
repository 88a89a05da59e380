"""Leaf: one rppd string segment (kit PCell SG13_dev/rppd, b=0), from tap k to tap k+1.

Netlist: RS<k> (a=lower tap, b=upper tap, bn=VSS).
Layout: drawn by the kit's PCell under `klayout -zz -r`; see draw().
"""
from ..design_types import Dev


def devices(k, lo, hi, s):
    return [Dev(f"RS{k}", "rppd", (lo, hi, "VSS"), s["RPPD_W"], s["RPPD_L"], "rppd_segment",
                {"slot": k})]


def pcell(layout, w_um, l_um):
    """The kit PCell variant for one segment (needs the SG13_dev library: klayout -zz)."""
    c = layout.create_cell("rppd", "SG13_dev", {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "b": 0})
    if c is None:
        raise RuntimeError("kit PCell library SG13_dev not found: run under klayout -zz with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return c


def head_geometry(cell, layout):
    """Contact geometry of a PCell variant: (x centre, lower contact y, upper contact y), um.
    Read from the cell's own Cont shapes, so a kit change shows up here, not as a wrong wire."""
    li = layout.find_layer(6, 0)
    if li is None:
        raise RuntimeError("rppd PCell has no Cont layer")
    boxes = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        boxes.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    if not boxes:
        raise RuntimeError("rppd PCell has no contacts")
    dbu = layout.dbu
    ys = sorted({(b.bottom + b.top) / 2 for b in boxes})
    xs = [(b.left + b.right) / 2 for b in boxes]
    x0 = (min(xs) + max(xs)) / 2
    return round(x0 * dbu, 4), round(ys[0] * dbu, 4), round(ys[-1] * dbu, 4)


def draw(cv, dev, x, y_lo):
    """Place the kit PCell for `dev` so its lower contact row is centred on y_lo and its body
    starts at x. Terminal a is the lower head, b the upper head (the row above, one pitch up).
    Returns the two Metal1 pins (geom.Pin, kind 'head') and the pitch (contact to contact)."""
    from ..tiles import geom as g
    c = pcell(cv.ly, dev.w, dev.l)
    xc, ylo, yhi = head_geometry(c, cv.ly)
    cv.inst(c, x, round(y_lo - ylo, 4))
    pitch = round(yhi - ylo, 4)
    return [g.Pin(dev.terms[0], round(x + xc, 4), y_lo, kind="head"),
            g.Pin(dev.terms[1], round(x + xc, 4), round(y_lo + pitch, 4), kind="head")], pitch
