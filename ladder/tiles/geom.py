"""Shared layout geometry for the ladder's leaves and tiles (IHP SG13G2, KLayout Python).

Layers, the rule values the generator leans on (named after the layout-rule ids of the kit's
SG13G2 layout rules, Rev. 0.4), the row/track frame every tile shares, and a small canvas that
draws boxes given in micrometres and refuses anything off the 5 nm grid.

Only imported from `draw` code (it needs pya / klayout.db); the netlist side never imports it.
"""
from dataclasses import dataclass, field

try:                                    # inside `klayout -zz -r`
    import pya as db
except ImportError:                     # the standalone klayout Python module
    import klayout.db as db

# --- layers (gds layer, datatype) -------------------------------------------------------------
LAYERS = {
    "ACTIV": (1, 0), "GATPOLY": (5, 0), "CONT": (6, 0), "PSD": (14, 0), "NWELL": (31, 0),
    "M1": (8, 0), "M1_PIN": (8, 2), "M1_TXT": (8, 25),
    "VIA1": (19, 0),
    "M2": (10, 0), "M2_PIN": (10, 2), "M2_TXT": (10, 25),
    "VIA2": (29, 0),
    "M3": (30, 0), "M3_PIN": (30, 2), "M3_TXT": (30, 25),
}
PIN_OF = {"M1": ("M1_PIN", "M1_TXT"), "M2": ("M2_PIN", "M2_TXT"), "M3": ("M3_PIN", "M3_TXT")}

# --- rule values used (um) --------------------------------------------------------------------
GRID = 0.005
CNT = 0.16            # Cnt.a
CNT_SP = 0.18         # Cnt.b
CNT_ACT = 0.07        # Cnt.c   Activ enclosure of Cont
CNT_GAT = 0.11        # Cnt.f   Cont on Activ to GatPoly
CNT_E = 0.14          # Cnt.e   Cont on GatPoly to Activ
POLY_ENC_CNT = 0.07   # Cnt.d
GAT_C = 0.18          # Gat.c   GatPoly end cap over Activ
ACT_B = 0.21          # Act.b
NW_C = 0.31           # NW.c    NWell enclosure of P+Activ
NW_D = 0.31           # NW.d    NWell space to N+Activ
NW_E = 0.24           # NW.e    NWell enclosure of NWell tie
PSD_C = 0.18          # pSD.c   pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03         # pSD.c1  pSD enclosure of P+Activ in PWell
PSD_I = 0.30          # pSD.i   pSD enclosure of PFET gate
M1_W = 0.16           # M1.a
M1_SP = 0.18          # M1.b
M1_SP_WIDE = 0.22     # M1.e
VIA = 0.19            # V1.a / Vn.a
MN_W = 0.20           # Mn.a
MN_SP = 0.21          # Mn.b
MN_AREA = 0.144       # Mn.d

SD_EXT = CNT_ACT + CNT + CNT_GAT          # 0.34: Activ from gate edge to far edge of S/D contact
HV = VIA / 2                                # 0.095
PAD2_W, PAD2_H = 0.29, 0.50                 # Metal2 landing pad of a via stack (area >= Mn.d)
LINE_END = HV + 0.05                        # line end beyond a via centre (endcap 0.05)
TRACK_PITCH = 0.42                          # Metal2 / Metal3 track pitch (0.20 line + 0.22 space)

# --- the row frame: one tap per row, row centre = tap contact, six Metal3 tracks per row ------
# offsets of the Metal3 tracks from the row centre; their roles:
TRK = (-1.26, -0.84, -0.42, 0.0, 0.42, 0.84)
T_GN, T_GP, T_IN, T_TAP, T_OUT, T_FREE = range(6)
ROW_MIN = 2.56          # the smallest row pitch the switch cells fit in


def snap(v):
    """um -> dbu (1 nm); refuses values off the 5 nm grid."""
    n = round(v * 1000.0)
    if abs(n - v * 1000.0) > 1e-3 or n % 5:
        raise ValueError(f"coordinate {v!r} um is off the {GRID} um grid")
    return n


def on_grid(v, up=True):
    """Round a length in um to the 5 nm grid (up or down)."""
    import math
    k = v / GRID
    k = math.ceil(k - 1e-9) if up else math.floor(k + 1e-9)
    return round(k * GRID, 3)


@dataclass
class Pin:
    """A connection point on Metal1 (a via stack will land there) or an external end."""
    net: str
    x: float
    y: float
    row: int = 0
    track: int = 0
    pref: str = None        # routing region preference of the net ('L', 'M', 'R') or None
    kind: str = ""          # what it is: 'gate', 'plate', 'outer', 'tap', 'supply', ...


@dataclass
class Tile:
    """A built tile: its cell, the pins its parent must connect, and its extent (um)."""
    cell: object
    pins: list = field(default_factory=list)        # Pin, in tile coordinates
    ports: dict = field(default_factory=dict)       # port net -> (layer, x1, y1, x2, y2) end box
    strips: list = field(default_factory=list)      # (net, x1, x2, metal1 span) tie strips to extend
    labels: list = field(default_factory=list)      # (net, text layer, x, y) spots of internal nets
    box: tuple = (0, 0, 0, 0)                       # x1, y1, x2, y2


class Canvas:
    """Draw into one cell, in micrometres."""

    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self._li = {}

    def li(self, name):
        if name not in self._li:
            l, d = LAYERS[name]
            self._li[name] = self.ly.layer(l, d)
        return self._li[name]

    def box(self, name, x1, y1, x2, y2):
        a, b, c, d = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
        if a == c or b == d:
            raise ValueError(f"empty box on {name}: {x1},{y1},{x2},{y2}")
        self.cell.shapes(self.li(name)).insert(db.Box(a, b, c, d))

    def cbox(self, name, x, y, w, h):
        """Box centred on (x, y)."""
        self.box(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def text(self, name, s, x, y, size=0.1):
        t = db.Text(s, db.Trans(snap(x), snap(y)))
        t.size = snap(size) if size else 0
        self.cell.shapes(self.li(name)).insert(t)

    def inst(self, child, x, y, mirror_x=False):
        """Place `child` with its origin at (x, y); mirror_x flips x -> -x first."""
        rot = db.Trans.M90 if mirror_x else db.Trans.R0
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, snap(x), snap(y))))

    # --- composite shapes -----------------------------------------------------------------
    def via1(self, x, y):
        self.cbox("VIA1", x, y, VIA, VIA)

    def via2(self, x, y):
        self.cbox("VIA2", x, y, VIA, VIA)

    def stack1(self, x, y):
        """Metal1 -> Metal2 landing: Via1 and a Metal2 pad centred on (x, y); whoever lays the
        Metal3 line over it adds the Via2 (via2) on the same spot."""
        self.via1(x, y)
        self.cbox("M2", x, y, PAD2_W, PAD2_H)

    def hline(self, name, x1, x2, y, w=MN_W):
        """Horizontal line with via-endcaps at both ends (x1, x2 are via centres)."""
        a, b = min(x1, x2), max(x1, x2)
        self.box(name, a - LINE_END, y - w / 2, b + LINE_END, y + w / 2)

    def vline(self, name, x, y1, y2, w=MN_W):
        a, b = min(y1, y2), max(y1, y2)
        self.box(name, x - w / 2, a - LINE_END, x + w / 2, b + LINE_END)

    def contacts_column(self, x, y1, y2):
        """A column of contacts centred on x, spread inside [y1, y2] (their enclosing region)."""
        n = max(1, int((y2 - y1 - CNT + 1e-9) // (CNT + CNT_SP)) + 1)
        span = CNT + (n - 1) * (CNT + CNT_SP)
        y0 = on_grid((y1 + y2) / 2 - span / 2, up=False)
        for i in range(n):
            yy = y0 + i * (CNT + CNT_SP) + CNT / 2
            self.cbox("CONT", x, round(yy, 3), CNT, CNT)

    def contacts_row(self, y, x1, x2):
        n = max(1, int((x2 - x1 - CNT + 1e-9) // (CNT + CNT_SP)) + 1)
        span = CNT + (n - 1) * (CNT + CNT_SP)
        x0 = on_grid((x1 + x2) / 2 - span / 2, up=False)
        for i in range(n):
            xx = x0 + i * (CNT + CNT_SP) + CNT / 2
            self.cbox("CONT", round(xx, 3), y, CNT, CNT)

    def pin(self, metal, net, x1, y1, x2, y2):
        """Port pin: pin rectangle inside the metal and a text label at its centre."""
        pl, tl = PIN_OF[metal]
        self.box(metal, x1, y1, x2, y2)
        self.box(pl, x1, y1, x2, y2)
        self.text(tl, net, on_grid((x1 + x2) / 2), on_grid((y1 + y2) / 2))


DOG_EXT = 0.37        # S/D extension of a dog-bone device (the kit PCell's at W < 0.30 um)
DOG_PAD = CNT + 2 * CNT_ACT                  # 0.30: the contact pad of a dog-bone device


def is_dog(w):
    """A device narrower than a contacted Activ is drawn as a dog-bone (as the kit PCell does)."""
    return w < DOG_PAD - 1e-9


def sd_ext(w):
    return DOG_EXT if is_dog(w) else SD_EXT


def act_w(w, l):
    """Activ width (x) of a single-finger device of width w."""
    return round(2 * sd_ext(w) + l, 4)


def mos(cv, kind, x, ya, w, l, pad_y):
    """One single-finger MOS drawn from primitive shapes (no kit PCell): Activ [x, x+aw] x
    [ya, ya+w], vertical gate, a column of S/D contacts on each side (Metal1 0.21 wide), the
    gate taken down to a poly pad with one contact and a Metal1 pad centred at pad_y (below the
    Activ). pmos also gets its pSD and NWell. A device narrower than 0.30 um is a dog-bone: a
    0.30 x 0.30 um contact pad at each end of the channel strip, the gate 0.07 um from the pads
    (as the kit PCell draws it), W the strip's width.
    Returns the x of the left column, the gate centre and the right column, and Activ width."""
    ext = sd_ext(w)
    aw = 2 * ext + l
    gx1 = x + ext
    gx = round(gx1 + l / 2, 4)
    cl, cr = x + CNT_ACT + CNT / 2, x + aw - CNT_ACT - CNT / 2
    cv.box("ACTIV", x, ya, x + aw, ya + w)
    if is_dog(w):
        yc = ya + w / 2
        a_lo, a_hi = round(yc - DOG_PAD / 2, 4), round(yc + DOG_PAD / 2, 4)
        cv.box("ACTIV", x, a_lo, x + DOG_PAD, a_hi)
        cv.box("ACTIV", x + aw - DOG_PAD, a_lo, x + aw, a_hi)
    else:
        a_lo, a_hi = ya, ya + w
    # gate: over the Activ with end caps, down to the pad
    pw = max(CNT + 2 * POLY_ENC_CNT, l)
    cv.box("GATPOLY", gx1, pad_y, gx1 + l, max(ya + w + GAT_C, a_hi + 0.105))
    cv.cbox("GATPOLY", gx, pad_y, pw, pw)
    cv.cbox("CONT", gx, pad_y, CNT, CNT)
    cv.cbox("M1", gx, pad_y, 0.46, 0.21)
    if pad_y + pw / 2 > min(ya, a_lo) - 0.07 or pad_y + CNT / 2 > min(ya, a_lo) - CNT_E:
        raise ValueError("gate pad too close to the Activ")
    for cx in (cl, cr):
        cv.contacts_column(cx, a_lo + CNT_ACT, a_hi - CNT_ACT)
        cv.box("M1", cx - 0.105, a_lo, cx + 0.105, a_hi)
    if kind == "p":
        cv.box("PSD", x - PSD_C, min(a_lo - PSD_I, pad_y - pw / 2 - 0.1), x + aw + PSD_C, max(ya + w, a_hi) + PSD_I)
        cv.box("NWELL", x - NW_C, a_lo - NW_C, x + aw + NW_C, max(ya + w, a_hi) + NW_C)
    return dict(cl=round(cl, 4), gx=gx, cr=round(cr, 4), aw=round(aw, 4))


# --- the switch/inverter pair frame (row-local, origin = nmos Activ left edge, row centre) ----
YA = -0.53              # Activ bottom of every MOS, from the row centre
PAIR_GAP = NW_D + NW_C  # nmos Activ to pmos Activ (NWell edge between them)
BRIDGE_SP = M1_SP_WIDE  # plate to bridge (the plate is wider than 0.3 um)
BRIDGE_H = 0.26


def pair_frame(l, wn=None, wp=None):
    """x positions of a nmos/pmos pair drawn side by side (nmos left), in pair coordinates.
    wn, wp (optional): a dog-bone device (W < 0.30 um) is wider (act_w)."""
    awn = act_w(wn, l) if wn is not None else round(2 * SD_EXT + l, 4)
    awp = act_w(wp, l) if wp is not None else round(2 * SD_EXT + l, 4)
    xp = round(awn + PAIR_GAP, 4)
    return dict(aw=awn, awp=awp, xn=0.0, xp=xp, width=round(xp + awp, 4))
