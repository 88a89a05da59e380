"""Tile: the chosen design's string (arch tree2), folded into columns (ladder.floorplan).

Each group g of G taps has a stack of its string segments in its own column; each segment is
RPPD_M (odd) fingers of the kit PCell SG13_dev/rppd stacked with neighbouring fingers sharing a
contact head, the fingers alternating in direction, so a segment from tap a to tap b shows the
heads a, b, a, b, ... and the next segment starts on the last one. All heads of one tap in a
column are strapped in Metal2 (a strap a parity of the tap, so neighbouring straps never meet);
the strap carries the share of the string current that turns between fingers, the same in every
segment. Each tap's sense head is the head it shares with the segment below in string order
(the segment boundary): no net current flows in or out of it, so the tap line taken off there
carries none of the string current (the Kelvin idea of the binary design's rail heads).

The string enters a column at the foot (group visited upwards) or at the top (downwards) and
leaves it at the other end; two consecutive groups join in a turnaround: a plate of Metal1 and
Metal2 (and Metal3) over the whole width of both heads, so the current turns with little
resistance (its resistance adds to one segment: see turnaround_ohm()).

Group 0 starts with the dummy RDN (all heads VREFN) below tap 0; the last group ends with the
dummy RDP (all heads VREFP) after tap N-1.

build() returns a geom.Tile: pins (kind 'tap', one per tap at the sense head's Metal1 jog end,
in tile coordinates), ports (VREFN, VREFP: Metal2 to the tile's foot), box.
"""
from .. import floorplan
from ..leaves import rppd_segment
from . import geom as g

HEAD = 1.06            # filled in from the PCell by head_pitch(); the value the kit gives at L = 0.5 um
STRAP_W = 0.80         # Metal2 strap width over the heads
JOG = 0.60             # Metal1 jog of a sense head beyond the body's right end (to the pin)
TURN_H = 4.0           # turnaround plate height beyond the end head (um)
COL_GAP = 1.0          # between the bodies of neighbouring columns (PCell pSD/EXTBlock edges 0.2 out)


def head_pitch(layout, w, l):
    c = rppd_segment.pcell(layout, w, l)
    _, lo, hi = rppd_segment.head_geometry(c, layout)
    return round(hi - lo, 4), lo


def units(design, grp, G):
    """The string units of group grp in string order: [(device, net_a, net_b)] where a is the
    entry-side net. Dummies count as units."""
    segs = {d.where["slot"]: d for d in design.devices if d.leaf == "rppd_segment"}
    dums = {d.name: d for d in design.devices if d.leaf == "dummy_segment"}
    n = design.taps
    out = []
    if grp == 0:
        d = dums["RDN"]
        out.append((d, d.terms[0], d.terms[0]))
    for k in range(grp * G, min(grp * G + G, n - 1)):
        d = segs[k]
        out.append((d, d.terms[0], d.terms[1]))
    if grp == G - 1:
        d = dums["RDP"]
        out.append((d, d.terms[0], d.terms[0]))
    return out


def heads(us, m):
    """Head nets in string order for the units `us` of m fingers each: [net, ...] and, per unit,
    the index of its first head. m odd: the unit's heads alternate a, b, a, b ..."""
    if m % 2 != 1:
        raise ValueError(f"RPPD_M = {m}: the folded string needs an odd finger count")
    nets, first = [], []
    for i, (d, a, b) in enumerate(us):
        if i == 0:
            nets.append(a)
        elif nets[-1] != a:
            raise ValueError(f"{d.name}: enters on {a}, the string is at {nets[-1]}")
        first.append(len(nets) - 1)
        for f in range(m):
            nets.append(b if f % 2 == 0 else a)
    return nets, first


def build(layout, design, name, order="serpentine", col_pitch=None, label_taps=False):
    """Draw the folded string of `design` (arch tree2) into a new cell `name`.
    col_pitch: distance between the columns' origins (default: body width + COL_GAP)."""
    s = design.sizes
    W, L, M = s["RPPD_W"], s["RPPD_L"], int(s.get("RPPD_M", 1))
    G = floorplan.groups(design.taps)
    colp = floorplan.column_of_group(design.taps, order)
    pitch, ylo = head_pitch(layout, W, L)
    cp = col_pitch if col_pitch is not None else g.on_grid(W + COL_GAP)
    cell = layout.create_cell(name)
    cv = g.Canvas(layout, cell)
    pc = rppd_segment.pcell(layout, W, L)
    # strap x (body coordinates): two parities either side of the body's centre
    from .tree2_array import strap_span
    xs = {par: g.on_grid(sum(strap_span(W, par)) / 2) for par in (0, 1)}
    tap_index = {floorplan_tap_net(k, design.taps): k for k in range(design.taps)}
    pins, ports, ends = [], {}, {}
    n_heads_ref = None
    for grp in range(G):
        us = units(design, grp, G)
        nets, first = heads(us, M)
        H = len(nets)
        up = floorplan.upward(grp)
        x0 = round(colp[grp] * cp, 4)
        # head j in string order sits at y = yj: upwards from the foot, or downwards from the top.
        # Group 0 carries RDN below tap 0: its foot is one unit lower (tap 0's head at y = 0).
        if grp == 0:
            y_of = lambda j: round((j - M) * pitch, 4)
        elif up:
            y_of = lambda j: round(j * pitch, 4)
        else:
            top = (G * M) * pitch                       # every column's top head: G units up
            y_of = lambda j, top=top: round(top - j * pitch, 4)
        # fingers: one PCell between consecutive heads (its lower contact on the lower head)
        for j in range(H - 1):
            y1 = min(y_of(j), y_of(j + 1))
            cv.inst(pc, x0, round(y1 - ylo, 4))
        # straps: every net's heads joined in Metal2 at its parity's x, Via1 on each head
        bynet = {}
        for j, net in enumerate(nets):
            bynet.setdefault(net, []).append(y_of(j))
        for net, ys in bynet.items():
            from .tree2_array import strap
            strap(cv, x0, W, tap_index[net] % 2, sorted(ys))
        # sense heads: the segment boundary of each tap whose switches this column serves;
        # a unit's first head (its entry) is the boundary with the unit before it
        for i, (d, a, b) in enumerate(us):
            if d.leaf != "rppd_segment":
                continue
            k = tap_index[a]
            j = first[i]
            _sense(cv, x0, W, y_of(j), a, k, pins)
        # tap N-1 (VREFP): the last segment's exit head, the boundary with RDP
        if grp == G - 1:
            iu = [i for i, u in enumerate(us) if u[0].leaf == "rppd_segment"][-1]
            jb = first[iu] + M
            net = us[iu][2]
            _sense(cv, x0, W, y_of(jb), net, tap_index[net], pins)
        ends[grp] = dict(x0=x0, entry=y_of(0), exit=y_of(H - 1), nets=(nets[0], nets[-1]),
                         lo=min(y_of(0), y_of(H - 1)), hi=max(y_of(0), y_of(H - 1)))
        n_heads_ref = H if n_heads_ref is None else n_heads_ref
    # turnarounds
    turns = []
    for (tap, c_from, c_to, where) in floorplan.turnarounds(design.taps, order):
        ga, gb = tap // G - 1, tap // G
        ea, eb = ends[ga], ends[gb]
        if ea["nets"][1] != eb["nets"][0]:
            raise ValueError(f"turnaround at tap {tap}: {ea['nets'][1]} to {eb['nets'][0]}")
        y = ea["exit"]
        if abs(y - eb["entry"]) > 1e-6:
            raise ValueError(f"turnaround at tap {tap}: ends at y {y} and {eb['entry']}")
        xa, xb = min(ea["x0"], eb["x0"]), max(ea["x0"], eb["x0"])
        x1, x2 = xa + 0.02, xb + W - 0.02
        if where == "top":
            y1, y2 = y - 0.15, y + TURN_H
        else:
            y1, y2 = y - TURN_H, y + 0.15
        _plate(cv, x1, y1, x2, y2)
        turns.append(dict(tap=tap, x1=x1, x2=x2, y1=y1, y2=y2, where=where))
    # rails to the foot: VREFN from group 0's tap-0 strap, VREFP from the last group's
    for net, grp in (("VREFN", 0), ("VREFP", G - 1)):
        e = ends[grp]
        xc = e["x0"] + xs[tap_index[net] % 2]
        ys = [y for y in (e["lo"],)]
        ports[net] = (xc, ys[0])
    bb = cell.dbbox()
    y_foot = round(bb.bottom, 4)
    for net, (xc, yb) in ports.items():
        # the strap runs on down to the tile's foot
        cv.box("M2", xc - STRAP_W / 2, y_foot, xc + STRAP_W / 2, yb + 0.15)
        ports[net] = ("M2", round(xc - STRAP_W / 2, 4), y_foot, round(xc + STRAP_W / 2, 4), y_foot + 0.5)
    bb = cell.dbbox()
    t = g.Tile(cell=cell, pins=pins, ports=ports,
               box=(round(bb.left, 4), round(bb.bottom, 4), round(bb.right, 4), round(bb.top, 4)))
    t.turns = turns
    t.pitch = pitch
    t.col_pitch = cp
    return t


def floorplan_tap_net(k, taps):
    from ..design import tap_net
    return tap_net(k, taps)


def _sense(cv, x0, W, y, net, k, pins):
    """The Metal1 jog of a sense head: the head's Metal1 bar runs on JOG beyond the body's right
    end, where a Via1 and a Metal2 pad take the tap line."""
    xe = round(x0 + W + JOG, 4)
    cv.box("M1", x0 + W - 0.5, y - 0.15, xe + 0.145, y + 0.15)
    cv.stack1(xe, y)
    pins.append(g.Pin(net, xe, y, kind="tap", row=k))


def _plate(cv, x1, y1, x2, y2):
    """Turnaround plate: Metal1, Metal2 and Metal3 over the same box, Via1 and Via2 arrays."""
    x1, y1 = g.on_grid(x1), g.on_grid(y1)
    x2, y2 = g.on_grid(x2, up=False), g.on_grid(y2, up=False)
    for m in ("M1", "M2", "M3"):
        cv.box(m, x1, y1, x2, y2)
    step = 0.19 + 0.29                 # V1.b1 / V2.b1: via space in an array
    # vias 0.6 um in from the box: clear of the straps' Via1 on the end head (V1.b 0.22)
    vx1, vx2 = x1 + 0.6, x2 - 0.6
    vy1, vy2 = y1 + 0.6, y2 - 0.6
    nx = int((vx2 - vx1 - 0.19) // step) + 1
    ny = int((vy2 - vy1 - 0.19) // step) + 1
    for i in range(nx):
        for j in range(ny):
            xx = g.on_grid(vx1 + 0.095 + i * step, up=False)
            yy = g.on_grid(vy1 + 0.095 + j * step, up=False)
            cv.via1(xx, yy)
            cv.via2(xx, yy)
