"""Tiler: builds the ladder's layout from a Design (KLayout Python, kit PCells for rppd).

Floorplan: the resistor column (string tile) on the left, the four channel columns to its right,
every tap k on row k: its Metal3 tap line runs on the row's T_TAP track from the string's head
to the level-0 switch of every channel. A Metal3 VDD rail under the channel feet, the P+ guard
ring (VSS) around everything; port pins on the block edge: VREFN, OUT*, SEL* (Metal2, bottom),
VREFP (Metal2, top), VDD (Metal3, right), VSS (Metal1, the ring's left side). Every pin's centre
lies on a routing track of its layer (TRACKS): each channel is set right by what brings most of
its Metal2 ports onto tracks, the others jog onto one in the gap under the tiles.

build(design) returns (layout, top cell, wrapper cell, info); write() writes both GDS files.
"""
import math
import time

from .leaves import guard_ring
from .tiles import geom as g, string_tile, channel_tile
from .tiles.geom import db

FEOL_GAP = 0.50       # between the FEOL of neighbouring tiles (covers EXTB.c, pSD.b, NW.d, Sal.d)
METAL_GAP = 0.30      # between the Metal1..3 of neighbouring tiles (line ends face each other)
RING_GAP = 0.70       # content to the guard ring's pSD
FEOL_LAYERS = ("ACTIV", "GATPOLY", "PSD", "NWELL", "CONT")
KIT_FEOL = ((111, 0), (28, 0), (128, 0))   # EXTBlock, SalBlock, PolyRes (drawn by the rppd PCell)

# Routing tracks of the kit's OpenROAD platform: $FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl
# (sourced by ORFS's floorplan step) lays Metal1 and Metal3 tracks every 0.48 um and Metal2 tracks
# every 0.42 um, offset 0 from the die's origin; the kit's tech LEF (lef/sg13g2_tech.lef) makes
# Metal1 and Metal3 horizontal, Metal2 vertical. The detailed router wants a track of the layer's
# direction through the centre of every pin rectangle no wider than the layer's minimum width
# (DRT-0419). Every pin centre lies a whole number of pitches from the block's origin (its lower
# left corner, LEF ORIGIN 0 0): so every pin is on its track when the block is placed with its
# origin x a multiple of 0.42 um and y a multiple of 0.48 um (orientation R0). (The tech LEF's own
# PITCH values, which a bare `make_tracks` would take instead, swap the two: Metal2 0.48 um,
# Metal1/Metal3 0.42 um; they are not the platform's.) layer -> (axis of the centre, pitch um)
TRACKS = {"M1": ("y", 0.48), "M2": ("x", 0.42), "M3": ("y", 0.48)}
PIN_H = 0.5           # pin rectangle's length into the block from its edge


def _xrange(layout, cell, layers):
    """x extent (um) of a cell on a set of layers (names or (layer, datatype))."""
    x1, x2 = None, None
    for ln in layers:
        ld = g.LAYERS[ln] if isinstance(ln, str) else ln
        li = layout.find_layer(*ld)
        if li is None:
            continue
        b = cell.dbbox_per_layer(li)
        if b.empty():
            continue
        x1 = b.left if x1 is None else min(x1, b.left)
        x2 = b.right if x2 is None else max(x2, b.right)
    return x1, x2


def _gap_needed(layout, left, right):
    """Smallest offset of `right` cell's origin from `left`'s so that their extents keep the gaps."""
    need = 0.0
    for group, gap in ((FEOL_LAYERS + KIT_FEOL, FEOL_GAP), (("M1",), METAL_GAP), (("M2",), METAL_GAP),
                       (("M3",), METAL_GAP)):
        a = _xrange(layout, left, group)
        b = _xrange(layout, right, group)
        if a[1] is None or b[0] is None:
            continue
        need = max(need, a[1] + gap - b[0])
    return g.on_grid(need)


# ---- pins on routing tracks ------------------------------------------------------------------

def _nm(v):
    return round(v * 1000)


def track_of(metal, v, org):
    """The track of `metal` nearest to v (um, along the layer's track axis); tracks lie a whole
    number of pitches from org."""
    p = _nm(TRACKS[metal][1])
    return (_nm(org) + round((_nm(v) - _nm(org)) / p) * p) / 1000


def on_track(metal, rect, org=(0.0, 0.0)):
    """Whether the centre of rect (x1, y1, x2, y2) lies on a track of `metal` (tracks from org)."""
    axis, p = TRACKS[metal]
    c2 = _nm(rect[0]) + _nm(rect[2]) - 2 * _nm(org[0]) if axis == "x" else \
        _nm(rect[1]) + _nm(rect[3]) - 2 * _nm(org[1])
    return c2 % (2 * _nm(p)) == 0


def align_shift(centres, org, metal="M2"):
    """The smallest shift >= 0 (um) of a group of pin centres that puts the most of them on
    tracks of `metal` (tracks from org)."""
    p = _nm(TRACKS[metal][1])
    cs = [_nm(c) - _nm(org) for c in centres]
    best = (0, 0)
    for c in cs:
        d = -c % p
        n = sum((c2 + d) % p == 0 for c2 in cs)
        if n > best[0] or (n == best[0] and d < best[1]):
            best = (n, d)
    return best[1] / 1000


def narrow(w, metal="M2"):
    """A strip too narrow to hold a pin of the minimum width centred on any track."""
    return w < g.MN_W + TRACKS[metal][1] - 1e-6


def edge_pin(cv, metal, x1, x2, y_edge, y_end, org_x):
    """A port's vertical strip [x1, x2] from the block edge y_edge to the port's end y_end, and its
    pin (PIN_H long at the edge) centred on a track of `metal` (tracks from org_x): a strip on a
    track runs straight; a wide one too, its pin the part of it centred on the nearest track; a
    narrow one jogs onto the nearest track just past the pin. Returns the pin (metal, x1, y1, x2, y2)."""
    w = round(x2 - x1, 4)
    xc = (x1 + x2) / 2
    xt = track_of(metal, xc, org_x)
    off = abs(xt - xc)
    s = 1 if y_end > y_edge else -1
    y_pin = round(y_edge + s * PIN_H, 4)
    py1, py2 = min(y_edge, y_pin), max(y_edge, y_pin)
    if off < 1e-6 or w - 2 * off >= g.MN_W - 1e-6:
        cv.box(metal, x1, y_edge, x2, y_end)
        h = w / 2 - off
        return (metal, round(xt - h, 4), py1, round(xt + h, 4), py2)
    yj = round(y_pin + s * w / 2, 4)                       # the jog's centre line
    if s * (y_end - yj) < w / 2 + g.MN_SP:
        raise ValueError(f"no room to jog the port strip at x {xc:.3f} onto a {metal} track")
    cv.box(metal, xt - w / 2, y_edge, xt + w / 2, yj)
    cv.box(metal, min(xc, xt) - w / 2, yj - w / 2, max(xc, xt) + w / 2, yj + w / 2)
    cv.box(metal, x1, yj, x2, y_end)
    return (metal, round(xt - w / 2, 4), py1, round(xt + w / 2, 4), py2)


def fan_out(lines, org, metal="M3", w=g.MN_W):
    """Horizontal lines [(net, y)] running to the block's right edge, moved onto tracks of `metal`
    (tracks from org): {net: (track y, slot of its jog or None)}. The tracks keep the lines'
    order, one pitch apart at least, as near the lines as they come (the largest move the least).
    Jog slots stand w + Mn.b apart, slot 0 leftmost: where two neighbours both move the same way
    and the one following the other would come too near it before jogging, the one ahead jogs
    first (a slot further left)."""
    p = TRACKS[metal][1]
    ls = sorted(lines, key=lambda t: t[1])
    if not ls:
        return {}
    best = None
    k0 = round((ls[0][1] - org) / p)
    for k in range(k0 - 3, k0 + 4):
        t = [round(org + k * p, 4)]
        for _, y in ls[1:]:
            t.append(round(max(track_of(metal, y, org), t[-1] + p), 4))
        d = [round(tt - y, 4) for tt, (_, y) in zip(t, ls)]
        key = (max(abs(v) for v in d), sum(abs(v) for v in d))
        if best is None or key < best[0]:
            best = (key, t, d)
    _, t, d = best
    gap = w + g.MN_SP - 1e-6
    slot = [0] * len(ls)
    for i in range(len(ls) - 2, -1, -1):                  # moving up: the upper one first
        if d[i] > 0 and d[i + 1] > 0 and ls[i + 1][1] - (ls[i][1] + d[i]) < gap:
            slot[i] = slot[i + 1] + 1
    for i in range(1, len(ls)):                           # moving down: the lower one first
        if d[i] < 0 and d[i - 1] < 0 and (ls[i][1] + d[i]) - ls[i - 1][1] < gap:
            slot[i] = slot[i - 1] + 1
    return {net: (t[i], None if abs(d[i]) < 1e-6 else slot[i]) for i, (net, _) in enumerate(ls)}


def check_space(cv, name, box, space=g.MN_SP):
    """Spacing (notches too) of layer `name` inside box (um) of the canvas's cell, every level:
    the pins' wiring is checked where it is drawn, so a clash is refused instead of written."""
    li = cv.li(name)
    b = db.Box(*(g.snap(v) for v in box))
    r = (db.Region(cv.cell.begin_shapes_rec_overlapping(li, b)) & db.Region(b)).merged()
    bad = r.space_check(g.snap(space))
    if not bad.is_empty():
        e = next(iter(bad.each())).first
        raise ValueError(f"pin wiring on {name} closer than {space} um near ({e.p1.x / 1000:.3f}, "
                         f"{e.p1.y / 1000:.3f}) um")


def build(design, label_nets=True):
    t0 = time.time()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(design.cell)
    cv = g.Canvas(ly, top)

    pitch = string_tile.pitch_of(ly, design)
    if pitch < g.ROW_MIN:
        raise ValueError(f"rppd segment pitch {pitch} um is below the switch row's {g.ROW_MIN} um: "
                         "lengthen the segment or add a head spacer (not implemented)")
    st = string_tile.build(ly, design, pitch, f"{design.cell}_string")
    channels = sorted({d.where["ch"] for d in design.devices if "ch" in d.where})
    chs = []
    for c in channels:
        chs.append(channel_tile.build(ly, design, c, pitch, f"{design.cell}_ch{c}"))

    # ---- placement: string at x = 0, channels to its right ------------------------------------
    # (_gap_needed measures each cell from its own origin, so the offsets chain). The block's
    # origin (the ring's outer pSD edge on the left) follows from the string tile alone; each
    # channel is set right by what puts most of its narrow Metal2 ports on tracks.
    ix1 = g.on_grid(st.cell.dbbox().left - RING_GAP, up=False)
    org_x = round(ix1 - guard_ring.RING_W - g.PSD_C1, 4)
    xs = []
    prev, x = st.cell, 0.0
    for t, _ in chs:
        x = round(x + _gap_needed(ly, prev, t.cell), 4)
        x = round(x + align_shift([x + (a + c) / 2 for (m, a, _, c, _) in t.ports.values()
                                   if m == "M2" and narrow(c - a)], org_x), 4)
        xs.append(x)
        cv.inst(t.cell, x, 0.0)
        prev = t.cell
    cv.inst(st.cell, 0.0, 0.0)

    # ---- tap lines (Metal3, row track T_TAP) and the VDD rail ---------------------------------
    ext = [(p, 0.0) for p in st.pins] + [(p, x) for (t, _), x in zip(chs, xs) for p in t.pins]
    lines = {}
    for p, dx in ext:
        key = (p.kind, p.net, round(p.y, 4))
        lines.setdefault(key, []).append(round(p.x + dx, 4))
    rail = None
    for (kind, net, y), xl in sorted(lines.items(), key=lambda kv: (kv[0][2], kv[0][1])):
        if kind == "supply":
            rail = (net, y, min(xl), max(xl))
            for xx in xl:
                cv.via2(xx, y)
            continue
        if len(xl) < 2:
            continue                          # a dummy's far head: strapped in Metal2 by the tile
        for xx in xl:
            cv.via2(xx, y)
        cv.hline("M3", min(xl), max(xl), y)
        if label_nets and net not in design.ports:
            cv.text("M3_TXT", net, g.on_grid(min(xl) + g.TRACK_PITCH), y)

    # internal nets of the channels carry their netlist names too (text only, no pin shape, in
    # this cell): the decode trees are symmetric enough that KLayout's netlist compare can pair
    # their nodes wrongly by structure alone (seen at 64 taps); names anchor it. A label can
    # neither join two pieces of a net nor hide a short: both still show as a mismatch.
    if label_nets:
        for (t, _), x in zip(chs, xs):
            for net, layer, lx, ly_ in t.labels:
                cv.text(layer, net, round(lx + x, 4), ly_)

    # ---- guard ring -------------------------------------------------------------------------
    bb = top.dbbox()
    if g.on_grid(bb.left - RING_GAP, up=False) != ix1:
        raise ValueError(f"the block's left edge is not the string tile's ({bb.left} um)")
    iy1 = g.on_grid(bb.bottom - RING_GAP, up=False)
    ix2, iy2 = g.on_grid(bb.right + RING_GAP), g.on_grid(bb.top + RING_GAP)
    outer = guard_ring.draw(cv, ix1, iy1, ix2, iy2)
    X1, Y1, X2, Y2 = outer
    # substrate-tie strips of the channels run on into the ring
    for (t, _), x in zip(chs, xs):
        for net, a, b, m1 in t.strips:
            for (y1, y2) in ((iy1, t.box[1]), (t.box[3], iy2)):
                cv.box("ACTIV", x + a, y1, x + b, y2)
                cv.box("PSD", x + a - g.PSD_C1, y1, x + b + g.PSD_C1, y2)
                cv.box("M1", x + m1[0], y1, x + m1[1], y2)

    # ---- ports: pin metal runs out to the block edge (the ring's pSD edge) ---------------------
    E = g.PSD_C1
    BX1, BY1, BX2, BY2 = X1 - E, Y1 - E, X2 + E, Y2 + E
    pins = {}
    for t, dx in [(st, 0.0)] + [(t, x) for (t, _), x in zip(chs, xs)]:
        for net, (metal, a, b, c2, d2) in t.ports.items():
            a, c2 = a + dx, c2 + dx
            if b <= t.box[1] + 1e-6:                                    # bottom end
                pins[net] = edge_pin(cv, metal, a, c2, BY1, b + 0.01, BX1)
            else:                                                   # top end
                pins[net] = edge_pin(cv, metal, a, c2, BY2, d2 - 0.01, BX1)
    check_space(cv, "M2", (BX1, BY1, BX2, iy1 + RING_GAP))
    check_space(cv, "M2", (BX1, iy2 - RING_GAP, BX2, BY2))
    if rail:
        net, y, xa, xb = rail
        h = channel_tile.RAIL_H
        cv.box("M3", xa - g.LINE_END, y - h / 2, BX2, y + h / 2)
        pins[net] = supply_pin(cv, y, h, BX2, BY1)
    # the ring is the substrate's tie: every nmos bulk and every rppd's third terminal is on it
    vss = {d.terms[3] for d in design.devices if d.model.endswith("nmos")} | \
        {d.terms[2] for d in design.devices if d.model == "rppd"}
    if len(vss) != 1:
        raise ValueError(f"substrate nets {sorted(vss)}: one expected")
    vss = vss.pop()
    pins[vss] = ring_pin(X1, Y1, BX1, BY1)
    wrap = finish(ly, top, cv, design, pins)
    bb = top.dbbox()
    info = dict(pitch=pitch, box=(bb.left, bb.bottom, bb.right, bb.top),
                area_mm2=bb.width() * bb.height() * 1e-6,
                channel_x=xs, seconds=time.time() - t0, tracks=[u for _, u in chs])
    return ly, top, wrap, info


def supply_pin(cv, y, h, bx2, org_y):
    """The Metal3 supply rail's pin at the right edge (bx2): a pad 0.6 um long at the edge
    widens the rail (h tall, centred on y) onto the nearest Metal3 track, the pin h tall on it.
    The pad keeps >= 0.49 um from the content (the ring's gap and width lie between)."""
    yt = track_of("M3", y, org_y)
    if abs(yt - y) > 1e-6:
        cv.box("M3", bx2 - 0.6, min(y, yt) - h / 2, bx2, max(y, yt) + h / 2)
    return ("M3", bx2 - 0.6, round(yt - h / 2, 4), bx2, round(yt + h / 2, 4))


def ring_pin(x1, y1, bx1, by1):
    """The substrate's (VSS) pin on the guard ring's left side (outer edges x1, y1), 0.6 um tall,
    centred on the first Metal1 track above the ring's bottom side: Metal1 from the block edge
    bx1 across the ring and a tab 0.3 um on into the ring's gap (the content keeps 0.4 um)."""
    p = TRACKS["M1"][1]
    lo = y1 + guard_ring.RING_W + 0.3 - by1
    yt = round(by1 + math.ceil(lo / p - 1e-9) * p, 4)
    return ("M1", bx1, round(yt - 0.3, 4), round(x1 + guard_ring.RING_W + 0.3, 4), round(yt + 0.3, 4))


def finish(ly, top, cv, design, pins):
    """Pins of every port (refusing a port without one and a pin of no port), the origin moved to
    the block's lower left corner (LEF/DEF friendly; a pin whose centre is then off its layer's
    track, TRACKS, is refused), every cell under the top renamed <top>__<name> (the kit's PCell
    variants are named after the device, rppd, nmos, ...; merged into a chip's GDS, such names
    would clash), and the wrapper: one instance of the ladder with its own labels W<i> on the
    ladder's pins, in port order. Returns the wrapper cell."""
    missing = [p for p in design.ports if p not in pins]
    extra = [p for p in pins if p not in design.ports]
    if missing or extra:
        raise ValueError(f"ports without a pin: {missing}; pins not ports: {extra}")
    for net in design.ports:
        metal, a, b, c2, d2 = pins[net]
        cv.pin(metal, net, a, b, c2, d2)
    bb = top.dbbox()
    dx, dy = -round(bb.left, 4), -round(bb.bottom, 4)
    top.transform(db.Trans(g.snap(dx), g.snap(dy)))
    pins = {n: (m, a + dx, b + dy, c2 + dx, d2 + dy) for n, (m, a, b, c2, d2) in pins.items()}
    off = [n for n, (m, *r) in pins.items() if not on_track(m, r)]
    if off:
        raise ValueError(f"pins off their routing track: {off}")
    rename_cells(ly, top)
    wrap = ly.create_cell(f"{design.cell}_wrap")
    wv = g.Canvas(ly, wrap)
    wv.inst(top, 0.0, 0.0)
    for i, net in enumerate(design.ports):
        metal, a, b, c2, d2 = pins[net]
        wv.pin(metal, f"W{i}", a, b, c2, d2)
    return wrap


def rename_cells(ly, top):
    """Every cell under `top` renamed <top>__<name>, a leading '<top>_' of its name dropped
    (ladder16_taps -> ladder16__taps, rppd -> ladder16__rppd). Refuses a clash or a cell that
    keeps its old name."""
    pre = top.name + "__"
    want = {}
    for ci in top.called_cells():
        n = ly.cell(ci).name
        want[ci] = pre + (n[len(top.name) + 1:] if n.startswith(top.name + "_") else n)
    if len(set(want.values())) != len(want) or any(
            ly.has_cell(n) and ly.cell(n).cell_index() not in want for n in want.values()):
        raise ValueError(f"cell names under {top.name} clash once prefixed")
    for ci, n in want.items():
        ly.rename_cell(ci, n)
    kept = [ly.cell(ci).name for ci, n in want.items() if ly.cell(ci).name != n]
    if kept:
        raise ValueError(f"cells not renamed: {kept}")


def write(ly, cell, path):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)
