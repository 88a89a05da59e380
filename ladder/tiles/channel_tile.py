"""Tile: one channel's decode column (address inverters at the foot, the switch tree above).

x frame (tile coordinates, origin = level-0 nmos Activ edge), left to right:
  substrate-tie strip (VSS) | tracks 'L' (level-0 selects, Metal2) | level-0 switches (nmos|pmos)
  | NWell tie strip (VDD) under tracks 'M' (level-0 -> level-1 nodes) | upper-level switches
  (pmos|nmos, mirrored) | tracks 'R' (upper selects, tree nodes, OUT).
y frame: row k (centre k*pitch) carries tap k on track T_TAP (Metal3, laid by the tiler);
inverter of bit b in row -1-b; a Metal3 VDD rail below the foot.

Routing is by net, from the devices' terminals: a net whose pins sit in more than one row gets
a vertical Metal2 track in its region (interval colouring, so nets that never overlap share a
track), each pin a via stack and a Metal3 stub on its row track to it. Nets with one pin that
are not ports are refused (they would dangle).
"""
from ..leaves import decode_tree
from . import geom as g

TIE_W = 0.30          # tie strip Activ width (one contact + 2 x Cnt.c)
RAIL_H = 0.60         # VDD rail (Metal3) height
RAIL_SP = 0.27        # foot Metal3 to rail (Mn.e with margin)


def _interval_tracks(nets, spans):
    """Greedy interval colouring (optimal for intervals): net -> track index."""
    out, ends = {}, []
    for n in sorted(nets, key=lambda n: (spans[n][0], spans[n][1], n)):
        lo, hi = spans[n]
        for i, e in enumerate(ends):
            if e < lo:
                ends[i] = hi
                out[n] = i
                break
        else:
            out[n] = len(ends)
            ends.append(hi)
    return out


def build(layout, design, c, pitch, name):
    """Build channel c of `design` as cell `name` with the row pitch `pitch` (um)."""
    devs = [d for d in design.devices if d.leaf in ("tap_switch", "inverter") and d.where.get("ch") == c]
    if not devs:
        raise ValueError(f"channel {c}: no devices")
    nbulk = {d.terms[3] for d in devs if d.model.endswith("nmos")}
    pbulk = {d.terms[3] for d in devs if d.model.endswith("pmos")}
    if len(nbulk) != 1 or len(pbulk) != 1:
        raise ValueError(f"channel {c}: nmos bulks {nbulk}, pmos bulks {pbulk}: one each expected")
    vss, vdd = nbulk.pop(), pbulk.pop()
    ls = {d.l for d in devs}
    if len(ls) != 1:
        raise ValueError(f"channel {c}: one gate length expected, got {sorted(ls)}")
    l = ls.pop()
    if pitch < g.ROW_MIN - 1e-9:
        raise ValueError(f"row pitch {pitch} um below the switch cell's {g.ROW_MIN} um")
    wmax = max(d.w for d in devs)
    if g.YA + wmax + g.BRIDGE_SP + g.BRIDGE_H > pitch + g.TRK[g.T_GN] - 0.105 - g.M1_SP_WIDE + 1e-9:
        raise ValueError(f"switch width {wmax} um does not fit the row pitch {pitch} um")

    cell = layout.create_cell(name)
    cv = g.Canvas(layout, cell)
    f = g.pair_frame(l)
    # columns
    x_l0 = 0.0
    x_nt = round(f["width"] + g.ACT_B, 4)                    # NWell tie Activ, left edge
    x_upp = round(x_nt + TIE_W + g.ACT_B, 4)                  # upper pmos Activ, left edge
    x_up = round(x_upp + f["width"], 4)                      # mirrored column origin (nmos right edge)
    x_pt = round(-g.ACT_B - TIE_W, 4)                         # substrate tie Activ, left edge
    tie_m1 = lambda x: (round(x + TIE_W / 2 - 0.105, 4), round(x + TIE_W / 2 + 0.105, 4))
    pt_m1, nt_m1 = tie_m1(x_pt), tie_m1(x_nt)
    ties = {vss: pt_m1[1], vdd: nt_m1[0]}

    pins = decode_tree.draw(cv, devs, pitch, dict(l0=x_l0, up=x_up, ties=ties))

    rows = [p.row for p in pins]
    r_lo, r_hi = min(rows), max(rows)
    y_top = round(r_hi * pitch + pitch / 2, 4)
    y_rail = round(r_lo * pitch + g.TRK[g.T_GN] - g.MN_W / 2 - RAIL_SP - RAIL_H / 2, 4)
    y_bot = round(y_rail - RAIL_H / 2 - 0.3, 4)

    # ---- tie strips and the NWell -------------------------------------------------------------
    nw_lo = round(r_lo * pitch + g.YA - g.NW_C, 4)
    nw_hi = round(r_hi * pitch + g.YA + wmax + g.NW_C, 4)
    cv.box("NWELL", f["xp"] - g.NW_C, nw_lo, x_up - f["xp"] + g.NW_C, nw_hi)
    nt_lo, nt_hi = round(nw_lo + g.NW_E, 4), round(nw_hi - g.NW_E, 4)
    cv.box("ACTIV", x_nt, nt_lo, x_nt + TIE_W, nt_hi)
    cv.contacts_column(round(x_nt + TIE_W / 2, 4), nt_lo + g.CNT_ACT, nt_hi - g.CNT_ACT)
    x_ntc = round(x_nt + TIE_W / 2, 4)
    cv.box("M1", nt_m1[0], y_rail - 0.15, nt_m1[1], nt_hi)
    cv.cbox("M1", x_ntc, y_rail, 0.29, 0.5)
    cv.stack1(x_ntc, y_rail)
    ext = [g.Pin(vdd, x_ntc, y_rail, kind="supply")]
    # substrate tie strip: Activ + pSD + Cont + Metal1, the full tile height (the tiler joins it
    # to the guard ring)
    cv.box("ACTIV", x_pt, y_bot, x_pt + TIE_W, y_top)
    cv.box("PSD", x_pt - g.PSD_C1, y_bot, x_pt + TIE_W + g.PSD_C1, y_top)
    cv.contacts_column(round(x_pt + TIE_W / 2, 4), y_bot + 0.2, y_top - 0.2)
    cv.box("M1", pt_m1[0], y_bot, pt_m1[1], y_top)
    strips = [(vss, x_pt, x_pt + TIE_W, pt_m1)]

    # ---- routing by net -------------------------------------------------------------------------
    bynet = {}
    for p in pins:
        bynet.setdefault(p.net, []).append(p)
    xs_l0 = [p.x for p in pins if p.x < x_nt]
    xs_up = [p.x for p in pins if p.x > x_nt + TIE_W]
    pad = g.PAD2_W / 2
    reg_edge = {"L": round(min(xs_l0) - pad - g.MN_SP - g.MN_W / 2, 4),
                "M": (round(max(xs_l0) + pad + g.MN_SP + g.MN_W / 2, 4),
                      round(min(xs_up) - pad - g.MN_SP - g.MN_W / 2, 4)),
                "R": round(max(xs_up) + pad + g.MN_SP + g.MN_W / 2, 4)}
    region, spans, external = {}, {}, []
    for net, ps in bynet.items():
        if all(p.kind == "tap" for p in ps):
            external += ps
            continue
        if any(p.kind == "tap" for p in ps):
            raise ValueError(f"net {net}: tap pins mixed with internal ones")
        prefs = {p.pref for p in ps}
        region[net] = "L" if "L" in prefs else "M" if "M" in prefs else "R"
        lo, hi = min(p.y for p in ps), max(p.y for p in ps)
        if net in design.ports:
            lo = y_bot
        elif len({p.row for p in ps}) == 1 and len({p.y for p in ps}) == 1:
            region[net] = None              # a single row: one Metal3 line does it
        if region[net] == "M" and net in design.ports:
            raise ValueError(f"port {net} would run through the VDD rail's via stack")
        if region[net] is not None:
            spans[net] = (lo - 0.45, hi + 0.45)      # keeps 0.6 um between nets on one track
        if len(ps) < 2 and net not in design.ports:
            raise ValueError(f"net {net}: one pin only in channel {c}")
    track_x = {}
    used = {}
    for reg in ("L", "M", "R"):
        nets = [n for n in spans if region[n] == reg]
        tr = _interval_tracks(nets, spans)
        k = (max(tr.values()) + 1) if tr else 0
        used[reg] = k
        for n, i in tr.items():
            if reg == "L":
                x = reg_edge["L"] - i * g.TRACK_PITCH
            elif reg == "R":
                x = reg_edge["R"] + i * g.TRACK_PITCH
            else:
                a, b = reg_edge["M"]
                room = int((b - a) / g.TRACK_PITCH + 1e-9) + 1
                if k > room:
                    raise ValueError(f"channel {c}: {k} middle tracks, room for {room}")
                x = (a + b) / 2 + (i - (k - 1) / 2) * g.TRACK_PITCH
            track_x[n] = g.on_grid(x) if reg != "L" else g.on_grid(x, up=False)

    ports, labels = {}, []
    for net, ps in bynet.items():
        if net not in region:
            continue
        if net not in design.ports:
            labels.append((net, "M3_TXT", ps[0].x, ps[0].y))
        for p in ps:
            cv.stack1(p.x, p.y)
            cv.via2(p.x, p.y)
        if region[net] is None:
            cv.hline("M3", min(p.x for p in ps), max(p.x for p in ps), ps[0].y)
            continue
        xt = track_x[net]
        lo, hi = min(p.y for p in ps), max(p.y for p in ps)
        if net in design.ports:
            cv.box("M2", xt - g.MN_W / 2, y_bot, xt + g.MN_W / 2, hi + g.LINE_END)
            ports[net] = ("M2", xt - g.MN_W / 2, y_bot, xt + g.MN_W / 2, y_bot + 0.5)
        else:
            cv.vline("M2", xt, lo, hi)
        for p in ps:
            cv.hline("M3", p.x, xt, p.y)
            cv.via2(xt, p.y)
    for p in external:
        cv.stack1(p.x, p.y)

    x_right = reg_edge["R"] + max(used["R"] - 1, 0) * g.TRACK_PITCH + g.MN_W / 2
    return g.Tile(cell=cell, pins=external + ext, ports=ports, strips=strips, labels=labels,
                  box=(x_pt, y_bot, x_right, y_top)), dict(y_rail=y_rail, tracks=used)
