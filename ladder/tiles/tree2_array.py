"""Tile: the tap array of the chosen design (arch tree2): the folded string and every channel's
level-1 switches, laid out as ladder.floorplan places them (G columns = groups, G rows).

Row frame (row i, centre y_r = i*ROW - ROW_OFF, ROW = 9 Metal3 tracks of 0.42 um):
  Metal3 tracks at y_r + 1.82 (the row's tap line) and y_r + 1.40 - 0.42 k (k = 0..7, the low
  decoder's lines of the row: DL<c>_<i> on the nmos gates, DLB<c>_<i> on the pmos gates, one
  track each, LINE_Y below), each running the array's width.
Column frame (group g; odd columns drawn mirrored, so that the strings of columns 2j+1 and
2j+2 stand side by side and their turnaround at the foot is short):
  string | tap-wire tracks (Metal2; only in a column whose string runs downwards) | pair of
  switches (ch0 nmos|pmos, NWell tie, pmos|nmos ch1) | P+ substrate tie | pair (ch2, ch3).
String: each segment RPPD_M fingers sharing heads, one segment a row (the fingers take 3.18 um
of the row's 3.78; the two heads of a tap at a row boundary are joined by a Metal1 bridge).
Each tap's sense point is that bridge (no net string current): in a column whose string runs
upwards it lies on the row's tap line; in the other columns a Metal2 track takes it to its row.
Switch pins: gates by Metal2 stubs up or down to their line (Via2), the plate (bus) on a Metal2
bus track per channel that runs the column's height and on to the foot, the outer column (tap)
through a Via1/Via2 stack on the bridge to the row's tap line.
Turnarounds: Metal1 + Metal2 plates over both strings' end heads (foot: short, neighbouring
strings; top: above the last row, across the two columns' switches).
"""
from .. import floorplan
from ..leaves import rppd_segment, tap_switch
from . import geom as g

ROW = 3.78                 # row pitch: 9 Metal3 tracks
TAP_Y = 1.82               # the row's tap line (on the switch bridge), from the row centre
# lines from the row centre: (side, channel) -> y
# each channel's two lines on neighbouring tracks (the low decoder's cell beside the array puts
# its two outputs on two tracks 0.42 um apart); nmos lines no higher than 0.98 (their stub stays
# clear of the outer pad) and none at -1.54 (clear of the row below's outer pad)
LINE_Y = {("n", 0): 0.98, ("n", 1): 0.14, ("n", 2): -0.70, ("n", 3): -1.12,
          ("p", 0): 1.40, ("p", 1): 0.56, ("p", 2): -0.28, ("p", 3): -1.54}
STRAP_W = 0.80
TURN_H = 3.0
TIE_W = 0.30
PAIR_W = 5.82              # two switches mirrored about their shared NWell tie
PAIR_TIE_X = 2.76          # NWell tie Activ left edge in the pair
PT_GAP = 0.21              # Act.b around the P+ strip
TRACK = 0.42
OUTER_DX = 0.20            # the tap's Via1 on the bridge, in from the outer column (V1.c1 endcap)


# ---- the string's units and heads -----------------------------------------------------------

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


STRAP_EDGE = 0.30          # strap to the body's edge
STRAP_GAP = 0.30           # between the two halves' straps (Mn.b 0.21 with margin)
VIA_PITCH = 0.41           # Via1 row pitch (0.19 + V1.b 0.22)


def strap_span(W, par):
    """x range (body coordinates) of the parity par's strap: the left or the right half."""
    if par == 0:
        return STRAP_EDGE, round(W / 2 - STRAP_GAP / 2, 4)
    return round(W / 2 + STRAP_GAP / 2, 4), round(W - STRAP_EDGE, 4)


def strap(cv, x0, W, par, ys):
    """One tap's strap over a string column whose body starts at x0: Metal2 over its half of
    the body from its lowest to its highest head, a row of Via1 on every head. The strap carries
    the part of the string current that turns between fingers (two thirds of it with three
    fingers): every segment has the same, so its resistance adds to every segment alike; it is
    kept low by the strap's width (near half the body) and a via on every 0.41 um of the head."""
    a, b = strap_span(W, par)
    a, b = g.on_grid(x0 + a), g.on_grid(x0 + b, up=False)
    cv.box("M2", a, ys[0] - 0.15, b, ys[-1] + 0.15)
    n = int((b - a - 0.4 - g.VIA) // VIA_PITCH) + 1
    x1 = g.on_grid((a + b) / 2 - (n - 1) * VIA_PITCH / 2, up=False)
    for y in ys:
        for i in range(n):
            cv.via1(round(x1 + i * VIA_PITCH, 4), y)


def row_y(i):
    """Row i's centre: the tap line of row i sits on the boundary of string segments i-1, i."""
    return round(i * ROW - (TAP_Y + 0.3), 4)


def line_y(i, side, c):
    return round(row_y(i) + LINE_Y[(side, c)], 4)


def tap_y(i):
    return round(row_y(i) + TAP_Y, 4)


class ArrayInfo:
    pass


def _string_column(cv, pc, ylo, pitch, design, grp, G, W, M, x_str, tap_index):
    """Draw group grp's string stack in the column (x_str = the body's left edge in column
    coordinates; the caller mirrors the whole column when it must).
    Returns {tap k: (sense y)}, the column's end heads and the bridge extents."""
    us = units(design, grp, G)
    up = floorplan.upward(grp)
    # head positions: unit j (string order) occupies row slot s (0 = foot): s = j (up) or
    # G-1-j (down); group 0's RDN sits one slot below the foot (slot -1)
    out = {}
    head_y = []           # per unit: list of M+1 head ys in string order
    for j, (d, a, b) in enumerate(us):
        jj = j - 1 if grp == 0 else j          # string index without group 0's RDN
        slot = jj if up else G - 1 - jj
        y0 = slot * ROW                         # the unit's foot head
        ys = [round(y0 + f * pitch, 4) for f in range(M + 1)]
        if not up:
            ys = ys[::-1]                       # string order runs downwards
        head_y.append(ys)
        for f in range(M):
            cv.inst(pc, x_str, round(min(ys[f], ys[f + 1]) - ylo, 4))
    nets, first = heads(us, M)
    # all heads of a net: (y) list; bridges between units (consecutive units: last head of j and
    # first head of j+1 are the same net, ROW - M*pitch apart)
    bynet = {}
    for j, (d, a, b) in enumerate(us):
        for f, y in enumerate(head_y[j]):
            net = a if f % 2 == 0 else b
            bynet.setdefault(net, set()).add(y)
    gapb = round(ROW - M * pitch, 4)
    for j in range(len(us) - 1):
        ya, yb = head_y[j][-1], head_y[j + 1][0]
        lo, hi = min(ya, yb), max(ya, yb)
        if abs(hi - lo - gapb) > 1e-6:
            raise ValueError(f"group {grp}: bridge {lo}..{hi} is not {gapb} um")
        cv.box("M1", x_str + 0.02, lo - 0.15, x_str + W - 0.02, hi + 0.15)
        net = us[j][2]
        if us[j + 1][0].leaf == "rppd_segment" and us[j + 1][1] == net:
            out[tap_index[net]] = round((lo + hi) / 2, 4)
    # straps: Metal2 over each half of the body (even taps on the left half, odd on the right),
    # a row of Via1 along the strap on every head of its tap
    xs = {}
    for par in (0, 1):
        a, b = strap_span(W, par)
        xs[par] = g.on_grid((a + b) / 2)
    for net, ys in bynet.items():
        strap(cv, x_str, W, tap_index[net] % 2, sorted(ys))
    # the entry tap of a column (no bridge below it in this column): its entry head
    e0 = head_y[0][0]
    d0, a0, _ = us[0]
    if d0.leaf == "rppd_segment":
        out[tap_index[a0]] = e0
    # tap N-1 in the last group: bridge to RDP (already in out via the loop: RDP unit's entry is
    # the net of the last segment's exit) -- handled above when us[j+1] is RDP? no: RDP is a dummy
    if grp == G - 1:
        j = len(us) - 2                          # the last segment, RDP after it
        ya, yb = head_y[j][-1], head_y[j + 1][0]
        out[tap_index[us[j][2]]] = round((ya + yb) / 2, 4)
    ends = dict(entry=head_y[0][0], exit=head_y[-1][-1], nets=(nets[0], nets[-1]),
                low={n: min(v) for n, v in bynet.items()})
    return out, ends, xs


OUT_Y = {0: 1.40, 1: 0.98, 2: 0.56, 3: 0.14}     # row -1: OUT<c> lines, from the row centre


def _switch(cv, pr, c, px, yc, row, outer):
    """Channel c's transmission gate (pr: {"n": nmos, "p": pmos}) in the row centred at yc: in
    its pair (px: the pairs' origins; the odd channel mirrored), a Via1 and Metal2 pad on each
    gate pad, a Via1 on the plate, a Via1 and wide Metal2 pad on the bridge of the outer column.
    outer: the terminal on the outer column ("a": the tap, level 1; "y": OUT, level 2).
    Returns the gates [(device, x, y pad)], the plate's x and the outer pad's x."""
    n, p_ = pr["n"], pr["p"]
    pair, side = divmod(c, 2)
    xo = px[pair] if side == 0 else round(px[pair] + PAIR_W, 4)
    tap_switch.draw(cv, n, p_, xo, yc, mirror=bool(side), outer=outer,
                    plate_track=g.T_IN, outer_track=g.T_TAP, row=row)
    G_ = tap_switch.geometry(n.w, p_.w, n.l)
    sx = -1 if side else 1
    gates = []
    for dev, gx, pad in ((n, G_["gx_n"], G_["pad_n"]), (p_, G_["gx_p"], G_["pad_p"])):
        xg, yp = round(xo + sx * gx, 4), round(yc + pad, 4)
        cv.stack1(xg, yp)
        gates.append((dev, xg, yp))
    xpl = round(xo + sx * G_["plate_x"], 4)
    cv.via1(xpl, round(yc + 0.47, 4))
    xou = round(xo + sx * (G_["outer_x"] + OUTER_DX), 4)
    yt = round(yc + TAP_Y, 4)
    cv.via1(xou, yt)
    cv.box("M2", xou - 0.25, yt - 0.145, xou + 0.25, yt + 0.145)
    return dict(gates=gates, plate=xpl, outer=xou)


def build(layout, design, name, order="serpentine", level2=False):
    """Draw the tap array of `design` (arch tree2) as cell `name`. Returns a geom.Tile whose
    ports hold the rails (VREFN, VREFP: Metal2 to the foot), the buses (Metal2 to the foot),
    and whose `lines` list the decode lines' (net, y) and `ties` the supply strips."""
    if order != "serpentine":
        raise ValueError(f"order {order!r}: the tiler draws the serpentine order only (interleaved: "
                         "positions in ladder.floorplan and the gradient bench, not yet drawn)")
    s = design.sizes
    W, L, M = s["RPPD_W"], s["RPPD_L"], int(s.get("RPPD_M", 1))
    G = floorplan.groups(design.taps)
    pc = rppd_segment.pcell(layout, W, L)
    pitch, ylo = head_pitch(layout, W, L)
    if M * pitch > ROW - 0.6 + 1e-9:
        raise ValueError(f"{M} fingers of {pitch} um exceed the row pitch {ROW} um")
    from ..design import tap_net
    tap_index = {tap_net(k, design.taps): k for k in range(design.taps)}
    l1, l2 = {}, {}
    for d in design.devices:
        if d.leaf == "tap_switch" and d.where.get("level") in (1, 2):
            (l1 if d.where["level"] == 1 else l2).setdefault(d.where["index"], {}).setdefault(
                d.where["channel"], {})[d.where["side"]] = d
    gate_pins = []                             # level-2 gate pads: (net, x, y) in top coordinates
    top = layout.create_cell(name)
    tv = g.Canvas(layout, top)

    # ---- column geometry (column coordinates, unmirrored: string at x = 0) -------------------
    x_jog = round(W + 0.60, 4)                # sense via stack x (right of the body)
    n_tracks = G                               # tap-wire tracks in a downward column
    x_tr0 = round(x_jog + 0.145 + 0.21 + 0.1 + 0.3, 4)   # first track (clear of the jog's pad)
    x_sw = lambda ntr: round(x_tr0 + ntr * TRACK + 0.6, 4)   # first pair's origin (nmos Activ)
    col_w = {}
    for grp in range(G):
        ntr = 0 if floorplan.upward(grp) else n_tracks
        xs0 = x_sw(ntr)
        col_w[grp] = round(xs0 + 2 * PAIR_W + 2 * PT_GAP + TIE_W + 0.6, 4)
    # columns side by side, each as wide as it needs; odd array columns mirrored (their string
    # at the right, beside the next column's string)
    gap_s = 1.0                                 # between two strings standing side by side
    xpos = {}
    x = 0.0
    for p in range(G):
        grp = floorplan.group_at(design.taps, order)[p]
        if p % 2 == 0:
            xpos[grp] = (x, False)
            x = round(x + col_w[grp], 4)
        else:
            x = round(x + col_w[grp], 4)
            xpos[grp] = (x, True)               # mirrored: origin at its right edge
            x = round(x + gap_s, 4)
    ends, tapx = {}, {}
    bus_x, tie_x, rails = {}, [], {}
    for grp in range(G):
        cell = layout.create_cell(f"{name}_col{grp}")
        cv = g.Canvas(layout, cell)
        sense, e, xs = _string_column(cv, pc, ylo, pitch, design, grp, G, W, M, 0.0, tap_index)
        up = floorplan.upward(grp)
        ntr = 0 if up else n_tracks
        xs0 = x_sw(ntr)
        # tap wires
        for k, ys in sense.items():
            i = k % G
            yt = tap_y(i)
            if up:
                if abs(ys - yt) > 0.31:
                    raise ValueError(f"tap {k}: sense {ys} far from its row's line {yt}")
                cv.box("M1", W - 0.5, min(ys, yt) - 0.15, x_jog + 0.145, max(ys, yt) + 0.15)
                cv.stack1(x_jog, yt)
                cv.via2(x_jog, yt)
                xa = x_jog
            else:
                t = i                                      # one track a tap (all overlap mid-column)
                xt = round(x_tr0 + t * TRACK, 4)
                cv.box("M1", W - 0.5, ys - 0.15, xt + 0.145, ys + 0.15)
                cv.via1(xt, ys)
                lo_, hi_ = min(ys, yt), max(ys, yt)
                if hi_ - lo_ < 0.45:                       # Mn.d: at least 0.2 x 0.72 um of Metal2
                    mid = (lo_ + hi_) / 2
                    lo_, hi_ = g.on_grid(mid - 0.225, up=False), g.on_grid(mid + 0.225)
                cv.vline("M2", xt, lo_, hi_)
                cv.via2(xt, yt)
                xa = xt
            tapx[k] = (grp, xa)
        # switches: pairs at xs0 and xs0 + PAIR_W + 2*PT_GAP + TIE_W
        px = [xs0, round(xs0 + PAIR_W + 2 * PT_GAP + TIE_W, 4)]
        xo_list = []
        for i in range(G):
            k = grp * G + i
            if k >= design.taps:
                continue
            yc = row_y(i)
            for c in range(4):
                sw = _switch(cv, l1[k][c], c, px, yc, i, outer="a")
                # gates: a stub from each gate pad's Metal2 to its line, Via2
                for dev, xg, yp in sw["gates"]:
                    yl = line_y(i, "n" if dev.model.endswith("nmos") else "p", c)
                    cv.vline("M2", xg, yp, yl)
                    cv.via2(xg, yl)
                bus_x[(c, grp)] = sw["plate"]
                cv.via2(sw["outer"], tap_y(i))                 # the outer column (tap) on the tap line
                xo_list.append((i, sw["outer"]))
        # level 2 (row -1): the group's bus on the plate (the bus track runs on down), OUT<c> on
        # the outer columns through a Metal2 stub down to its line, gates left for the foot
        g2 = []
        if level2:
            yc = row_y(-1)
            for c in range(4):
                sw = _switch(cv, l2[grp][c], c, px, yc, -1, outer="y")
                if abs(sw["plate"] - bus_x[(c, grp)]) > 1e-6:
                    raise ValueError(f"level-2 switch of channel {c}, group {grp}: plate off its bus")
                yo = round(yc + OUT_Y[c], 4)                   # OUT<c>: a stub down to its line
                cv.vline("M2", sw["outer"], yo, tap_y(-1))
                cv.via2(sw["outer"], yo)
                g2 += [(dev.terms[1], xg, yp) for dev, xg, yp in sw["gates"]]
        # tap lines of the column's rows: Metal3 from the tap's pick-up to the last switch
        for i in range(G):
            k = grp * G + i
            if k not in tapx:
                continue
            xs_ = [xa for (ii, xa) in xo_list if ii == i] + [tapx[k][1]]
            cv.hline("M3", min(xs_), max(xs_), tap_y(i))
        # buses: Metal2 the height of the rows, on to the column's foot (or to the level-2 plate)
        y_lo = row_y(0) - 1.6 if not level2 else round(row_y(-1) + 0.2, 4)
        y_hi = row_y(G - 1) + 1.3
        for c in range(4):
            xb = bus_x[(c, grp)]
            cv.box("M2", xb - g.MN_W / 2, y_lo, xb + g.MN_W / 2, y_hi)
        if level2:
            y_lo = round(row_y(-1) - 1.6, 4)       # the supply strips run down through row -1
        # NWell strips and their ties (VDD), P+ strip (VSS)
        nw_lo, nw_hi = (row_y(0) if not level2 else row_y(-1)) - 0.95, row_y(G - 1) + 1.47 + 0.31
        for pxx in px:
            cv.box("NWELL", pxx + 1.12, nw_lo, pxx + PAIR_W - 1.12, nw_hi)
            xt0 = round(pxx + PAIR_TIE_X, 4)
            cv.box("ACTIV", xt0, nw_lo + g.NW_E, xt0 + TIE_W, nw_hi - g.NW_E)
            cv.contacts_column(round(xt0 + TIE_W / 2, 4), nw_lo + g.NW_E + g.CNT_ACT, nw_hi - g.NW_E - g.CNT_ACT)
            cv.box("M1", xt0 + TIE_W / 2 - 0.105, y_lo, xt0 + TIE_W / 2 + 0.105, nw_hi - g.NW_E)
        xp0 = round(px[0] + PAIR_W + PT_GAP, 4)
        cv.box("ACTIV", xp0, y_lo, xp0 + TIE_W, y_hi)
        cv.box("PSD", xp0 - g.PSD_C1, y_lo - g.PSD_C1, xp0 + TIE_W + g.PSD_C1, y_hi + g.PSD_C1)
        cv.contacts_column(round(xp0 + TIE_W / 2, 4), y_lo + 0.2, y_hi - 0.2)
        cv.box("M1", xp0 + TIE_W / 2 - 0.105, y_lo, xp0 + TIE_W / 2 + 0.105, y_hi)
        x0, mir = xpos[grp]
        tv.inst(cell, x0, 0.0, mirror_x=mir)
        X = (lambda v, x0=x0, mir=mir: round(x0 - v, 4) if mir else round(x0 + v, 4))
        ends[grp] = dict(e, x_body=(X(0.0), X(W)), mir=mir)
        for rail in ("VREFN", "VREFP"):
            if rail in e["low"]:
                rails[rail] = (X(xs[tap_index[rail] % 2]), round(e["low"][rail] - 0.15 + 0.01, 4))
        for c in range(4):
            bus_x[(c, grp)] = X(bus_x[(c, grp)])
        gate_pins += [(net, X(xg), yp) for net, xg, yp in g2]
        for pxx in px:
            tie_x.append(("VDD", X(round(pxx + PAIR_TIE_X + TIE_W / 2, 4))))
        tie_x.append(("VSS", X(round(xp0 + TIE_W / 2, 4))))
    # ---- decode lines across the array -------------------------------------------------------
    bb = top.dbbox()
    xl, xr = round(bb.left, 4), round(bb.right, 4)
    lines = []
    from ..leaves import onehot_decoder as od
    for i in range(G):
        for c in range(4):
            for sd, net in (("n", od.line(c, "L", i)), ("p", od.line_b(c, "L", i))):
                y = line_y(i, sd, c)
                tv.box("M3", xl, y - g.MN_W / 2, xr, y + g.MN_W / 2)
                lines.append((net, y))
    # ---- turnarounds ----------------------------------------------------------------------------
    turns = []
    y_top_rows = row_y(G - 1) + 1.95
    for (tap, c_from, c_to, where) in floorplan.turnarounds(design.taps, order):
        ga, gb = tap // G - 1, tap // G
        ea, eb = ends[ga], ends[gb]
        y = ea["exit"]
        if abs(y - eb["entry"]) > 1e-6:
            raise ValueError(f"turnaround at tap {tap}: ends at {y} and {eb['entry']}")
        xa1, xa2 = sorted(ea["x_body"])
        xb1, xb2 = sorted(eb["x_body"])
        x1, x2 = min(xa1, xb1) + 0.02, max(xa2, xb2) - 0.02
        if where == "foot":
            tv.box("M1", x1, y - TURN_H, x2, y + 0.15)
            tv.box("M2", x1, y - TURN_H, x2, y + 0.15)
            _vias(tv, x1, y - TURN_H, x2, y + 0.15)
        else:
            yp = round(max(y_top_rows + 0.6, y - 0.15), 4)
            if yp > y - 0.15:                                     # each string's head up to the plate
                for (b1, b2) in ((xa1, xa2), (xb1, xb2)):
                    for m in ("M1", "M2"):
                        tv.box(m, b1 + 0.02, y - 0.15, b2 - 0.02, yp + TURN_H)
            tv.box("M1", x1, yp, x2, yp + TURN_H)
            tv.box("M2", x1, yp, x2, yp + TURN_H)
            _vias(tv, x1, yp, x2, yp + TURN_H)
        turns.append(dict(tap=tap, where=where, x1=x1, x2=x2))
    t = g.Tile(cell=top, box=tuple(round(v, 4) for v in (bb.left, bb.bottom, bb.right, bb.top)))
    t.lines, t.bus_x, t.ties, t.turns, t.ends, t.pitch = lines, bus_x, tie_x, turns, ends, pitch
    t.rows = (row_y(0), row_y(G - 1))
    t.rails = rails
    t.gate_pins = gate_pins
    t.strip_lo = round((row_y(-1) if level2 else row_y(0)) - 1.6, 4)
    if level2:
        t.out_lines = [(f"OUT{c}", round(row_y(-1) + OUT_Y[c], 4)) for c in range(4)]
        for net, y in t.out_lines:
            tv.box("M3", xl, y - g.MN_W / 2, xr, y + g.MN_W / 2)
    return t


def _vias(cv, x1, y1, x2, y2):
    step = 0.19 + 0.29
    vx1, vx2, vy1, vy2 = x1 + 0.6, x2 - 0.6, y1 + 0.6, y2 - 0.6
    nx = int((vx2 - vx1 - 0.19) // step) + 1
    ny = int((vy2 - vy1 - 0.19) // step) + 1
    for i in range(max(nx, 0)):
        for j in range(max(ny, 0)):
            cv.via1(g.on_grid(vx1 + 0.095 + i * step, up=False), g.on_grid(vy1 + 0.095 + j * step, up=False))
