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


# Kelvin head (um, from the head's contact bar x1..x2 and the PCell's left body edge x)
K_SENSE_M1_W = 0.21                 # sense Metal1 island: Cont width + Via1 enclosure (V1.c)
K_SENSE_M1_H = 0.44                 # ... tall enough for the Metal1 minimum area (M1.d 0.09)
K_FORCE_M1_HH = 0.15                # force Metal1 half height: two Via1 rows + endcaps
K_FORCE_M1_LEFT = 0.16              # force Metal1 / strap left of the body edge (inside pSD)
K_BAR_ENC = 0.05                    # Metal1 enclosure of a contact bar (CntB.h1)
K_VIA_ENC = 0.05                    # Metal1 / Metal2 endcap enclosure of Via1


def rail_rows(design):
    """Rows whose head joins a string segment to a port net (the rails' tap rows)."""
    out = {}
    for d in design.devices:
        if d.leaf != "rppd_segment":
            continue
        k = d.where["slot"]
        for row, net in ((k, d.terms[0]), (k + 1, d.terms[1])):
            if net in design.ports:
                out[row] = net
    return out


def kelvin_head(cv, x_body, bar, y):
    """Force and sense contacts on the open head centred on y (rppd_segment.pcell_open).
    Returns the force strap's x range (its Metal2 must cover y +- K_FORCE_M1_HH there) and the
    sense point (x, y) whose Metal2 pad takes the tap line's Via2."""
    x1, x2 = bar
    # sense: one square contact at the bar's right end, its own Metal1 island, Via1, Metal2 pad
    sx1 = x2 - g.CNT
    sx2 = round(sx1 + K_SENSE_M1_W, 4)
    xs = round((sx1 + sx2) / 2, 4)
    cv.cbox("CONT", round(x2 - g.CNT / 2, 4), y, g.CNT, g.CNT)
    cv.box("M1", sx1, y - K_SENSE_M1_H / 2, sx2, y + K_SENSE_M1_H / 2)
    cv.stack1(xs, y)
    # force: the rest of the bar under a Metal1 that keeps M1.b from the sense island
    fx2 = round(sx1 - g.M1_SP, 4)
    bx2 = round(fx2 - K_BAR_ENC, 4)
    if bx2 - x1 < 2 * g.CNT:
        raise ValueError(f"rppd head bar {x1}..{x2} um too short for a Kelvin head")
    cv.box("CONT", x1, y - g.CNT / 2, bx2, y + g.CNT / 2)
    fx1 = round(x_body - K_FORCE_M1_LEFT, 4)
    cv.box("M1", fx1, y - K_FORCE_M1_HH, fx2, y + K_FORCE_M1_HH)
    # the strap: from the force Metal1's left edge to Mn.b short of the sense pad
    tx1, tx2 = fx1, round(xs - g.PAD2_W / 2 - g.MN_SP, 4)
    step = g.VIA + 0.22                                         # V1.b
    cols = []
    c = round(tx1 + K_VIA_ENC + g.HV, 4)
    while c + g.HV + 0.005 <= tx2 + 1e-9 and c + g.HV + 0.01 <= fx2 + 1e-9:
        cols.append(c)
        c = round(c + step, 4)
    if not cols:
        raise ValueError("no room for the force Via1 of a Kelvin head")
    nrow = int((2 * (K_FORCE_M1_HH - K_VIA_ENC) + 0.22 + 1e-9) // step)
    if nrow < 1:
        raise ValueError("no room for a row of force Via1 on a Kelvin head")
    rows = [round(y + (i - (nrow - 1) / 2) * step, 4) for i in range(nrow)]
    for cx in cols:
        for vy in rows:
            cv.via1(cx, vy)
    return (tx1, tx2), (xs, y)


def build(layout, design, pitch, name):
    cell = layout.create_cell(name)
    cv = g.Canvas(layout, cell)
    rails = rail_rows(design)
    heads = {}
    x_body = 0.0
    for d in design.devices:
        if d.leaf not in ("rppd_segment", "dummy_segment"):
            continue
        slot = d.where["slot"]
        leaf = rppd_segment if d.leaf == "rppd_segment" else dummy_segment
        opened = tuple(w for w, row in (("lo", slot), ("hi", slot + 1)) if row in rails)
        ps, p = leaf.draw(cv, d, x_body, round(slot * pitch, 4), opened)
        if abs(p - pitch) > 1e-6:
            raise ValueError(f"{d.name}: pitch {p} um, the column's is {pitch} um")
        for row, pin in zip((slot, slot + 1), ps):
            pin.row = row
            if row in heads and heads[row].net != pin.net:
                raise ValueError(f"row {row}: shared head on {heads[row].net} and {pin.net}")
            heads[row] = pin
    rows = sorted(heads)
    d0 = next(x for x in design.devices if x.leaf == "rppd_segment")
    c0 = rppd_segment.pcell(layout, d0.w, d0.l)
    bx1, bx2 = rppd_segment.bar_extent(c0, layout)
    bar = (round(x_body + bx1, 4), round(x_body + bx2, 4))
    bb = cell.dbbox()
    y_bot, y_top = round(bb.bottom, 4), round(bb.top, 4)
    bynet = {}
    for r in rows:
        bynet.setdefault(heads[r].net, []).append(heads[r])
    pins, ports = [], {}
    lo_row = rows[0]
    for net, ps in bynet.items():
        force = None
        for p in ps:
            if p.row in rails:
                (tx1, tx2), (xs, ys) = kelvin_head(cv, x_body, bar, p.y)
                force = (tx1, tx2, p.y)
                pins.append(g.Pin(net, xs, ys, p.row, g.T_TAP, kind="tap"))
                continue
            cv.stack1(p.x, p.y)
            pins.append(g.Pin(net, p.x, p.y, p.row, g.T_TAP, kind="tap"))
        if len(ps) > 1 or net in design.ports:
            x = ps[0].x
            lo, hi = min(p.y for p in ps), max(p.y for p in ps)
            if net in design.ports:
                if force is None:
                    raise ValueError(f"port net {net}: no rail head on a string segment")
                tx1, tx2, yf = force
                if lo_row in [p.row for p in ps]:
                    top = max(hi + g.LINE_END, yf + K_FORCE_M1_HH)
                    cv.box("M2", tx1, y_bot, tx2, top)
                    ports[net] = ("M2", tx1, y_bot, tx2, y_bot + 0.5)
                else:
                    bot = min(lo - g.LINE_END, yf - K_FORCE_M1_HH)
                    cv.box("M2", tx1, bot, tx2, y_top)
                    ports[net] = ("M2", tx1, y_top - 0.5, tx2, y_top)
            else:
                cv.vline("M2", x, lo, hi)
    return g.Tile(cell=cell, pins=pins, ports=ports, box=(round(bb.left, 4), y_bot, round(bb.right, 4), y_top))
