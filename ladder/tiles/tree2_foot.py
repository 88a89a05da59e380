"""Tile part: the foot of the chosen design's tap array (arch tree2): below row -1 (the level-2
switches, drawn by ladder.tiles.tree2_array with level2=True), from top to bottom:

  * the gate channel: Metal3 tracks joining each level-2 gate (DH<c>_<g> on the nmos, DHB on the
    pmos; Metal2 down from its pad) to the high decoder's output that drives it (Metal2 up from
    the cell);
  * the decoder row: the high decoder's lines (ladder.leaves.dec_cell, one NAND + inverter a
    line) and the address inverters, side by side; a continuous Metal1 VSS rail and Metal3 VDD
    rail along their tops, on which the array's supply strips land;
  * the select band: Metal3 tracks of SEL<c>_<b> and SB<c>_<b>, each cell's inputs by Metal2
    stubs down to them; SEL<c>_<b> comes in from the block's foot under its address inverter.

Tracks are given by interval colouring (left-edge), so nets whose spans never overlap share a
track. A cell is placed no closer than RISER_CLEAR to any Metal2 that comes down from above, so
its risers never meet one.
"""
from . import geom as g
from ..leaves import dec_cell

TRACK = 0.42
RISER_CLEAR = 0.45
CH_TOP_GAP = 0.45         # level-2 gate pads (their Metal2 pad bottom) to the first channel track


def interval_tracks(spans):
    """{net: track} for {net: (lo, hi)}: greedy left-edge colouring (the channel tile's)."""
    from .channel_tile import _interval_tracks
    return _interval_tracks(list(spans), spans)


def lines_of(design, level):
    """{(channel, index): [devices]} of the decoder lines of `level` ("dec_high", "dec_low") or
    of the address inverters ("addr")."""
    out = {}
    for d in design.devices:
        w = d.where
        if d.leaf == "onehot_decoder" and w.get("level") == level:
            out.setdefault((w["channel"], w["index"]), []).append(d)
        elif level == "addr" and d.leaf == "inverter" and w.get("level") == "addr":
            out.setdefault((w["channel"], w["index"]), []).append(d)
    return out


def constrained_tracks(spans, below):
    """{net: track} (0 = top) by the constrained left-edge algorithm: nets whose spans overlap
    never share a track, and a net n lies at least two tracks below every net in below[n]
    (vertical constraints: the Metal2 coming up from n's riser would otherwise meet theirs
    coming down). Raises on a cycle."""
    out, t = {}, 0
    left = sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n))
    while len(out) < len(spans):
        end, placed_any = None, False
        for n in left:
            if n in out:
                continue
            # two tracks apart at least: the Metal2 ends (0.145 past the via) keep 0.21 um
            if any(b not in out or out[b] >= t - 1 for b in below.get(n, ())):
                continue
            lo, hi = spans[n]
            if end is not None and lo <= end:
                continue
            out[n] = t
            end = hi
            placed_any = True
        if not placed_any:
            stuck = [n for n in spans if n not in out]
            if any(b not in out for n in stuck for b in below.get(n, ())):
                if t > len(spans) + 2:
                    raise ValueError(f"channel: cyclic vertical constraints among {sorted(stuck)[:6]}")
        t += 1
        if t > 4 * len(spans) + 4:
            raise ValueError(f"channel: no track order for {sorted(n for n in spans if n not in out)[:6]}")
    return out


def _free(x_lo, x_hi, forbid):
    return all(x_hi <= a or x_lo >= b for a, b in forbid)


def build(cv, design, arr, x_start, x_end, reserve=(), side=None):
    """Draw the foot into canvas cv (the block's top cell), under the tap array tile `arr`
    (tree2_array.build(..., level2=True)) and, when given, the low decoder `side`
    (tree2_side.build: its verticals come down into the foot; its cells' x ranges take the low
    address inverters). x_start: the foot's left end; x_end: None (as far as the cells need) or
    a limit. reserve: x ranges kept free of cells (the rails' Metal2 going down). Without a side
    the low bits' SB nets leave the foot as pins. Returns a dict: pins, rails' y, the bottom."""
    from ..leaves import tree2
    lb = tree2.split(design.taps)[1]
    gate_pins = arr.gate_pins                       # (net, x, y pad) of the level-2 gates
    pad_bot = min(y for _, _, y in gate_pins) - 0.25
    y_t0 = round(pad_bot - CH_TOP_GAP, 4)           # first channel track
    addr = lines_of(design, "addr")
    high = lines_of(design, "dec_high")
    # risers keep clear of the VDD strips' landings; clashes with the gates' Metal2 are left to
    # the channel's vertical constraints (constrained_tracks)
    forbid_risers = [(x - 0.5, x + 0.5) for net, x in arr.ties if net == "VDD"]
    forbid_cells = [tuple(r) for r in reserve]
    side_v = side["verticals"] if side else []
    forbid_cells += [(x - w / 2 - 0.35, x + w / 2 + 0.35) for _, x, w in side_v]
    col_x = {}
    for (c, grp), x in arr.bus_x.items():
        col_x.setdefault(grp, []).append(x)
    low_addr = [k for k in sorted(addr) if k[1] < lb]
    high_addr = [k for k in sorted(addr) if k[1] >= lb]
    # prototypes (cells of one kind and size draw alike)
    from .geom import Canvas
    probe_ly = cv.ly.__class__()
    probe_ly.dbu = 0.001
    pc = Canvas(probe_ly, probe_ly.create_cell("probe"))
    proto = {}

    # every cell's NWell has its own tie (a well without one floats); the substrate ties (P+,
    # one common substrate) go in every other cell, each within 20 um of every nmos (LU.b)
    def ties(i):
        return dict(ptie=i % 2 == 0, ntie=True)

    def cell_of(kind, devs, i):
        sig = (_sig(kind, devs), i % 2)
        if sig not in proto:
            proto[sig] = dec_cell.draw(pc, devs, 0.0, 0.0, vdd_layer="M3",
                                       out_extra=0.6 if kind == "addr" else 0.0, **ties(i))
        return proto[sig]

    placed = []

    def place(kind, key, devs, want, limit=None):
        r0 = cell_of(kind, devs, len(placed))
        xx = g.on_grid(want)
        for _ in range(20000):
            risers = [px for _, (px, _) in r0["roles"].items()] if kind == "high" else []
            ok = _free(xx, xx + r0["width"], forbid_cells) and \
                all(_free(xx + rx - 0.1, xx + rx + 0.1, forbid_risers) for rx in risers) and \
                all(_free(xx, xx + r0["width"], [(a, a + w)]) for (_, _, _, a, w) in placed)
            if ok and (limit is None or xx + r0["width"] <= limit + 1e-6):
                break
            xx = round(xx + 0.05, 4)
            if limit is not None and xx + r0["width"] > limit + 1e-6:
                return None
        else:
            raise ValueError(f"no room for decoder cell {key} in the foot")
        placed.append((kind, key, devs, xx, r0["width"]))
        return xx + r0["width"]

    def into_slots(key):
        """Place an address inverter in the first slot with room; False when none has."""
        for si, (a, b) in enumerate(slots):
            e = place("addr", key, addr[key], a, limit=b)
            if e is not None:
                slots[si] = (e, b)
                return True
        return False

    # low address inverters under the side's cell columns (else at the left end); high ones into
    # what room the side leaves, the rest after the high lines
    slots = list(side["cell_ranges"]) if side else []
    for key in low_addr:
        if not into_slots(key):
            place("addr", key, addr[key], x_start)
    rest = [key for key in high_addr if not into_slots(key)]
    # high lines from the first column's switches on, then the rest of the address inverters
    x = max([x_start] + [a + w for (_, _, _, a, w) in placed])
    for grp in sorted(col_x):
        for c in range(4):
            key = (c, grp)
            x = place("high", key, high[key], max(x, min(col_x[grp]) - 6.0))
    for key in rest:
        x = place("addr", key, addr[key], x)
    x_hi_row = max(a + w for (_, _, _, a, w) in placed)
    if x_end is not None and x_hi_row > x_end + 1e-6:
        raise ValueError(f"the foot's decoder row runs past its end ({x_hi_row:.2f} > {x_end:.2f} um)")
    # channel nets: one a level-2 gate; spans from the gate to the cell's riser
    riser = {}
    for i, (kind, key, devs, xx, _) in enumerate(placed):
        r0 = cell_of(kind, devs, i)
        inv = [d for d in devs if d.model.endswith("nmos") and d.where.get("stage") != "nand"][0]
        for role, (rx, ry_) in r0["roles"].items():
            riser[inv.terms[0] if role == "Y" else inv.terms[1]] = (round(xx + rx, 4), ry_)
    gate_at = {net: (x, y) for net, x, y in gate_pins}
    spans = {}
    for net, (gx, gy) in gate_at.items():
        if net not in riser:
            raise ValueError(f"level-2 gate net {net}: no decoder output")
        rx = riser[net][0]
        spans[net] = (min(gx, rx) - 0.3, max(gx, rx) + 0.3)
    below = {}
    for a in spans:
        xr_ = riser[a][0]
        below[a] = [b for b, (xg, _) in gate_at.items() if b != a and abs(xr_ - xg) < RISER_CLEAR]
    trk = constrained_tracks(spans, below)
    n_trk = (max(trk.values()) + 1) if trk else 0
    y_low_trk = round(y_t0 - (n_trk - 1) * TRACK, 4)
    top_rel = max(r["top"] for r in proto.values())
    cell_top = round(y_low_trk - 1.15, 4)
    if side is not None:                         # below the low decoder's lowest jog too
        cell_top = min(cell_top, round(side["low"] - 1.0, 4))
    y0 = round(cell_top - top_rel, 4)                            # the cells' Activ bottom
    # ---- draw the cells ------------------------------------------------------------------------
    inputs, drops = [], {}
    rail_y = None
    for i, (kind, key, devs, xx, _) in enumerate(placed):
        r = dec_cell.draw(cv, devs, xx, y0, vdd_layer="M3", out_extra=0.6 if kind == "addr" else 0.0,
                          **ties(i))
        inputs += r["inputs"]
        if kind == "addr":
            drops[devs[0].terms[0]] = r["out_drop"]
        else:
            for net, (rx, ry_) in r["outputs"].items():
                riser[net] = (rx, ry_)
        rail_y = r["rail_y"]
    x_end = max(x_end or 0.0, x_hi_row)
    cv.box("M1", x_start, rail_y - 0.15, x_end, rail_y + 0.15)       # VSS rail
    cv.box("M3", x_start, rail_y - 0.15, x_end, rail_y + 0.15)       # VDD rail
    # the array's supply strips: VSS on down to the Metal1 rail, VDD onto the Metal3 rail
    for net, x in arr.ties:
        if net == "VSS":
            cv.box("M1", x - 0.105, rail_y, x + 0.105, arr.strip_lo + 0.01)
        else:
            yl = round(rail_y + 0.65, 4)
            cv.box("M1", x - 0.105, round(rail_y + 0.15 + 0.2, 4), x + 0.105, arr.strip_lo + 0.01)
            cv.via1(x, yl)
            cv.cbox("M2", x, yl, g.PAD2_W, g.PAD2_H)
            cv.via2(x, yl)
            cv.box("M3", x - 0.145, rail_y, x + 0.145, round(yl + 0.145, 4))
    # ---- the gate channel --------------------------------------------------------------------------
    for net, t in trk.items():
        yt = round(y_t0 - t * TRACK, 4)
        gx, gy = gate_at[net]
        rx, ry_ = riser[net]
        if abs(gx - rx) < 0.45:
            # gate and riser nearly above each other: joined in Metal2 on the track's line (a
            # clean Z: each leg ends flush with the joining box, no notch)
            cv.box("M2", gx - 0.1, yt - 0.1, gx + 0.1, gy + 0.145)
            cv.box("M2", rx - 0.1, ry_ - 0.145, rx + 0.1, yt + 0.1)
            cv.box("M2", min(gx, rx) - 0.1, yt - 0.1, max(gx, rx) + 0.1, yt + 0.1)
            continue
        cv.vline("M2", gx, yt, gy)
        cv.vline("M2", rx, ry_, yt)
        cv.via2(gx, yt)
        cv.via2(rx, yt)
        a, b = min(gx, rx), max(gx, rx)
        if b - a < 0.45:                                    # Mn.d: at least 0.72 um of Metal3
            a, b = g.on_grid((a + b) / 2 - 0.22, up=False), g.on_grid((a + b) / 2 + 0.22)
        cv.hline("M3", a, b, yt)
    # ---- the select band ------------------------------------------------------------------------
    y_b0 = round(y0 + dec_cell.PAD_B - 0.2 - 0.45, 4)
    bynet = {}
    for net, px, py in inputs:
        cv.via1(px, py)                                  # the gate pad's Metal1 up to the stub
        bynet.setdefault(net, []).append((px, py))
    for net, (dx, dy) in drops.items():
        bynet.setdefault(net, []).append((dx, dy))
    for net, x, w in side_v:
        if net.startswith(("SEL", "SB")):
            bynet.setdefault(net, []).append((x, None))
    spans = {n: (min(p[0] for p in ps) - 0.3, max(p[0] for p in ps) + 0.3) for n, ps in bynet.items()}
    btrk = interval_tracks(spans)
    n_b = (max(btrk.values()) + 1) if btrk else 0
    y_bot_trk = round(y_b0 - (n_b - 1) * TRACK, 4)
    foot_bottom = round(y_bot_trk - 0.6, 4)
    for net, ps in bynet.items():
        yt = round(y_b0 - btrk[net] * TRACK, 4)
        for (px, py) in ps:
            if py is not None:
                cv.vline("M2", px, yt, py)
            cv.via2(px, yt)
        cv.hline("M3", min(p[0] for p in ps), max(p[0] for p in ps), yt)
    # the side's verticals down into the foot: select nets to their band track, VSS onto the
    # Metal1 rail, VDD onto the Metal3 rail
    for net, x, w in side_v:
        if net.startswith(("SEL", "SB")):
            y_to = round(y_b0 - btrk[net] * TRACK, 4)
            cv.box("M2", x - w / 2, y_to - 0.145, x + w / 2, side["bottom"] + 0.01)
        else:
            cv.box("M2", x - w / 2, rail_y - 0.15, x + w / 2, side["bottom"] + 0.01)
            (cv.via1 if net == "VSS" else cv.via2)(x, rail_y)
    # pins: SEL<c>_<b> under its address inverter's input; low SB when no side takes them
    ports = {}
    for (c, b), devs in addr.items():
        sel = devs[0].terms[1]
        px = [p[0] for p in bynet[sel] if p[1] is not None and
              any(abs(p[0] - q[1]) < 1e-6 for q in [(0, i[1]) for i in inputs if i[0] == sel])]
        px = min(x for x, y in bynet[sel] if y is not None)
        cv.vline("M2", px, foot_bottom, round(y_b0 - btrk[sel] * TRACK, 4))
        ports[sel] = ("M2", px, foot_bottom)
        sb = devs[0].terms[0]
        if side is None and b < lb:
            dx = drops[sb][0]
            cv.vline("M2", dx, foot_bottom, round(y_b0 - btrk[sb] * TRACK, 4))
            ports[sb] = ("M2", dx, foot_bottom)
    ch_geom = [(net, gate_at[net][0], riser[net][0], round(y_t0 - t * TRACK, 4)) for net, t in trk.items()]
    return dict(ports=ports, rail_y=rail_y, bottom=foot_bottom, y0=y0, n_channel=n_trk, n_band=n_b,
                channel=ch_geom,
                x_end=x_end, row=(min(a for (_, _, _, a, _) in placed), x_hi_row), band=(y_bot_trk, y_b0))


def _sig(kind, devs):
    """Cells of one kind with the same device sizes draw alike."""
    return (kind, tuple(sorted((d.model, d.w, d.l, str(d.where.get("stage")), d.where.get("input", -1))
                               for d in devs)))
