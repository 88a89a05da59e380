"""Tile: the resistor column. One rppd segment per row (kit PCell SG13_dev/rppd), stacked so
that neighbouring segments share their contact head: the head of row k is tap k. The dummies
sit below row 0 (RDN) and above the last row (RDP).

Routing is by net: a net with heads on more than one row (a dummy's far head and its rail) gets a
Metal2 strap down the column; every head gets a via stack up to Metal3, where the tiler lays the
tap line of its row (kind 'tap' pins). Port nets on a strap run on to the tile edge.
"""
from ..leaves import rppd_segment, dummy_segment
from . import geom as g


def pitch_of(layout, design):
    """Row pitch set by the segment: contact-to-contact length of the kit PCell."""
    d = next(x for x in design.devices if x.leaf == "rppd_segment")
    c = rppd_segment.pcell(layout, d.w, d.l)
    _, lo, hi = rppd_segment.head_geometry(c, layout)
    return round(hi - lo, 4)


def build(layout, design, pitch, name):
    cell = layout.create_cell(name)
    cv = g.Canvas(layout, cell)
    heads = {}
    for d in design.devices:
        if d.leaf not in ("rppd_segment", "dummy_segment"):
            continue
        slot = d.where["slot"]
        leaf = rppd_segment if d.leaf == "rppd_segment" else dummy_segment
        ps, p = leaf.draw(cv, d, 0.0, round(slot * pitch, 4))
        if abs(p - pitch) > 1e-6:
            raise ValueError(f"{d.name}: pitch {p} um, the column's is {pitch} um")
        for row, pin in zip((slot, slot + 1), ps):
            pin.row = row
            if row in heads and heads[row].net != pin.net:
                raise ValueError(f"row {row}: shared head on {heads[row].net} and {pin.net}")
            heads[row] = pin
    rows = sorted(heads)
    bb = cell.dbbox()
    y_bot, y_top = round(bb.bottom, 4), round(bb.top, 4)
    bynet = {}
    for r in rows:
        bynet.setdefault(heads[r].net, []).append(heads[r])
    pins, ports = [], {}
    lo_row = rows[0]
    for net, ps in bynet.items():
        for p in ps:
            cv.stack1(p.x, p.y)
            pins.append(g.Pin(net, p.x, p.y, p.row, g.T_TAP, kind="tap"))
        if len(ps) > 1 or net in design.ports:
            x = ps[0].x
            lo, hi = min(p.y for p in ps), max(p.y for p in ps)
            if net in design.ports:
                if lo_row in [p.row for p in ps]:
                    cv.box("M2", x - g.MN_W / 2, y_bot, x + g.MN_W / 2, hi + g.LINE_END)
                    ports[net] = ("M2", x - g.MN_W / 2, y_bot, x + g.MN_W / 2, y_bot + 0.5)
                else:
                    cv.box("M2", x - g.MN_W / 2, lo - g.LINE_END, x + g.MN_W / 2, y_top)
                    ports[net] = ("M2", x - g.MN_W / 2, y_top - 0.5, x + g.MN_W / 2, y_top)
            else:
                cv.vline("M2", x, lo, hi)
    return g.Tile(cell=cell, pins=pins, ports=ports, box=(round(bb.left, 4), y_bot, round(bb.right, 4), y_top))
