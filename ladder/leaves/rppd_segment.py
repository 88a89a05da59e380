"""Leaf: one rppd string segment (kit PCell SG13_dev/rppd, b=0), from tap k to tap k+1.

Netlist: RS<k> (a=lower tap, b=upper tap, bn=VSS).
Layout: drawn by the kit's PCell under `klayout -zz -r`; see draw().
"""
from ..design_types import Dev


def devices(k, lo, hi, s):
    """One segment; s["RPPD_M"] (default 1) parallel fingers, written as the device's m."""
    return [Dev(f"RS{k}", "rppd", (lo, hi, "VSS"), s["RPPD_W"], s["RPPD_L"], "rppd_segment",
                {"slot": k}, m=int(s.get("RPPD_M", 1)))]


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


def bar_extent(cell, layout):
    """x extent (um, cell coordinates) of the contact bar of the lower head: (x1, x2)."""
    li = layout.find_layer(6, 0)
    _, ylo, _ = head_geometry(cell, layout)
    xs = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        if abs((b.bottom + b.top) / 2 * layout.dbu - ylo) < 1e-3:
            xs += [b.left * layout.dbu, b.right * layout.dbu]
        it.next()
    return round(min(xs), 4), round(max(xs), 4)


# layers of a head's metal connection in the kit PCell: Cont, Metal1, Metal1 pin
_HEAD_LAYERS = ((6, 0), (8, 0), (8, 2))


def pcell_open(layout, w_um, l_um, which):
    """The kit PCell variant with one head left open: its Cont, Metal1 and Metal1 pin removed
    ('lo' or 'hi'); the poly, implants and blocks untouched. A static copy named rppd_open_*
    (the extraction flattens rppd* cells). The caller draws that head's contacts (a Kelvin head:
    separate force and sense contacts on one poly head)."""
    if which not in ("lo", "hi"):
        raise ValueError(f"head {which!r}: 'lo' or 'hi'")
    name = f"rppd_open_{which}_w{w_um:g}_l{l_um:g}".replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name)
    src = pcell(layout, w_um, l_um)
    _, ylo, yhi = head_geometry(src, layout)
    ycut = ylo if which == "lo" else yhi
    c = layout.create_cell(name)
    c.copy_tree(src)
    c.flatten(True)
    dbu = layout.dbu
    for ld in _HEAD_LAYERS:
        li = layout.find_layer(*ld)
        if li is None:
            continue
        sh = c.shapes(li)
        gone = [s for s in sh.each() if s.bbox().bottom * dbu < ycut < s.bbox().top * dbu]
        if not gone:
            raise RuntimeError(f"rppd PCell: no {ld} shape on the {which} head")
        for s in gone:
            sh.erase(s)
    return c


def draw(cv, dev, x, y_lo, open_heads=()):
    """Place the kit PCell for `dev` so its lower contact row is centred on y_lo and its body
    starts at x. Terminal a is the lower head, b the upper head (the row above, one pitch up).
    open_heads: () or one of ("lo",), ("hi",): that head is drawn without its Cont
    and Metal1 (pcell_open); the caller contacts it.
    Returns the two Metal1 pins (geom.Pin, kind 'head') and the pitch (contact to contact)."""
    from ..tiles import geom as g
    c = pcell(cv.ly, dev.w, dev.l)
    xc, ylo, yhi = head_geometry(c, cv.ly)
    if len(open_heads) > 1:
        raise ValueError(f"{dev.name}: one open head at most")
    if open_heads:
        c = pcell_open(cv.ly, dev.w, dev.l, open_heads[0])
    cv.inst(c, x, round(y_lo - ylo, 4))
    pitch = round(yhi - ylo, 4)
    return [g.Pin(dev.terms[0], round(x + xc, 4), y_lo, kind="head"),
            g.Pin(dev.terms[1], round(x + xc, 4), round(y_lo + pitch, 4), kind="head")], pitch
