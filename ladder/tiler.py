"""Tiler: builds the ladder's layout from a Design (KLayout Python, kit PCells for rppd).

Floorplan: the resistor column (string tile) on the left, the four channel columns to its right,
every tap k on row k: its Metal3 tap line runs on the row's T_TAP track from the string's head
to the level-0 switch of every channel. A Metal3 VDD rail under the channel feet, the P+ guard
ring (VSS) around everything; port pins on the block edge: VREFN, OUT*, SEL* (Metal2, bottom),
VREFP (Metal2, top), VDD (Metal3, right), VSS (Metal1, the ring, bottom left).

build(design) returns (layout, top cell, wrapper cell, info); write() writes both GDS files.
"""
import time

from .leaves import guard_ring
from .tiles import geom as g, string_tile, channel_tile
from .tiles.geom import db

FEOL_GAP = 0.50       # between the FEOL of neighbouring tiles (covers EXTB.c, pSD.b, NW.d, Sal.d)
METAL_GAP = 0.30      # between the Metal1..3 of neighbouring tiles (line ends face each other)
RING_GAP = 0.70       # content to the guard ring's pSD
FEOL_LAYERS = ("ACTIV", "GATPOLY", "PSD", "NWELL", "CONT")
KIT_FEOL = ((111, 0), (28, 0), (128, 0))   # EXTBlock, SalBlock, PolyRes (drawn by the rppd PCell)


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
    # (_gap_needed measures each cell from its own origin, so the offsets chain)
    xs = []
    prev, x = st.cell, 0.0
    for t, _ in chs:
        x = round(x + _gap_needed(ly, prev, t.cell), 4)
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
    ix1, iy1 = g.on_grid(bb.left - RING_GAP, up=False), g.on_grid(bb.bottom - RING_GAP, up=False)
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
                cv.box(metal, a, BY1, c2, b + 0.01)
                pins[net] = (metal, a, BY1, c2, BY1 + 0.5)
            else:                                                   # top end
                cv.box(metal, a, d2 - 0.01, c2, BY2)
                pins[net] = (metal, a, BY2 - 0.5, c2, BY2)
    if rail:
        net, y, xa, xb = rail
        h = channel_tile.RAIL_H
        cv.box("M3", xa - g.LINE_END, y - h / 2, BX2, y + h / 2)
        pins[net] = ("M3", BX2 - 0.6, y - h / 2, BX2, y + h / 2)
    # the ring is the substrate's tie: every nmos bulk and every rppd's third terminal is on it
    vss = {d.terms[3] for d in design.devices if d.model.endswith("nmos")} | \
        {d.terms[2] for d in design.devices if d.model == "rppd"}
    if len(vss) != 1:
        raise ValueError(f"substrate nets {sorted(vss)}: one expected")
    vss = vss.pop()
    pins[vss] = ("M1", X1 + 0.5, BY1, X1 + 1.1, Y1 + guard_ring.RING_W)
    wrap = finish(ly, top, cv, design, pins)
    bb = top.dbbox()
    info = dict(pitch=pitch, box=(bb.left, bb.bottom, bb.right, bb.top),
                area_mm2=bb.width() * bb.height() * 1e-6,
                channel_x=xs, seconds=time.time() - t0, tracks=[u for _, u in chs])
    return ly, top, wrap, info


def finish(ly, top, cv, design, pins):
    """Pins of every port (refusing a port without one and a pin of no port), the origin moved to
    the block's lower left corner (LEF/DEF friendly), and the wrapper: one instance of the ladder
    with its own labels W<i> on the ladder's pins, in port order. Returns the wrapper cell."""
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
    wrap = ly.create_cell(f"{design.cell}_wrap")
    wv = g.Canvas(ly, wrap)
    wv.inst(top, 0.0, 0.0)
    for i, net in enumerate(design.ports):
        metal, a, b, c2, d2 = pins[net]
        wv.pin(metal, f"W{i}", a, b, c2, d2)
    return wrap


def write(ly, cell, path):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.select_cell(cell.cell_index())
    ly.write(path, opt)
