"""Leaf: one decoder line of the chosen design (arch tree2), drawn from transistors: an n-input
static CMOS NAND (n series nmos on one Activ, n parallel pmos on one Activ with shared contacts)
and its output inverter; or, with no NAND (an address inverter), the inverter alone.

Devices are the ones ladder.leaves.onehot_decoder (or .inverter) writes: MDN*/MDP* (NAND input
m), MDIN*/MDIP* (inverter); MIN*/MIP* (address inverter). Every size is the device's own (W of
each Activ); L is the devices' (one L a cell).

Cell frame (cell coordinates, um): x from 0 (the P+ substrate tie, when drawn) to width; y = 0
the bottom of every Activ (W upwards); gate pads below (NAND inputs at PAD_A or PAD_B, staggered
on the series stack, so neighbouring gates' pads never meet); the caller takes the inputs from
their pads. The outputs Y (inverter) and YB (NAND) run on Metal2 tracks (y_y, y_yb); the caller
takes them from the x draw() returns (a Metal2 riser in the foot, a Via2 onto the line beside the
array). Supply rails across the top (rail_y()): VSS on Metal1 and VDD on Metal2 or Metal3 (cells
side by side join them), or both on Metal1, each over its half (vdd_layer "M1split", a cell
alone). An NWell tie (VDD) at the right and, optionally, a P+ tie (VSS) at the left (LU.a, LU.b).

draw() returns a dict: width, inputs [(net, x, y pad)], outputs {net: (x, y track)} and the same
by role ("Y", "YB"), the rails' y and x extents, the cell's top and bottom.
"""
from ..tiles import geom as g

L_SERIES_SD = 0.29      # diffusion between two series gates with no contact (gate pitch 0.42)
SD_SHARED = 0.38        # diffusion between two gates with a shared contact (0.11 + 0.16 + 0.11)
PAD_A = -0.55           # gate pad centre, first level (Cnt.e 0.14 to the Activ: contact top -0.47)
PAD_B = -1.10           # second level (staggered pads of the series stack)
PAD_M1 = (0.26, 0.36)   # Metal1 over a gate contact (x, y)
YB_TRK = 0.50           # Metal2 track of the NAND output
Y_TRK = 1.10            # Metal2 track of the inverter output
TIE_W = 0.30
GAP = 0.21              # Act.b
CELL_GAP = 0.31         # NWell edge to the next cell's P+ tie Activ (NW.c1 / NW.d margin)


def _stack(cv, x, w, l, gate_nets, contacts, pad_levels):
    """One Activ of w (y 0..w) with len(gate_nets) gates; contacts[j] (j = 0..n) says whether
    S/D region j (0 = left end) carries a contact column. Returns (x_end, gate xs, contact xs)."""
    n = len(gate_nets)
    xs, x_c = [], {}
    cur = x
    # region 0
    cur += g.CNT_ACT + g.CNT + g.CNT_GAT
    x_c[0] = round(x + g.CNT_ACT + g.CNT / 2, 4)
    for k in range(n):
        xs.append(round(cur, 4))
        cur += l
        if k < n - 1:
            if contacts[k + 1]:
                x_c[k + 1] = round(cur + g.CNT_GAT + g.CNT / 2, 4)
                cur += SD_SHARED
            else:
                cur += L_SERIES_SD
    cur += g.CNT_GAT + g.CNT + g.CNT_ACT
    x_end = round(cur, 4)
    x_c[n] = round(x_end - g.CNT_ACT - g.CNT / 2, 4)
    cv.box("ACTIV", x, 0.0, x_end, w)
    for j, xc in x_c.items():
        if not contacts[j]:
            continue
        cv.contacts_column(xc, g.CNT_ACT, w - g.CNT_ACT)
        cv.box("M1", xc - 0.105, 0.0, xc + 0.105, w)
    pw = g.CNT + 2 * g.POLY_ENC_CNT
    for k, gx1 in enumerate(xs):
        py = pad_levels[k]
        gx = round(gx1 + l / 2, 4)
        cv.box("GATPOLY", gx1, py, gx1 + l, w + g.GAT_C)
        cv.cbox("GATPOLY", gx, py, pw, pw)
        cv.cbox("CONT", gx, py, g.CNT, g.CNT)
        cv.cbox("M1", gx, py, *PAD_M1)
    return x_end, [round(v + l / 2, 4) for v in xs], {j: x_c[j] for j in x_c if contacts[j]}


def split(devs):
    """(nand nmos by input m, nand pmos by m, inverter nmos, inverter pmos) of one line's devices."""
    nn, pp, inv_n, inv_p = {}, {}, None, None
    for d in devs:
        st = d.where.get("stage")
        if st == "nand":
            (nn if d.where["side"] == "n" else pp)[d.where["input"]] = d
        elif d.model.endswith("nmos"):
            inv_n = d
        else:
            inv_p = d
    if inv_n is None or inv_p is None or sorted(nn) != sorted(pp) or sorted(nn) != list(range(len(nn))):
        raise ValueError(f"decoder line {[d.name for d in devs]}: not a NAND and an inverter")
    return nn, pp, inv_n, inv_p


def rail_y(devs):
    """The rails' centre line: 0.18 um (M1.b) over the tallest Activ's drain columns."""
    return round(max(d.w for d in devs) + 0.34, 4)


def draw(cv, devs, x0, y0, vdd_layer="M2", ptie=True, ntie=True, out_extra=0.0, y_y=None, y_yb=None):
    """Draw one line (or address inverter) with its frame origin at (x0, y0). See module doc.
    Left to right: [P+ tie] NAND series stack (VSS .. YB) | inverter nmos (VSS | Y) ||NWell||
    inverter pmos (Y | VDD) | NAND pmos (VDD, YB, VDD, ...) [NWell tie]. The Y track is short
    (the two inverter drains face each other across the NWell edge), so the YB riser (over the
    series stack's drain) never crosses it. vdd_layer: the VDD rail's layer, "M2" or "M3" (then
    the VDD stubs end on a Via2, and Metal2 is free above the rails for the output risers).
    out_extra: extra width at the right (an address inverter's output drop). y_y, y_yb: the
    Y and YB tracks' heights over the Activ bottom (default Y_TRK, YB_TRK; at least 0.42 apart,
    within 0.2 .. the smallest drain column's W - 0.2). The inverter's two gates are joined to
    each other (and, behind a NAND, to the series stack's drain) by Metal1 at the pad level, so
    no Metal2 crosses between the tracks and either may lie above the other."""
    nn, pp, inv_n, inv_p = split(devs)
    n = len(nn)
    ls = {d.l for d in devs}
    if len(ls) != 1:
        raise ValueError("one L a decoder cell")
    l = ls.pop()
    y_of = lambda v: round(y0 + v, 4)
    X = lambda v: round(x0 + v, 4)

    class _Off:             # a canvas shifted to (x0, y0)
        def __init__(self, c):
            self.c = c

        def box(self, ln, a, b, c2, d):
            self.c.box(ln, X(a), y_of(b), X(c2), y_of(d))

        def cbox(self, ln, x, y, w, h):
            self.c.cbox(ln, X(x), y_of(y), w, h)

        def contacts_column(self, x, a, b):
            self.c.contacts_column(X(x), y_of(a), y_of(b))

    k = _Off(cv)
    ry = rail_y(devs)
    yY = Y_TRK if y_y is None else y_y
    yYB = YB_TRK if y_yb is None else y_yb
    if n and abs(yY - yYB) < 0.42 - 1e-9:
        raise ValueError(f"Y and YB tracks {yY}, {yYB} closer than 0.42 um")
    wall = max(d.w for d in devs)
    y_out = inv_n.terms[0]                       # inverter output net
    y_in = inv_n.terms[1]                        # its input: the NAND output, or a select net
    pads, outs, vdd_cols, vss_cols, yb_cols = [], {}, [], [], []
    x = 0.0
    if ptie:
        k.box("ACTIV", x, 0.0, x + TIE_W, wall)
        k.box("PSD", x - g.PSD_C1, -g.PSD_C1, x + TIE_W + g.PSD_C1, wall + g.PSD_C1)
        k.contacts_column(round(x + TIE_W / 2, 4), g.CNT_ACT, wall - g.CNT_ACT)
        vss_cols.append(round(x + TIE_W / 2, 4))
        x = round(x + TIE_W + GAP, 4)
    gx_nand = {}
    if n:
        wn = {d.w for d in nn.values()}
        if len(wn) != 1:
            raise ValueError("one W for the NAND's nmos")
        wn = wn.pop()
        order = list(range(n - 1, -1, -1))           # left to right: input n-1 .. input 0
        lev = [PAD_B if (n - 1 - j) % 2 == 0 else PAD_A for j in range(n)]
        x_end, gxs, xc = _stack(k, x, wn, l, [nn[m].terms[1] for m in order],
                                [True] + [False] * (n - 1) + [True], lev)
        vss_cols.append(xc[0])
        yb_cols.append(xc[n])
        for j, m in enumerate(order):
            gx_nand[("n", m)] = (gxs[j], lev[j])
        x = round(x_end + GAP, 4)
    # inverter nmos: [VSS | Y]
    _, gxs, xc = _stack(k, x, inv_n.w, l, [y_in], [True, True], [PAD_A])
    vss_cols.append(xc[0])
    y_cols = [xc[1]]
    gx_in = gxs[0]
    x = round(x + 2 * g.SD_EXT + l + g.PAIR_GAP, 4)
    xp0 = x
    # inverter pmos: [Y | VDD]
    x_end, gxs, xc = _stack(k, x, inv_p.w, l, [y_in], [True, True], [PAD_A])
    y_cols.append(xc[0])
    vdd_cols.append((xc[1], inv_p.w))
    gx_ip = gxs[0]
    x = round(x_end + GAP, 4)
    if n:
        # NAND pmos: all contacts; regions alternate VDD (even) / YB (odd)
        wp = {d.w for d in pp.values()}
        if len(wp) != 1:
            raise ValueError("one W for the NAND's pmos")
        wp = wp.pop()
        x_end, gxs, xc = _stack(k, x, wp, l, [pp[m].terms[1] for m in range(n)], [True] * (n + 1),
                                [PAD_A] * n)
        for j, xcj in xc.items():
            if j % 2 == 0:
                vdd_cols.append((xcj, wp))
            else:
                yb_cols.append(xcj)
        for m in range(n):
            gx_nand[("p", m)] = (gxs[m], PAD_A)
        x = round(x_end, 4)
    else:
        x = round(x_end, 4)
    wmax_p = max([inv_p.w] + [d.w for d in pp.values()])
    # pSD and NWell over the pmos group; NWell tie at the right
    k.box("PSD", xp0 - g.PSD_C, PAD_A - 0.15 - 0.1, x + g.PSD_C, wmax_p + g.PSD_I)
    if ntie:
        xt = round(x + g.PSD_C + 0.21, 4)
        k.box("ACTIV", xt, 0.0, xt + TIE_W, wmax_p)
        k.contacts_column(round(xt + TIE_W / 2, 4), g.CNT_ACT, wmax_p - g.CNT_ACT)
        vdd_cols.append((round(xt + TIE_W / 2, 4), wmax_p))
        nw_x2 = round(xt + TIE_W + g.NW_E, 4)
    else:
        nw_x2 = round(x + g.NW_C, 4)
    k.box("NWELL", xp0 - g.NW_C, -g.NW_C, nw_x2, wmax_p + g.NW_C)
    width = round(nw_x2 + CELL_GAP + out_extra, 4)
    # supplies: VSS Metal1 columns up to the Metal1 rail; VDD Via1 + Metal2 stubs up to the rail
    # (vdd_layer "M1split": both rails Metal1, VSS over the nmos part, VDD over the pmos part,
    # the VDD columns' Metal1 straight up to it: no Metal2 at the cell's top)
    for xc_ in vss_cols:
        k.box("M1", xc_ - 0.105, 0.0, xc_ + 0.105, ry + 0.15)
    for xc_, top in vdd_cols:
        if vdd_layer == "M1split":
            k.box("M1", xc_ - 0.105, 0.0, xc_ + 0.105, ry + 0.15)
            continue
        k.box("M1", xc_ - 0.105, 0.0, xc_ + 0.105, top)
        k.cbox("VIA1", xc_, round(top - 0.2, 4), g.VIA, g.VIA)
        k.box("M2", xc_ - 0.1, round(top - 0.345, 4), xc_ + 0.1, ry + 0.15)
        if vdd_layer == "M3":
            k.cbox("VIA2", xc_, ry, g.VIA, g.VIA)
    if vdd_layer == "M1split":
        x_vss_end = round(max(vss_cols) + 0.105, 4)
        x_vdd_beg = round(min(c for c, _ in vdd_cols) - 0.105, 4)
        k.box("M1", 0.0, ry - 0.15, x_vss_end, ry + 0.15)       # VSS rail (nmos part)
        k.box("M1", x_vdd_beg, ry - 0.15, width, ry + 0.15)     # VDD rail (pmos part)
    else:
        k.box("M1", 0.0, ry - 0.15, width, ry + 0.15)            # VSS rail
        if vdd_layer == "M3":
            k.box("M3", 0.0, ry - 0.15, width, ry + 0.15)
            for xc_, top in vdd_cols:
                k.box("M2", xc_ - 0.145, ry - 0.15, xc_ + 0.145, ry + 0.15)
        else:
            k.box("M2", 0.0, ry - 0.15, width, ry + 0.15)
    # the inverter's gates joined in Metal1 at the pad level (and to the series stack's drain)
    xa = yb_cols[0] if n else gx_in
    if n:
        k.box("M1", xa - 0.105, PAD_A - 0.105, xa + 0.105, 0.0)
    k.box("M1", xa - 0.105, PAD_A - 0.105, gx_ip + PAD_M1[0] / 2, PAD_A + 0.105)
    # outputs: the short Y track (inverter drains); the YB track (NAND drains)
    for c in y_cols:
        k.cbox("VIA1", c, yY, g.VIA, g.VIA)
    k.box("M2", min(y_cols) - 0.145, yY - 0.1, max(y_cols) + 0.145 + out_extra, yY + 0.1)
    outs[y_out] = (X(y_cols[0]), y_of(yY))
    if n:
        for c in yb_cols:
            k.cbox("VIA1", c, yYB, g.VIA, g.VIA)
        k.box("M2", min(yb_cols) - 0.145, yYB - 0.1, max(yb_cols) + 0.145, yYB + 0.1)
        outs[y_in] = (X(yb_cols[0]), y_of(yYB))                # riser over the series stack's drain
        for (side, m), (gx, py) in gx_nand.items():
            pads.append((nn[m].terms[1], X(gx), y_of(py)))
    else:
        pads.append((y_in, X(gx_in), y_of(PAD_A)))
    rails = dict(vss=(0.0, x_vss_end) if vdd_layer == "M1split" else (0.0, width),
                 vdd=(x_vdd_beg, width) if vdd_layer == "M1split" else (0.0, width))
    roles = {"Y": outs[y_out]}
    if n:
        roles["YB"] = outs[y_in]
    return dict(width=width, inputs=pads, outputs=outs, roles=roles, rail_y=y_of(ry), vss=inv_n.terms[2],
                rails={k_: (X(a), X(b)) for k_, (a, b) in rails.items()},
                vdd=inv_p.terms[2], top=y_of(ry + 0.15), bottom=y_of(PAD_B - 0.2),
                out_drop=(X(round(max(y_cols) + 0.145 + out_extra - 0.1, 4)), y_of(yY)))
