"""Sizing as code: the hand model of the ladder and the rule that picks its design.

Pure Python/numpy, no simulator inside. Every number comes from the kit's own data as this
project measured it:
  * tests/cases/switch_char.json: benches/switch_char.spice (ladder.switchchar): MOS on-resistance
    against the passed voltage, W, corner and supply; off/on capacitance a device puts on a node;
    gate capacitance; rppd resistance and capacitance over a grid of W x L;
  * tests/cases/leaf_footprints.json: ladder/footprints.py, the leaves as drawn (kit PCells under
    klayout -zz) and the tiler's spacings;
  * spec/ladder.yaml: corners, supplies, the kickback benches' timing, load and event lists;
  * tests/cases/string_as_drawn.json: ladder/string_drawn.py (make string-drawn), the string's
    resistance in Magic's extraction of the drawn ladders against the schematic's, fitted as the
    wiring a segment and the ends add; read only for the "as drawn" figures, never by the rule.

The parts of the model (each a function below):
  string     segment R(W, L, corner) (+ the contact term of a lone finger, for the mismatch's body
             share), ladder current, tap voltages, the Thevenin resistance of every tap and the
             tap capacitance; as drawn (wiring=), the string with the measured wiring of the
             drawn ladder: each segment r_seg_wiring more and the ends r_ends more;
  switch     transmission-gate Ron(v, wn, wp, corner, supply) from the single devices in parallel;
  tree       for a form (binary, tree2 = two-level sqrt(N) x sqrt(N), tree4 = 4-ary) the path from
             a tap to OUTc: its switches and the capacitance of every node on it;
  events     the kickback benches' event lists run on a linear RC network (the string, each
             channel's path, the 0.5 pF capacitors and their precharge), solved exactly between
             switching instants (piecewise linear time-invariant: eigen-decomposition); the tap
             recovery and c2c figures read from it with ladder.measure's own functions;
  mismatch   sigma of DNL and INL from segment mismatch (a Brownian bridge along the string, the
             kit's rppd mismatch parameters) and the expected worst of 40 and of 500 samples;
  area       leaf footprints as drawn (+ spacing), times the packing of today's drawn layout.
"""
import json
import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np
import yaml

from . import kickback, measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "ladder.yaml"
CHAR = ROOT / "tests" / "cases" / "switch_char.json"
FOOT = ROOT / "tests" / "cases" / "leaf_footprints.json"
WIRING = ROOT / "tests" / "cases" / "string_as_drawn.json"
AS_DRAWN_TAPS = (16, 64, 256)
CORNERS = ("tt", "ss", "ff")
NCH = 4

# ---- constants, each with its source -------------------------------------------------------
# rppd mismatch (kit r3_cmc parameters, kit-facts notes): smm_rsh 1.5 %*um, smm_w = smm_l = 0.01
RPPD_SMM_RSH = 0.015
RPPD_SMM_W = 0.01
RPPD_SMM_L = 0.01
RPPD_DW = 0.012                 # um, effective width gain (kit-facts fit)
# contact term of a lone finger: Magic's extraction tech (ihp-sg13g2-extract.tech, `contact pc
# 15000` mOhm a poly contact) in place of the rqrc = 4.5 ohm*um a head the kit model takes off an
# extracted (postsim) device (ladder.measure): per head 15/n_cont - 4.5/W. It is only the
# contacts of one finger standing alone (a probe of 2026-12-18 extracted one so); the folded
# segments of the drawn ladder add far more (their shared heads, straps and vias: the measured
# wiring of tests/cases/string_as_drawn.json, below)
R_POLY_CONTACT = 15.0
RQRC_OHM_UM = 4.5
CNT, CNT_SP, CNT_ENC = 0.16, 0.18, 0.07      # contact size, space, poly enclosure (geom)
W_MIN = 0.15                                 # sg13_lv minimum width (kit DRC)
L_SW = 0.13
# the bench's switch that joins a capacitor to OUTc (benches/kickback.spice: ron=1)
R_BENCH_SW = 1.0
# switching resistance of a logic gate as a multiple of its linear on-resistance at full drive
# (the textbook average over a rail-to-rail swing), for the decoder delay only
K_SWITCHING = 2.0
DEC_W_MAX = 4.0                 # um, the decoder's widest device (the delay is a small term)
C_W_MAX = 4.0                   # widest device of the table's capacitance cells
MODEL_POINTS = 300              # time points per interval of the event model


class SizingError(ValueError):
    pass


# ---- data ------------------------------------------------------------------------------------

def load_spec(path=SPEC):
    with open(path) as fh:
        return yaml.safe_load(fh)


class Char:
    """The switch/rppd characterisation table (ladder.switchchar's JSON) as functions."""

    def __init__(self, path=CHAR):
        from . import switchchar
        self.sc = switchchar
        self.t = switchchar.load(path)
        self.path = str(path)
        self._cache = {}

    def ron(self, dev, corner, supply, w, v):
        key = ("ron", dev, corner, supply, round(w, 4), round(float(v), 4))
        if key not in self._cache:
            self._cache[key] = float(self.sc.ron(self.t, dev, corner, supply, w, v))
        return self._cache[key]

    def _c(self, fn, dev, corner, supply, v, w):
        """Per-um capacitance at W; above the widest measured (4 um) the per-um value there (C
        per um falls slowly with W: a small overestimate)."""
        if w is not None:
            w = min(w, C_W_MAX)
        key = (fn, dev, corner, supply, round(float(v), 3), None if w is None else round(w, 4))
        if key not in self._cache:
            self._cache[key] = float(getattr(self.sc, fn)(self.t, dev, corner, supply, float(v), w=w))
        return self._cache[key]

    def c_off(self, dev, corner, supply, v, w=None):
        return self._c("c_off_per_um", dev, corner, supply, v, w)

    def c_on(self, dev, corner, supply, v, w=None):
        return self._c("c_on_per_um", dev, corner, supply, v, w)

    def c_gate(self, dev, corner, supply, v, w=None):
        return self._c("c_gate_per_um", dev, corner, supply, v, w)

    def rppd(self, corner, w, l):
        key = ("rppd", corner, round(w, 4), round(l, 4))
        if key not in self._cache:
            self._cache[key] = float(self.sc.rppd_ohm(self.t, corner, w, l))
        return self._cache[key]

    def rppd_c(self, w, l):
        """rppd capacitance to its bulk (F): area and perimeter terms solved from the table's two
        measured geometries (tt)."""
        cb = self.t["rppd"]["tt"]["c_bulk"]
        (w1, w2), (l1, l2), (c1, c2) = cb["w_um"], cb["l_um"], cb["f"]
        a = np.array([[w1 * l1, 2 * (w1 + l1)], [w2 * l2, 2 * (w2 + l2)]])
        ca, cp = np.linalg.solve(a, np.array([c1, c2]))
        return float(ca * w * l + cp * 2 * (w + l))


def load_footprints(path=FOOT):
    with open(path) as fh:
        f = json.load(fh)
    for key in ("rppd", "tg", "inverter", "rules"):
        if key not in f or not f[key]:
            raise SizingError(f"{path}: no {key} section")
    return f


def res_section(spec, corner):
    return spec["corners"][corner]["res"]


# ---- the candidate ---------------------------------------------------------------------------

@dataclass
class Cand:
    """One design point. Sizes in um, span in V (at each supply the same), decap in F per tap."""
    taps: int
    span: tuple                  # (vrefn, vrefp)
    form: str                    # binary | tree2 | tree4
    sw_w: float                  # main device width of every tree switch
    regions: bool                # n/p by tap region (else both devices sw_w)
    rppd_w: float
    rppd_l: float
    decap_f: float = 0.0         # cap_cmim on every inner tap
    span_name: str = ""
    rppd_m: int = 1              # parallel rppd fingers a segment (stacked in the tap cell's height)
    dec: dict = None             # decoder and address-inverter sizes (None: decoder_sizes' rule)
    notes: list = field(default_factory=list)

    def label(self):
        reg = "n/p by region" if self.regions else "n = p"
        dc = f", cmim {self.decap_f * 1e12:g} pF/tap" if self.decap_f else ""
        m = f" x{self.rppd_m}" if self.rppd_m > 1 else ""
        return (f"{self.span_name or 'span'} {self.span[0]:.2f}..{self.span[1]:.2f} V, {self.form}, "
                f"switch {self.sw_w:g} um ({reg}), rppd {self.rppd_w:g}x{self.rppd_l:g} um{m}{dc}")


# ---- string ----------------------------------------------------------------------------------

def n_contacts(w):
    """Poly contacts in a head's row across a segment of width w (contact, space, enclosure)."""
    return max(1, int(math.floor((w - 2 * CNT_ENC + CNT_SP) / (CNT + CNT_SP) + 1e-9)))


def r_contact_extra(w):
    """Series resistance a lone finger gains in extraction over its schematic model: two heads,
    each Magic's 15 ohm a contact over the row, less the kit model's rqrc 4.5 ohm*um / W a head.
    Not the drawn segment (see string(wiring=))."""
    return 2.0 * (R_POLY_CONTACT / n_contacts(w) - RQRC_OHM_UM / w)


def r_segment(ch, c, corner, drawn=False):
    """One segment: rppd_m fingers of W x L in parallel (+ a lone finger's contact term)."""
    r = ch.rppd(corner, c.rppd_w, c.rppd_l)
    return (r + (r_contact_extra(c.rppd_w) if drawn else 0.0)) / c.rppd_m


def tap_voltages(c):
    n = c.taps
    return c.span[0] + (c.span[1] - c.span[0]) * np.arange(n) / (n - 1)


def string(ch, c, corner, drawn=False, wiring=None):
    """Segment R, ladder current (A), tap voltages, Thevenin R of every tap. wiring (the string
    as drawn, load_wiring()): every segment r_seg_wiring_ohm more and r_ends_ohm more in all at
    the ends (half at each), both measured on the drawn ladder's extraction; on the schematic's
    segment (a lone finger's contact term is part of the measured wiring, so not with drawn)."""
    n = c.taps
    rs = r_segment(ch, c, corner, drawn)
    r_end = 0.0
    if wiring is not None:
        if drawn:
            raise SizingError("string(): the measured wiring already holds the contact term")
        rs += wiring["r_seg_wiring_ohm"]
        r_end = 0.5 * wiring["r_ends_ohm"]
    total = rs * (n - 1) + 2 * r_end
    i_a = (c.span[1] - c.span[0]) / total
    k = np.arange(n)
    if wiring is None:
        rth = rs * k * (n - 1 - k) / (n - 1)
        v = tap_voltages(c)
    else:
        below = r_end + rs * k             # from VREFN to tap k
        rth = below * (total - below) / total
        v = c.span[0] + i_a * below
    return dict(r_seg=rs, r_end=r_end, r_total=total, i_a=i_a, v=v, r_th=rth)


def load_wiring(path=WIRING):
    """The drawn string's wiring (tests/cases/string_as_drawn.json, make string-drawn)."""
    from .string_drawn import DrawnError, load_wiring as _load
    try:
        return _load(path)
    except DrawnError as e:
        raise SizingError(str(e)) from None


# ---- switches and trees ----------------------------------------------------------------------

def widths(c, v_lo, v_hi, thresholds):
    """(wn, wp) of a gate passing voltages v_lo..v_hi: n = p = W unless regions; then (W, WMIN)
    where the whole range is below the nmos threshold, (WMIN, W) above the pmos threshold."""
    if not c.regions:
        return c.sw_w, c.sw_w
    nb, pa = thresholds
    if v_hi < nb:
        return c.sw_w, W_MIN
    if v_lo > pa:
        return W_MIN, c.sw_w
    return c.sw_w, c.sw_w


def region_thresholds(ch, corner="ss", supply=1.08, w=1.0, share=0.1):
    """Voltages below which the nmos alone carries a W/W transmission gate (the pmos lowering its
    Ron by less than `share`), and above which the pmos alone does; at ss, 1.08 V (the worst)."""
    vs = np.arange(0.0, supply + 1e-9, 0.025)
    nb, pa = 0.0, supply
    for v in vs:
        rn, rp = ch.ron("nmos", corner, supply, w, v), ch.ron("pmos", corner, supply, w, v)
        tg = 1.0 / (1.0 / rn + 1.0 / rp)
        if rn <= tg * (1 + share):
            nb = v + 1e-9
    for v in vs[::-1]:
        rn, rp = ch.ron("nmos", corner, supply, w, v), ch.ron("pmos", corner, supply, w, v)
        tg = 1.0 / (1.0 / rn + 1.0 / rp)
        if rp <= tg * (1 + share):
            pa = v - 1e-9
    return round(nb, 4), round(pa, 4)


def r_gate(ch, corner, supply, wn, wp, v):
    return 1.0 / (1.0 / ch.ron("nmos", corner, supply, wn, v) + 1.0 / ch.ron("pmos", corner, supply, wp, v))


def c_term(ch, corner, supply, wn, wp, v, on):
    """Capacitance a gate's terminal puts on a node: both devices, on or off, at W (the table's
    total C, interpolated in W)."""
    f = ch.c_on if on else ch.c_off
    return wn * f("nmos", corner, supply, v, wn) + wp * f("pmos", corner, supply, v, wp)


def radix_levels(form, taps):
    """Fan-in of each level from the taps up: binary (2, 2, ...), tree2 (G, G), tree4 (4, 4, ...)."""
    b = taps.bit_length() - 1
    if form == "binary":
        return [2] * b
    if form == "tree2":
        g = 1 << (b // 2)
        if g * g != taps:
            raise SizingError(f"tree2 needs a square tap count, not {taps}")
        return [g, g]
    if form == "tree4":
        if b % 2:
            raise SizingError(f"tree4 needs a power of 4, not {taps}")
        return [4] * (b // 2)
    raise SizingError(f"tree form {form!r}: binary, tree2 or tree4")


def tree_path(ch, c, corner, supply, k, thresholds):
    """The path from tap k to OUTc: [(R of the level's gate, C of the node above it)], the last
    node being OUTc (the capacitor not included). A level-l gate passes the voltages of the taps
    below its node; a node carries the terminals of its fan-in gates (one on) and of the gate
    above it (on)."""
    v = tap_voltages(c)
    fan = radix_levels(c.form, c.taps)
    out, span_taps = [], 1
    vk = float(v[k])
    for lev, r in enumerate(fan):
        lo = (k // span_taps) * span_taps
        gw = widths(c, float(v[lo]), float(v[min(lo + span_taps - 1, c.taps - 1)]), thresholds)
        rg = r_gate(ch, corner, supply, gw[0], gw[1], vk)
        # the node above this level: r gates of this level (1 on), the gate of the next level (on)
        span_up = span_taps * r
        cn = c_term(ch, corner, supply, gw[0], gw[1], vk, True)
        cn += (r - 1) * c_term(ch, corner, supply, gw[0], gw[1], vk, False)
        if lev + 1 < len(fan):
            span_up2 = span_up * fan[lev + 1]
            lo2 = (k // span_up2) * span_up2
            gw2 = widths(c, float(v[lo2]), float(v[min(lo2 + span_up2 - 1, c.taps - 1)]), thresholds)
            cn += c_term(ch, corner, supply, gw2[0], gw2[1], vk, True)
        out.append((rg, cn))
        span_taps = span_up
    return out


def tap_cap(ch, c, corner, supply, thresholds):
    """Capacitance on each tap: the rppd (one segment's worth), the level-0 gates of the four
    channels (off), the decap."""
    v = tap_voltages(c)
    crp = c.rppd_m * ch.rppd_c(c.rppd_w, c.rppd_l)
    out = np.empty(c.taps)
    for k in range(c.taps):
        wn, wp = widths(c, float(v[k]), float(v[k]), thresholds)
        out[k] = crp + NCH * c_term(ch, corner, supply, wn, wp, float(v[k]), False) + c.decap_f
    return out


def decoder_sizes(ch, c, corner="tt", supply=1.08):
    """Decoder sizes by a fan-out-of-4 rule: the line inverter's input capacitance a quarter of
    its line's load (the nmos gates of one first-level gate a group), p twice n; the NAND's
    series nmos b times the inverter's nmos over 2 (b inputs), its pmos as the inverter's nmos;
    the address inverter's input a quarter of its load (the NAND inputs of half the lines).
    Rounded up to 0.05 um, at least 0.3 um and at most DEC_W_MAX."""
    fan = radix_levels(c.form, c.taps)
    if c.form == "binary":
        return None
    if c.dec:
        return dict(c.dec)
    share = c.taps // fan[0]
    cgn = ch.c_gate("nmos", corner, supply, c.span[0], min(c.sw_w, C_W_MAX))
    cgp = ch.c_gate("pmos", corner, supply, supply, 1.0)        # a logic gate's devices: sources on
    cgn1 = ch.c_gate("nmos", corner, supply, 0.0, 1.0)          # their rails
    load = share * c.sw_w * cgn
    def up(x):
        return min(DEC_W_MAX, max(0.3, math.ceil(x / 0.05 - 1e-9) * 0.05))

    wn = up(load / 4 / (cgn1 + 2 * cgp))
    bits = int(round(math.log2(fan[0])))
    out = dict(DEC_INV_WN=round(wn, 2), DEC_INV_WP=round(up(2 * wn), 2),
               DEC_NAND_WN=round(up(bits * wn / 2), 2), DEC_NAND_WP=round(up(wn), 2), DEC_L=L_SW)
    # the address inverter (SEL -> SB): its load, the NAND inputs of half a decoder's lines
    c_sb = (fan[0] // 2) * (out["DEC_NAND_WN"] * cgn1 + out["DEC_NAND_WP"] * cgp)
    wa = up(c_sb / 4 / (cgn1 + 2 * cgp))
    out.update(INV_WN=round(wa, 2), INV_WP=round(up(2 * wa), 2), INV_L=L_SW)
    return out


def decoder_delay(ch, c, corner, supply, thresholds):
    """Address edge to the tree's gates: binary: the address inverter driving the complement net
    (N/2 gates of each polarity at level 0); tree2/tree4: the address inverter driving its NAND
    inputs, a NAND (series nmos) and an inverter driving a decode line (the gates of one level
    that share it). Elmore, switching resistance
    K_SWITCHING x the linear Ron at full drive."""
    v = tap_voltages(c)
    fan = radix_levels(c.form, c.taps)
    wn, wp = widths(c, float(v[0]), float(v[0]), thresholds)

    def cg(w, dev):
        return w * ch.c_gate(dev, corner, supply, float(v[0]), min(w, C_W_MAX))

    if c.form == "binary":
        load = (c.taps // 2) * (cg(wn, "nmos") + cg(wp, "pmos"))
        from . import sizing          # the binary design's address inverter
        bs = sizing.sizes()
        r_inv = K_SWITCHING * max(ch.ron("nmos", corner, supply, bs["INV_WN"], 0.0),
                                  ch.ron("pmos", corner, supply, bs["INV_WP"], supply))
        return 0.69 * r_inv * load
    ds = decoder_sizes(ch, c)
    bits_low = int(round(math.log2(fan[0])))
    share = c.taps // fan[0]                      # gates on one low decode line (one per group)

    def cgr(dev, w):                               # a logic gate's input: sources on their rails
        return w * ch.c_gate(dev, corner, supply, 0.0 if dev == "nmos" else supply, min(w, C_W_MAX))

    def cd(dev, w, v_):                            # a drain on an output node
        return w * ch.c_off(dev, corner, supply, v_, min(w, C_W_MAX))

    def rk(dev, w):
        return K_SWITCHING * ch.ron(dev, corner, supply, w, 0.0 if dev == "nmos" else supply)

    nwn, nwp, iwn, iwp = ds["DEC_NAND_WN"], ds["DEC_NAND_WP"], ds["DEC_INV_WN"], ds["DEC_INV_WP"]
    # A: the address inverter (SEL -> SB) driving the NAND inputs of half the lines
    c_a = (fan[0] // 2) * (cgr("nmos", nwn) + cgr("pmos", nwp)) + cd("nmos", ds["INV_WN"], 0.0) + \
        cd("pmos", ds["INV_WP"], supply)
    t_a = max(rk("nmos", ds["INV_WN"]), rk("pmos", ds["INV_WP"])) * c_a
    # B: the NAND's series stack pulling its output (DLB) down: Elmore over its inner nodes; the
    # output carries the line inverter's input, its own drains and the pmos gates of the line
    c_int = 2 * cd("nmos", nwn, 0.0)
    c_b = cgr("nmos", iwn) + cgr("pmos", iwp) + bits_low * cd("pmos", nwp, supply) + cd("nmos", nwn, 0.0) + \
        share * cg(W_MIN, "pmos")
    t_b = rk("nmos", nwn) * (sum(i * c_int for i in range(1, bits_low)) + bits_low * c_b)
    # C: the line inverter driving the nmos gates of the line
    c_c = share * cg(c.sw_w, "nmos") + cd("nmos", iwn, 0.0) + cd("pmos", iwp, supply)
    t_c = max(rk("nmos", iwn), rk("pmos", iwp)) * c_c
    return 0.69 * (t_a + t_b + t_c)


# ---- the event model: a linear RC network solved between switching instants ------------------

class Net:
    """Nodes with a capacitance each; conductances between nodes and to fixed sources."""

    def __init__(self):
        self.names, self.idx, self.cap = [], {}, []
        self.edges = []          # (a, b, g) between nodes
        self.srcs = []           # (a, V, g) to a source

    def node(self, name, cap):
        if name in self.idx:
            self.cap[self.idx[name]] += cap
            return self.idx[name]
        self.idx[name] = len(self.names)
        self.names.append(name)
        self.cap.append(cap)
        return self.idx[name]

    def matrices(self, extra_edges=(), extra_srcs=()):
        n = len(self.names)
        G = np.zeros((n, n))
        b = np.zeros(n)
        for a, bb, g in list(self.edges) + list(extra_edges):
            G[a, a] += g
            G[bb, bb] += g
            G[a, bb] -= g
            G[bb, a] -= g
        for a, v, g in list(self.srcs) + list(extra_srcs):
            G[a, a] += g
            b[a] += g * v
        return G, b


def solve_interval(G, b, cap, v0, times):
    """v(t) of C dv/dt = -G v + b from v0, at `times` (s, from the interval's start): the exact
    solution by the eigen-decomposition of C^-1/2 G C^-1/2. Returns (n, len(times))."""
    cap = np.asarray(cap, dtype=float)
    if np.any(cap <= 0):
        raise SizingError("every node needs a positive capacitance")
    vinf = np.linalg.solve(G, b)
    d = 1.0 / np.sqrt(cap)
    S = (G * d[:, None]) * d[None, :]
    lam, Q = np.linalg.eigh(S)
    x0 = (v0 - vinf) / d
    coef = Q.T @ x0
    e = np.exp(-np.outer(lam, np.asarray(times)))
    return vinf[:, None] + (d[:, None] * Q) @ (coef[:, None] * e)


def kept_taps(c, evs):
    """String nodes the model keeps: the ends, the event taps and their neighbours, every N/32."""
    n = c.taps
    keep = {0, n - 1}
    step = max(1, n // 32)
    keep.update(range(0, n, step))
    for ev in evs:
        for k in (ev["tap"] - 1, ev["tap"], ev["tap"] + 1, ev["prev_tap"]):
            if 0 <= k < n:
                keep.add(k)
    return sorted(keep)


def prior_tap(form, taps, k_new, k_old, level):
    """The tap that the node of level `level` (1-based from the taps) on k_new's path sat on
    before the address changed from k_old: its own higher digits, the old lower digits."""
    fan = radix_levels(form, taps)
    span = 1
    for r in fan[:level]:
        span *= r
    return (k_new // span) * span + (k_old % span)


def run_events(ch, c, spec, bench, form_events, corner, supply, drawn=False, thresholds=None, wiring=None):
    """The kickback bench (bench 'kickback' or 'c2c', events 'short' or 'full') on the model.
    Returns dict(t, cs (4, n), taps_w (N-2, n), vdc, evs, samples) in the bench's own terms.
    wiring: the string as drawn (string()); its end resistance lies between each end tap and its
    reference port; a path to an end tap starts from that tap's DC level."""
    tm = kickback.timing(spec)
    evs = kickback.events(spec, bench, form_events, c.taps)
    th = thresholds or region_thresholds(ch)
    st = string(ch, c, corner, drawn, wiring)
    vdc = st["v"]
    span = c.span[1] - c.span[0]
    keep = kept_taps(c, evs)
    ctap = tap_cap(ch, c, corner, supply, th)
    net = Net()
    # the string, reduced to the kept taps: merged segments, their taps' capacitance shared
    tid = {}
    for j, k in enumerate(keep):
        if k in (0, c.taps - 1):
            continue
        lo, hi = keep[j - 1], keep[j + 1]
        share = ctap[k] + 0.5 * (ctap[lo + 1:k].sum() + ctap[k + 1:hi].sum())
        tid[k] = net.node(f"t{k}", share)
    for j in range(len(keep) - 1):
        a, bk = keep[j], keep[j + 1]
        g = 1.0 / (st["r_seg"] * (bk - a))
        g_end = 1.0 / (st["r_seg"] * (bk - a) + st["r_end"])
        if a in tid and bk in tid:
            net.edges.append((tid[a], tid[bk], g))
        elif a in tid:
            net.srcs.append((tid[a], c.span[1], g_end))
        elif bk in tid:
            net.srcs.append((tid[bk], c.span[0], g_end))
    # channel nodes: the path nodes (level 1..L, the last = OUTc) and the capacitor
    fan = radix_levels(c.form, c.taps)
    L = len(fan)
    pnode = {}
    for ch_ in range(NCH):
        for lev in range(L):
            pnode[(ch_, lev)] = net.node(f"p{ch_}_{lev}", 1e-18)
        pnode[(ch_, "cs")] = net.node(f"cs{ch_}", tm["cload"])
    base_cap = list(net.cap)
    tdec = decoder_delay(ch, c, corner, supply, th)

    def tap_node(k):
        return ("src", vdc[k]) if k in (0, c.taps - 1) else ("node", tid[k])

    # switching instants: events (capacitor on OUTc, address changes after tdec), phase ends
    state = {c_: dict(addr=None, on=False, pre=0.0) for c_ in range(NCH)}
    for c_ in range(NCH):
        first = [ev for ev in evs if ev["ch"] == c_]
        state[c_]["addr"] = first[0]["prev_tap"] if first else 0
        state[c_]["pre"] = c.span[0] + span * (first[0]["pre"] if first else 0.0)
    actions = []
    for ev in evs:
        actions.append((ev["t"], "connect", ev))
        actions.append((ev["t"] + tdec, "address", ev))
        actions.append((ev["t_phase_end"], "release", ev))
    t_end = kickback.t_stop(evs, bench, spec)
    actions.sort(key=lambda a: (a[0], {"release": 0, "connect": 1, "address": 2}[a[1]]))
    # initial state: DC of the string; every channel's path on its first address; capacitors on
    # their precharge levels
    v = np.zeros(len(net.names))
    for k, i in tid.items():
        v[i] = vdc[k]
    for c_ in range(NCH):
        for lev in range(L):
            v[pnode[(c_, lev)]] = vdc[state[c_]["addr"]]
        v[pnode[(c_, "cs")]] = state[c_]["pre"]
    paths = {}

    def path_of(c_, k):
        key = (c_, k)
        if key not in paths:
            paths[key] = tree_path(ch, c, corner, supply, k, th)
        return paths[key]

    branch = {}
    kept_inner = sorted(tid)

    def lump(k, cap, caps):
        """Capacitance on tap k, onto the kept nodes around it (linear split; the ends are
        sources and take none)."""
        if k in tid:
            caps[tid[k]] += cap
            return
        j = int(np.searchsorted(keep, k))
        lo, hi = keep[j - 1], keep[j]
        w_hi = (k - lo) / (hi - lo)
        if lo in tid:
            caps[tid[lo]] += cap * (1 - w_hi)
        if hi in tid:
            caps[tid[hi]] += cap * w_hi

    def branches(c_, a):
        """The tree's nodes off the path that the shared decode lines still join to a tap: at level
        l every node's gate of the address's digit is on, so node j hangs on tap
        j * span_l + (a mod span_l) through l gates (their resistance left out): its terminals'
        capacitance (one gate on, the rest of its fan-in off, its own parent gate off)."""
        key = (c_, a)
        if key not in branch:
            out, span_l = [], 1
            v = vdc
            for lev, r in enumerate(fan[:-1]):
                span_l *= r
                for j in range(c.taps // span_l):
                    if j == a // span_l:
                        continue                       # the path's own node (tree_path has it)
                    k = j * span_l + a % span_l
                    lo = j * span_l
                    vk = float(v[k])
                    gw = widths(c, float(v[lo]), float(v[min(lo + span_l // r - 1, c.taps - 1)]), th) \
                        if span_l // r > 1 else widths(c, vk, vk, th)
                    cn = c_term(ch, corner, supply, gw[0], gw[1], vk, True) + \
                        (r - 1) * c_term(ch, corner, supply, gw[0], gw[1], vk, False)
                    up = widths(c, float(v[(j // fan[lev + 1]) * span_l * fan[lev + 1]]),
                                float(v[min(((j // fan[lev + 1]) + 1) * span_l * fan[lev + 1] - 1, c.taps - 1)]), th)
                    cn += c_term(ch, corner, supply, up[0], up[1], vk, False)
                    out.append((k, cn))
            branch[key] = out
        return branch[key]

    def build():
        edges, srcs, caps = [], [], list(base_cap)
        for c_ in range(NCH):
            k = state[c_]["addr"]
            for kb, cb in branches(c_, k):
                lump(kb, cb, caps)
            pth = path_of(c_, k)
            kind, x = tap_node(k)
            prev = None
            for lev, (rg, cn) in enumerate(pth):
                i = pnode[(c_, lev)]
                caps[i] += cn
                if lev == 0:
                    if kind == "node":
                        edges.append((x, i, 1.0 / rg))
                    else:
                        srcs.append((i, x, 1.0 / rg))
                else:
                    edges.append((prev, i, 1.0 / rg))
                prev = i
            cs = pnode[(c_, "cs")]
            if state[c_]["on"]:
                edges.append((pnode[(c_, L - 1)], cs, 1.0 / R_BENCH_SW))
            else:
                srcs.append((cs, state[c_]["pre"], 1.0 / R_BENCH_SW))
        G, b = net.matrices(edges, srcs)
        return G, b, caps

    ts, vs = [], []
    t_now = 0.0
    ai = 0
    sel = [pnode[(c_, "cs")] for c_ in range(NCH)] + [tid[k] for k in sorted(tid)]
    while t_now < t_end:
        while ai < len(actions) and actions[ai][0] <= t_now + 1e-15:
            _, what, ev = actions[ai]
            c_ = ev["ch"]
            if what == "connect":
                state[c_]["on"] = True
            elif what == "address":
                old = state[c_]["addr"]
                new = ev["tap"]
                if new != old:
                    for lev in range(L - 1):          # the nodes below OUTc move to new branches
                        v[pnode[(c_, lev)]] = vdc[prior_tap(c.form, c.taps, new, old, lev + 1)]
                state[c_]["addr"] = new
            else:
                state[c_]["on"] = False
                nxt = [e for e in evs if e["ch"] == c_ and e["t"] > ev["t"]]
                state[c_]["pre"] = c.span[0] + span * (nxt[0]["pre"] if nxt else ev["pre"])
            ai += 1
        t_next = actions[ai][0] if ai < len(actions) else t_end
        t_next = min(t_next, t_end)
        dt = t_next - t_now
        if dt <= 0:
            t_now = t_next
            continue
        G, b, caps = build()
        tt_ = np.unique(np.concatenate([np.geomspace(1e-13, dt, MODEL_POINTS // 2),
                                        np.linspace(0.0, dt, MODEL_POINTS // 2)]))
        sol = solve_interval(G, b, caps, v, tt_)
        ts.append(t_now + tt_[1:] if ts else t_now + tt_)
        vs.append(sol[sel][:, 1:] if len(vs) else sol[sel])
        v = sol[:, -1].copy()
        t_now = t_next
    t = np.concatenate(ts)
    V = np.concatenate(vs, axis=1)
    cs = V[:NCH]
    inner = sorted(tid)
    # every inner tap: the kept ones, the rest by linear interpolation of the deviation
    dev_k = V[NCH:] - vdc[inner][:, None]
    kk = np.array([0] + inner + [c.taps - 1])
    devfull = np.vstack([np.zeros((1, t.size)), dev_k, np.zeros((1, t.size))])
    allk = np.arange(1, c.taps - 1)
    taps_w = np.empty((c.taps - 2, t.size))
    for j in range(t.size):
        taps_w[:, j] = np.interp(allk, kk, devfull[:, j])
    taps_w += vdc[1:-1, None]
    return dict(t=t, cs=cs, taps_w=taps_w, vdc=vdc, evs=evs, tdec=tdec, st=st)


def recovery_figure(res, spec):
    tm = kickback.timing(spec)
    recs = [measure.event_recovery(res["t"], res["cs"], res["taps_w"], res["vdc"], ev,
                                   ev["t_window_end"], tm["band_lsb"]) for ev in res["evs"]]
    return measure.worst_recovery(recs), recs


def c2c_figure(res):
    samples = {ev["e"]: float(np.interp(ev["t_phase_end"], res["t"], res["cs"][ev["ch"]])) for ev in res["evs"]}
    return measure.c2c_dynamic(samples, res["evs"], res["vdc"])


# ---- mismatch --------------------------------------------------------------------------------

def sigma_segment(ch, c, corner="tt", drawn=True):
    """sigma(dR/R) of one segment: the kit's rppd mismatch (a pair's sigma over sqrt 2), the body
    share of the segment's resistance (the heads and contacts carry none in the model)."""
    w, l = c.rppd_w, c.rppd_l
    r = r_segment(ch, c, corner, drawn) * c.rppd_m          # one finger
    body = _rppd_body(ch, corner, w, l)
    rel = math.sqrt(RPPD_SMM_RSH ** 2 / (w * l) + RPPD_SMM_W ** 2 / (w * l ** 2)
                    + RPPD_SMM_L ** 2 / (l * (w + RPPD_DW) ** 2))
    return (body / r) * rel / math.sqrt(c.rppd_m)


def _rppd_body(ch, corner, w, l):
    """The body part of the segment: from two lengths (R is linear in L), the slope times L."""
    l2 = l + 1.0
    slope = ch.rppd(corner, w, l2) - ch.rppd(corner, w, l)
    return slope * l


def mismatch_stats(sig, taps, samples=(40, 500), draws=20000, seed=20261217):
    """INL/DNL statistics of a string whose segments vary independently by sig (relative):
    sigma of INL at mid-string (analytic: sig * sqrt(k (N-1-k) / (N-1))), sigma of DNL, and the
    expected worst |INL| and |DNL| of `samples` ladders (order statistics of `draws` numpy
    draws of the whole string, fixed seed)."""
    n = taps - 1
    k = np.arange(taps)
    s_inl = sig * np.sqrt(k * (n - k) / n)
    rng = np.random.default_rng(seed)
    worst_inl, worst_dnl = np.empty(draws), np.empty(draws)
    chunk = 2000
    for i in range(0, draws, chunk):
        m = min(chunk, draws - i)
        r = 1.0 + sig * rng.standard_normal((m, n))
        v = np.concatenate([np.zeros((m, 1)), np.cumsum(r, axis=1)], axis=1)
        q = v[:, -1:] / n
        inl = v / q - k
        dnl = np.diff(v, axis=1) / q - 1.0
        worst_inl[i:i + m] = np.max(np.abs(inl), axis=1)
        worst_dnl[i:i + m] = np.max(np.abs(dnl), axis=1)
    out = dict(sigma_seg=sig, sigma_inl_mid=float(s_inl.max()), sigma_dnl=float(sig * math.sqrt(1 - 1 / n)))
    for name, arr in (("inl", worst_inl), ("dnl", worst_dnl)):
        x = np.sort(arr)
        cdf = np.arange(1, x.size + 1) / x.size
        for ns in samples:
            w = cdf ** ns - np.concatenate([[0.0], cdf[:-1]]) ** ns
            out[f"{name}_worst_{ns}"] = float(np.sum(w * x))
        out[f"{name}_median_1"] = float(np.median(arr))
    return out


# ---- area ------------------------------------------------------------------------------------

def _nearest(rows, **kw):
    best, bd = None, None
    for r in rows:
        d = sum(abs(math.log(r[k] / v)) for k, v in kw.items())
        if bd is None or d < bd:
            best, bd = r, d
    return best


_FP = {}


def _rppd_fp(foot, w, l):
    """rppd footprint (width, pitch along the string): bbox width and contact-to-contact length
    scale linearly in W and L from the nearest drawn variant."""
    key = ("r", id(foot), w, l)
    if key not in _FP:
        r = _nearest(foot["rppd"], w=w, l=l)
        _FP[key] = (r["width"] + (w - r["w"]), r["pitch_cc"] + (l - r["l"]))
    return _FP[key]


def _tg_fp(foot, wn, wp):
    key = ("g", id(foot), wn, wp)
    if key not in _FP:
        r = _nearest(foot["tg"], wn=max(wn, 0.15), wp=max(wp, 0.15))
        _FP[key] = (r["width"], r["height"] + (max(wn, wp) - max(r["wn"], r["wp"])))
    return _FP[key]


def _gate_fp(foot, wn, wp, gap):
    fw, fh = _tg_fp(foot, wn, wp)
    return fw + gap, fh + gap


def area(c, foot, thresholds):
    """Area of the folded floorplan the layout issue draws (um2), from the leaves as drawn:
      * a tap cell per tap: its string segment (rppd_m fingers stacked, neighbours sharing a
        head) beside the four channels' first-level gates, each grown by the tiler's FEOL gap; its
        height the largest of the fingers' contact-to-contact pitches, the tallest gate and the
        row's horizontal tracks (each channel's decode line and
        its complement on that row: 2 a channel, Metal2 pitch);
      * the cells folded into columns (a power of two of them, the array closest to square), each
        column also carrying one vertical track a channel (its group buses or select line);
      * the upper tree levels, the decoders (a NAND of b inputs taken as (b+1)/2 inverter
        footprints, plus an inverter) and the address inverters in a strip beside the array (their
        decode lines enter the rows on the rows' tracks);
      * a routing channel along the array's foot: OUTc and the select pair of every bit, a channel;
      * the guard ring around it all (ring gap + ring width + its pSD enclosure on each side);
      * cap_cmim decoupling (1.5 fF/um2, kit-facts) as area of its own.
    Returns the parts and the total."""
    r = foot["rules"]
    gap, pitch = r["feol_gap"], r["track_pitch"]
    v = tap_voltages(c)
    fan = radix_levels(c.form, c.taps)
    rw, rp = _rppd_fp(foot, c.rppd_w, c.rppd_l)
    cell_w, cell_h = rw + gap, rp * c.rppd_m
    for k in range(c.taps):
        wn, wp = widths(c, float(v[k]), float(v[k]), thresholds)
        gw, gh = _gate_fp(foot, wn, wp, gap)
        cell_w = max(cell_w, rw + gap + NCH * gw)
        cell_h = max(cell_h, gh, 2 * NCH * pitch)
    # columns: the power of two that makes the array closest to square
    cols = min((1 << e for e in range(c.taps.bit_length())),
               key=lambda n: abs(math.log((n * (cell_w + NCH * pitch)) / ((c.taps / n) * cell_h))))
    rows = c.taps // cols
    arr_w = cols * (cell_w + NCH * pitch)
    arr_h = rows * cell_h
    # upper levels and decoders
    a_up, span = 0.0, fan[0]
    for r_ in fan[1:]:
        for j in range(c.taps // span):
            lo = j * span
            wn, wp = widths(c, float(v[lo]), float(v[min(lo + span - 1, c.taps - 1)]), thresholds)
            gw, gh = _gate_fp(foot, wn, wp, gap)
            a_up += gw * gh
        span *= r_
    inv = foot["inverter"]
    a_inv = (inv["width"] + gap) * (inv["height"] + gap)
    bits = c.taps.bit_length() - 1
    a_dec = 0.0
    if c.form != "binary":
        for r_ in fan:
            b = int(round(math.log2(r_)))
            a_dec += r_ * a_inv * ((b + 1) / 2 + 1)
    strip = NCH * (a_up + a_dec + bits * a_inv)
    strip_w = strip / arr_h
    chan_h = NCH * (1 + 2 * bits) * pitch          # OUTc and the select pair of every bit, along the foot
    ring = r["ring_gap"] + r["ring_w"] + 0.31
    x, y = arr_w + strip_w + 2 * ring, arr_h + chan_h + 2 * ring
    a_decap = (c.taps - 2) * c.decap_f / 1.5e-15 if c.decap_f else 0.0
    return dict(cell_w=cell_w, cell_h=cell_h, array=arr_w * arr_h, strip=strip_w * arr_h,
                channel=arr_w * chan_h, ring=x * y - (arr_w + strip_w) * (arr_h + chan_h), decap=a_decap, x=x, y=y, total=x * y + a_decap)


# ---- the six rows of a candidate -------------------------------------------------------------

def predict(ch, c, spec, foot, corners=CORNERS, supply=1.08, thresholds=None, drawn=False,
            events="short", mismatch=True, wiring=None):
    th = thresholds or region_thresholds(ch)
    out = {"cand": c.label(), "corners": {}}
    a = area(c, foot, th)
    out["area_mm2"] = a["total"] * 1e-6
    out["area_parts_um2"] = a
    for corner in corners:
        st = string(ch, c, corner, drawn, wiring)
        kb = run_events(ch, c, spec, "kickback", events, corner, supply, drawn, th, wiring)
        rec, recs = recovery_figure(kb, spec)
        cc = run_events(ch, c, spec, "c2c", events, corner, supply, drawn, th, wiring)
        c2 = c2c_figure(cc)
        out["corners"][corner] = dict(current_ua=st["i_a"] * 1e6, r_seg=st["r_seg"],
                                      r_th_max=float(st["r_th"].max()), recovery=rec,
                                      events=[dict(e=r["e"], out_ns=r["out_ns"], tap_ns=r["tap_ns"],
                                                   out_left_lsb=r["out_left_lsb"]) for r in recs],
                                      c2c_lsb=c2["c2c_lsb"], tdec_ns=kb["tdec"] * 1e9)
    if mismatch:
        out["mismatch"] = mismatch_stats(sigma_segment(ch, c, "tt"), c.taps)
    return out


# ---- the candidates and the rule -------------------------------------------------------------

SPANS = (   # name, (vrefn, vrefp) at 1.08 V: inside the supply
    ("full rail", (0.0, 1.08)),
    ("centred", (0.39, 0.69)),
    ("near VDD", (0.78, 1.08)),
    ("near VSS 0.3 V", (0.0, 0.3)),
    ("near VSS 0.2 V", (0.0, 0.2)),
)
FORMS = ("binary", "tree2", "tree4")
SWITCH_W = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
RPPD_L_GRID = (0.5,)
RPPD_W_GRID = (1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0, 36.0, 40.0, 44.0, 48.0,
               56.0, 64.0)     # the string's total width a segment (split into fingers)
DECAP_F = 0.5e-12            # the decoupled family: 0.5 pF cap_cmim on every inner tap
RULE = dict(recovery_ss_share=0.8, c2c_share=0.8, inl_dnl_share=0.5, area_share=0.9,
            mc_samples=500)
# The model's recovery against ngspice on the 256-tap kickback bench: the largest ngspice/model
# ratio seen (1.058: rppd 20 x 0.5 x 2, switch 2 um, ss, 6.58 ns against 6.22 ns; `make
# tree2-256` of that design, kept in reports/sizing.md). The rule holds the predicted recovery
# times this allowance to its share, so the share holds on ngspice's figure too.
MODEL_ALLOWANCE = 1.06


def limits(spec):
    return {r["id"]: float(r["limit"]) for r in spec["rows"]}


def check_rows(p, spec, rule=RULE):
    """The rule's verdict on a prediction: every reason it fails (empty when it passes)."""
    lim = limits(spec)
    why = []
    for corner, q in p["corners"].items():
        rec = q["recovery"]
        share = rule["recovery_ss_share"] if corner == "ss" else 1.0
        if not rec["recovered"]:
            why.append(f"recovery {corner}: not back within the window ({rec['left_lsb']:.3g} LSB left)")
        elif rec["recovery_ns"] * MODEL_ALLOWANCE > share * lim["recovery"]:
            why.append(f"recovery {corner}: {rec['recovery_ns']:.2f} ns x {MODEL_ALLOWANCE:g} > {share:g} x {lim['recovery']:g} ns")
        if q["c2c_lsb"] > rule["c2c_share"] * lim["c2c"]:
            why.append(f"c2c {corner}: {q['c2c_lsb']:.3g} LSB > {rule['c2c_share']:g} x {lim['c2c']:g}")
        if q["current_ua"] > lim["current"]:
            why.append(f"current {corner}: {q['current_ua']:.0f} uA > {lim['current']:g} uA")
    m = p.get("mismatch")
    if m:
        n = rule["mc_samples"]
        for row in ("inl", "dnl"):
            x = m[f"{row}_worst_{n}"]
            if x > rule["inl_dnl_share"] * lim[row]:
                why.append(f"{row}: worst of {n} samples {x:.3g} LSB > {rule['inl_dnl_share']:g} x {lim[row]:g}")
    if p["area_mm2"] > rule["area_share"] * lim["area"]:
        why.append(f"area {p['area_mm2']:.4f} mm2 > {rule['area_share']:g} x {lim['area']:g}")
    return why


def cost(p, spec):
    """The rule's cost: the shares of their limits that area and ladder current (the worst
    corner) take, added; the smallest wins."""
    lim = limits(spec)
    cur = max(q["current_ua"] for q in p["corners"].values())
    return p["area_mm2"] / lim["area"] + cur / lim["current"]


def best_switch(ch, spec, foot, base, th, log):
    """For a family and string: the smallest switch width whose predicted recovery at ss meets the
    rule's share; None when none does (then the width with the best recovery, for the table)."""
    tried = []
    for w in SWITCH_W:
        c = with_switch(base, w, foot, th)
        p = predict(ch, c, spec, foot, corners=("ss",), thresholds=th, mismatch=False)
        rec = p["corners"]["ss"]["recovery"]
        tried.append((w, rec, p))
        log.append((c.label(), rec["recovery_ns"] if rec["recovered"] else None, rec["left_lsb"]))
        if rec["recovered"] and rec["recovery_ns"] * MODEL_ALLOWANCE <= RULE["recovery_ss_share"] * limits(spec)["recovery"]:
            return w, tried
    return None, tried


def with_switch(base, w, foot, th):
    """The candidate at switch width w: the string's total width (base.rppd_w x base.rppd_m) split
    into as many fingers as the tap cell's height (set by its gates at w) holds, each finger that
    total over the count (rounded to 0.05 um, at least the kit's 0.5 um)."""
    total = base.rppd_w * base.rppd_m
    c = Cand(**{**asdict(base), "sw_w": w, "rppd_m": 1, "rppd_w": total, "notes": []})
    m = fingers(c, foot, th)
    while m > 1 and total / m < 0.5:
        m -= 1
    c.rppd_m = m
    c.rppd_w = max(0.5, round(round(total / m / 0.05) * 0.05, 2))
    return c


def fingers(c, foot, th):
    """rppd fingers a segment that fit in the tap cell's height as its gates set it (at c.sw_w)."""
    v = tap_voltages(c)
    gap = foot["rules"]["feol_gap"]
    gh = max(_gate_fp(foot, *widths(c, float(x), float(x), th), gap)[1] for x in (v[0], v[-1], v[len(v) // 2]))
    _, rp = _rppd_fp(foot, c.rppd_w, c.rppd_l)
    return max(1, int(math.floor(gh / rp + 1e-9)))


def _rec_key(p):
    r = p["corners"]["ss"]["recovery"]
    return (0, r["recovery_ns"]) if r["recovered"] else (1, r["left_lsb"])


def search(ch, spec, foot, taps=256, log=None, families=None):
    """Every family (span x form x n/p rule x decap): the rule applied to its grid of string and
    switch sizes, the narrowest string first. Returns one entry a family: the first point that
    passes (its full prediction at tt/ss/ff) or, when none does, the point with the best recovery
    at ss and every reason it fails."""
    th = region_thresholds(ch)
    log = [] if log is None else log
    fams = families or [(sn, sp, f, rg, 0.0) for sn, sp in SPANS for f in FORMS for rg in (False, True)] + \
        [("near VSS 0.2 V", (0.0, 0.2), "tree2", True, DECAP_F), ("full rail", (0.0, 1.08), "tree2", False, DECAP_F)]
    out = []
    for sn, sp, form, rg, dc in fams:
        best, fail = None, None
        for l in RPPD_L_GRID:
            for w in RPPD_W_GRID:
                base = with_switch(Cand(taps=taps, span=sp, form=form, sw_w=SWITCH_W[0], regions=rg,
                                        rppd_w=w, rppd_l=l, decap_f=dc, span_name=sn), SWITCH_W[0], foot, th)
                if area(base, foot, th)["total"] * 1e-6 > RULE["area_share"] * limits(spec)["area"]:
                    if fail is None:
                        p = predict(ch, base, spec, foot, corners=("ss",), thresholds=th, mismatch=False)
                        fail = dict(family=(sn, sp, form, rg, dc), cand=asdict(base), label=base.label(),
                                    pred=p, why=check_rows(p, spec), cost=None)
                    break                          # wider strings only grow
                sw, tried = best_switch(ch, spec, foot, base, th, log)
                if sw is None:
                    w_b, _, p = min(tried, key=lambda x: _rec_key(x[2]))
                    c = with_switch(base, w_b, foot, th)
                    entry = dict(family=(sn, sp, form, rg, dc), cand=asdict(c), label=c.label(), pred=p,
                                 why=check_rows(p, spec), cost=None)
                else:
                    c = with_switch(base, sw, foot, th)
                    p = predict(ch, c, spec, foot, thresholds=th)
                    entry = dict(family=(sn, sp, form, rg, dc), cand=asdict(c), label=c.label(), pred=p,
                                 why=check_rows(p, spec), cost=cost(p, spec))
                    if not entry["why"]:
                        best = entry
                        break                      # the narrowest passing string of this family
                if fail is None or fail["pred"] is None or _rec_key(p) < _rec_key(fail["pred"]):
                    fail = entry
            if best:
                break
        if not best and fail is not None and fail.get("cand"):
            # the family's best point, its six rows at every corner for the table
            c = Cand(**{**fail["cand"], "notes": []})
            p = predict(ch, c, spec, foot, thresholds=th)
            fail = dict(fail, pred=p, why=check_rows(p, spec), cost=None)
        out.append(best or fail)
    return out, th


def choose(entries):
    ok = [e for e in entries if not e["why"]]
    if not ok:
        return None
    return min(ok, key=lambda e: e["cost"])


# ---- report and sizes ------------------------------------------------------------------------

MADE_BY = "make sizing  (.venv/bin/python -m ladder.sizing_rules --report reports/sizing.md --json reports/sizing.json --write-sizing ladder/sizing.py)"
BEGIN = "# BEGIN sizes written by ladder.sizing_rules (make sizing); changed only through make sizing"
END = "# END sizes written by ladder.sizing_rules"


def _f(x, nd=3):
    return "-" if x is None else f"{x:.{nd}g}"


def _rec(q):
    r = q["recovery"]
    return f"{r['recovery_ns']:.2f}" if r["recovered"] else f"> {r['recovery_ns']:.2f} ({r['left_lsb']:.3g} LSB left)"


def table_rows(entries, chosen):
    out = ["| # | span | form | n/p | decap | rppd W x L x m (um) | switch W (um) | DNL 500 | INL 500 | "
           "recovery tt / ss / ff (ns) | c2c tt / ss / ff (LSB) | current tt / ss / ff (uA) | area (mm2) | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, e in enumerate(entries, 1):
        sn, sp, form, rg, dc = e["family"]
        p, c = e["pred"], e["cand"]
        cs = p["corners"] if p else {}
        m = (p or {}).get("mismatch") or {}
        cell = lambda key: " / ".join(_f(cs[k][key]) if k in cs else "-" for k in CORNERS)
        rec = " / ".join(_rec(cs[k]) if k in cs else "-" for k in CORNERS)
        mark = "**chosen**" if e is chosen else ("passes (higher cost)" if not e["why"] else "fails: " + "; ".join(e["why"]))
        out.append(f"| {i} | {sn} {sp[0]:.2f}..{sp[1]:.2f} V | {form} | {'by region' if rg else 'n = p'} | "
                   f"{'%g pF' % (dc * 1e12) if dc else '-'} | "
                   f"{(format(c['rppd_w'], 'g') + ' x ' + format(c['rppd_l'], 'g') + ' x ' + str(c['rppd_m'])) if c else '-'} | "
                   f"{c['sw_w'] if c else '-'} | {_f(m.get('dnl_worst_500'))} | {_f(m.get('inl_worst_500'))} | "
                   f"{rec} | {cell('c2c_lsb')} | {cell('current_ua')} | {_f(p['area_mm2']) if p else '-'} | "
                   f"{mark}{' (cost ' + format(e['cost'], '.3f') + ')' if e.get('cost') is not None else ''} |")
    return out


def as_drawn(ch, cand, spec, foot, th, wiring):
    """The chosen design's string as drawn at each size of AS_DRAWN_TAPS and corner (string(...,
    wiring=)): {taps: {corner: {r_string_ohm, current_ua, r_th_max_ohm}}}; at the largest size
    also the model's recovery and c2c with that string (the switch paths as the schematic's)."""
    out = {"wiring": dict(wiring), "contact_term_ohm": r_contact_extra(cand["rppd_w"]) / cand["rppd_m"]}
    for n in AS_DRAWN_TAPS:
        c = Cand(**{**cand, "notes": [], "taps": n})
        out[str(n)] = {}
        for k in CORNERS:
            st = string(ch, c, k, wiring=wiring)
            sch = string(ch, c, k)
            out[str(n)][k] = dict(r_string_ohm=st["r_total"], current_ua=st["i_a"] * 1e6,
                                  r_th_max_ohm=float(st["r_th"].max()), schematic_ohm=sch["r_total"],
                                  schematic_current_ua=sch["i_a"] * 1e6)
    n = max(AS_DRAWN_TAPS)
    p = predict(ch, Cand(**{**cand, "notes": [], "taps": n}), spec, foot, thresholds=th, mismatch=False,
                wiring=wiring)
    for k, q in p["corners"].items():
        out[str(n)][k].update(recovery=q["recovery"], c2c_lsb=q["c2c_lsb"])
    return out


def as_drawn_lines(fig):
    """The report's "As drawn" section from as_drawn()."""
    if not fig:
        return []
    w = fig["wiring"]
    n = max(AS_DRAWN_TAPS)
    L = ["", "### As drawn: the string with its wiring as Magic extracts it", "",
         f"The drawn ladder's string is not the schematic's: each segment's three fingers share heads (a, b, a, b), so "
         f"two thirds of the segment current leave a head through its contacts into the Metal1/Metal2 straps and come back "
         f"through another head's contacts, and the straps, vias, turnarounds and rails add their own resistance. Measured "
         f"on Magic's extraction of the drawn ladders (tests/cases/string_as_drawn.json, `{w['made_by']}`; "
         f"ladder/string_drawn.py) and fitted as R_drawn = R_schematic + (N - 1) x {w['r_seg_wiring_ohm']:.3f} ohm + "
         f"{w['r_ends_ohm']:.2f} ohm (neither follows the rppd corners). A lone finger's contacts alone (Magic's 15 ohm a "
         f"poly contact against the kit model's 4.5 ohm*um a head) would add only {fig['contact_term_ohm'] * 1e3:.1f} mohm "
         f"to a segment, {w['r_seg_wiring_ohm'] / fig['contact_term_ohm']:.0f} times less than the drawn segment's wiring: "
         f"this report's earlier \"as drawn\" figure took that term alone and was wrong.", "",
         "| taps | corner | R string schematic (ohm) | R string as drawn (ohm) | drawn / schematic | current as drawn (uA) | R_th max as drawn (ohm) |",
         "|---|---|---|---|---|---|---|"]
    for t in AS_DRAWN_TAPS:
        for k in CORNERS:
            q = fig[str(t)][k]
            L.append(f"| {t} | {k} | {q['schematic_ohm']:.2f} | {q['r_string_ohm']:.2f} | "
                     f"{q['r_string_ohm'] / q['schematic_ohm']:.3f} | {q['current_ua']:.1f} | {q['r_th_max_ohm']:.1f} |")
    L += ["", f"The model with the drawn string at {n} taps (the switch paths, decoders and tap lines as the schematic's: "
              f"the wiring of the paths is not in it): recovery " + " / ".join(
              f"{_rec(fig[str(n)][k])}" for k in CORNERS) + " ns and c2c " + " / ".join(
              f"{fig[str(n)][k]['c2c_lsb']:.3g}" for k in CORNERS) + " LSB at tt / ss / ff. CI holds the 16-tap "
              "figures to the extraction of the 16-tap ladder it draws (`make tree2-pex16`, ladder.string_drawn check, "
              "within 3 % at every corner)."]
    return L


def report(entries, chosen, th, ch, spec, foot, extra_1v32=None, check=None, drawn_figs=None):
    lim = limits(spec)
    L = ["# Sizing: the candidates, the rule and the choice", "",
         f"Made by `{MADE_BY}`, from the switch and rppd table `{ch.t['made_by']}` "
         f"(tests/cases/switch_char.json) and the leaf footprints `{foot['made_by']}` "
         "(tests/cases/leaf_footprints.json). The model: ladder/sizing_rules.py (its docstring says what each part "
         "computes and from what). Every figure below is a model prediction at 1.08 V, 27 C, on the schematic "
         "(no contact term) unless it says otherwise; the ngspice comparison is the last section.", "",
         "## The rule", "",
         f"A candidate passes when, at tt, ss and ff and 1.08 V: recovery x {MODEL_ALLOWANCE:g} (the model's allowance, the largest "
         f"ngspice/model ratio seen at 256 taps) <= {RULE['recovery_ss_share']:g} x {lim['recovery']:g} ns at ss "
         f"(<= the limit at tt and ff), c2c <= {RULE['c2c_share']:g} x {lim['c2c']:g} LSB, ladder current <= {lim['current']:g} uA, "
         f"the expected worst |INL| and |DNL| of {RULE['mc_samples']} Monte Carlo samples <= {RULE['inl_dnl_share']:g} x their limits, "
         f"and area <= {RULE['area_share']:g} x {lim['area']:g} mm2 (room for the layout issue's floorplan). Within a family "
         "(span x tree form x n/p rule x decap) the string is taken from the narrowest up and, for each string, "
         "the smallest switch whose ss recovery meets the share (a wider switch only adds bus capacitance and area); "
         "the first string that then passes every row is the family's point. Among the families' points the "
         "chosen one has the smallest cost = area / area limit + worst-corner current / current limit.", "",
         f"Tap regions (ss, 1.08 V, W/W gates): the nmos alone carries a gate below {th[0]:.3f} V (the pmos lowers its Ron by "
         f"less than 10 %), the pmos alone above {th[1]:.3f} V; a gate whose voltages lie in one region keeps the other "
         f"device at the kit minimum {W_MIN} um.", "",
         "## Candidates (one line a family; its point or, when none passes, its best recovery at ss)", ""]
    L += table_rows(entries, chosen)
    L += ["", "DNL 500 / INL 500: expected worst of 500 samples (mismatch of the rppd at tt; the switches carry no DC "
          "current). A family that no point passes shows the point with its best recovery at ss (or, when its narrowest "
          "string already exceeds the area share, that string with the smallest switch), its rows at every corner.", ""]
    if chosen:
        p, c = chosen["pred"], chosen["cand"]
        m = p["mismatch"]
        L += ["## The chosen design", "", f"{chosen['label']}.", "",
              "| corner | current (uA) | R segment (ohm) | R_th max (ohm) | decoder delay (ns) | recovery (ns) | c2c (LSB) |",
              "|---|---|---|---|---|---|---|"]
        for k in CORNERS:
            q = p["corners"][k]
            L.append(f"| {k} | {q['current_ua']:.1f} | {q['r_seg']:.3f} | {q['r_th_max']:.1f} | {q['tdec_ns']:.3f} | "
                     f"{_rec(q)} | {q['c2c_lsb']:.3g} |")
        L += as_drawn_lines(drawn_figs)
        L += ["", f"Mismatch: sigma(dR/R) of a segment {m['sigma_seg'] * 100:.3f} %, sigma of INL at mid-string "
              f"{m['sigma_inl_mid']:.4f} LSB, sigma of DNL {m['sigma_dnl']:.4f} LSB; expected worst |INL| of 40 / 500 samples "
              f"{m['inl_worst_40']:.4f} / {m['inl_worst_500']:.4f} LSB, |DNL| {m['dnl_worst_40']:.4f} / {m['dnl_worst_500']:.4f} LSB.",
              f"Area {p['area_mm2']:.4f} mm2 (folded tap cells {p['area_parts_um2']['cell_w']:.2f} x {p['area_parts_um2']['cell_h']:.2f} um; "
              f"array {p['area_parts_um2']['array']:.0f} um2, decoder strip {p['area_parts_um2']['strip']:.0f}, foot channel "
              f"{p['area_parts_um2']['channel']:.0f}, ring {p['area_parts_um2']['ring']:.0f}).", ""]
        if extra_1v32:
            L += ["At 1.32 V (stretch, same span and sizes): " + ", ".join(
                f"{k}: recovery {_rec(q)} ns, c2c {q['c2c_lsb']:.3g} LSB, current {q['current_ua']:.1f} uA"
                for k, q in extra_1v32["corners"].items()) + ".", ""]
        s = sizes_of(ch, c, th)
        L += ["Sizes written into ladder/sizing.py (tree2_sizes):", "", "```"] + \
             [f"{k} = {v!r}" for k, v in s.items()] + ["```", ""]
    else:
        L += ["## No candidate passes every row", ""]
    if check:
        L += check
    L += rows256_lines()
    return "\n".join(L) + "\n"


ROWS256 = ROOT / "reports" / "tree2_256_rows.json"
MC256 = ROOT / "reports" / "tree2_256_mc40.json"


def rows256_lines():
    """The chosen design's 256-tap benches (reports/tree2_256_rows.json, `make tree2-256`) and its
    Monte Carlo (reports/tree2_256_mc40.json, `make tree2-256-mc`) against the model."""
    if not ROWS256.is_file():
        return ["## At 256 taps", "", "Not run: reports/tree2_256_rows.json is missing (`make tree2-256`).", ""]
    r = json.loads(ROWS256.read_text())
    L = ["## At 256 taps: the chosen design's benches against the model", "", f"Made by `{r['made_by']}`.", "",
         "| corner | DNL (LSB) | INL (LSB) | recovery ngspice / model (ns) | c2c ngspice / model (LSB) | current ngspice / model (uA) |",
         "|---|---|---|---|---|---|"]
    for k, q in r["rows"].items():
        rec, mr = q["recovery"], q["model_recovery"]
        L.append(f"| {k} | {q['dnl_lsb']:.3g} | {q['inl_lsb']:.3g} | {rec['recovery_ns']:.3f} / {mr['model_fig']['recovery_ns']:.3f} "
                 f"({'within' if mr['ok'] else 'OUTSIDE'} 30 %) | {q['c2c_lsb']:.3g} / {q['model_c2c_lsb']:.3g} | "
                 f"{q['current_ua']:.1f} / {q['model_current']['model']:.1f} |")
    L += ["", f"DNL and INL: {next(iter(r['rows'].values()))['dnl_inl_source']}. Area: {r['area_mm2_model']:.4f} mm2, "
          f"{r['area_note']}.", ""]
    if MC256.is_file():
        m = json.loads(MC256.read_text())
        w = m["worst"]
        L += [f"Monte Carlo, {m['samples']} samples at {m['corner']}, {m['supply_v']} V, seeds {m['seed']}..{m['seed'] + m['samples'] - 1} "
              f"(`{m['made_by']}`): worst DNL {w['dnl_lsb']}, INL {w['inl_lsb']}, recovery {w['recovery_ns']} ns, c2c {w['c2c_lsb']}, "
              f"current {w['current_ua']} uA; missing {len(m['missing'])}, failing {len(m['fails'])}; ok {m['ok']}.", ""]
    return L


def sizes_of(ch, c, th):
    """The chosen candidate as the tree2 leaf's sizes dict."""
    c = Cand(**c) if isinstance(c, dict) else c
    s = dict(RPPD_W=c.rppd_w, RPPD_L=c.rppd_l, RPPD_M=c.rppd_m, SW1_W=c.sw_w, SW2_W=c.sw_w,
             SW_WMIN=W_MIN, SW_L=L_SW, SPAN_V=tuple(c.span),
             REGION_NMOS_BELOW_V=float(th[0]), REGION_PMOS_ABOVE_V=float(th[1]))
    s.update(decoder_sizes(ch, c))
    return s


def write_sizing(path, s, label):
    text = Path(path).read_text()
    if BEGIN not in text or END not in text:
        raise SizingError(f"{path}: no generated block ({BEGIN!r} .. {END!r})")
    a, b = text.index(BEGIN), text.index(END)
    body = [BEGIN, f"# chosen: {label}", "TREE2_CHOSEN = dict("]
    items, line = [f"{k}={v!r}," for k, v in s.items()], "   "
    for it in items:                       # several to a line, at most 100 characters
        if len(line) + 1 + len(it) > 100:
            body.append(line)
            line = "   "
        line += " " + it
    body += [line, ")", ""]
    Path(path).write_text(text[:a] + "\n".join(body) + text[b:])


def main(argv=None):
    import argparse
    import time
    ap = argparse.ArgumentParser(prog="ladder.sizing_rules", description=__doc__.split("\n")[0])
    ap.add_argument("--report", help="write the candidate table here (markdown)")
    ap.add_argument("--json", help="write the entries here (json)")
    ap.add_argument("--write-sizing", help="rewrite the generated block of this sizing.py")
    ap.add_argument("--check", help="model-versus-ngspice results (ladder.sizing_check's json) to add to the report")
    ap.add_argument("--taps", type=int, default=256)
    ap.add_argument("--from-json", help="take the entries from this earlier --json instead of searching")
    a = ap.parse_args(argv)
    t0 = time.time()
    spec, ch, foot = load_spec(), Char(), load_footprints()
    if a.from_json:          # the entries of an earlier search (its json), to rewrite the report only
        js = json.loads(Path(a.from_json).read_text())
        entries, th = js["entries"], tuple(js["thresholds"])
        for e in entries:
            e["family"] = tuple(e["family"])
            e["family"] = (e["family"][0], tuple(e["family"][1])) + tuple(e["family"][2:])
    else:
        entries, th = search(ch, spec, foot, taps=a.taps)
    chosen = choose(entries)
    x132 = None
    if chosen:
        c = Cand(**chosen["cand"])
        x132 = predict(ch, c, spec, foot, supply=1.32, thresholds=th, mismatch=False)
    chk = None
    if a.check and Path(a.check).is_file():
        from . import sizing_check
        chk = sizing_check.report_lines(json.loads(Path(a.check).read_text()))
    drawn_figs = as_drawn(ch, chosen["cand"], spec, foot, th, load_wiring()) if chosen else None
    text = report(entries, chosen, th, ch, spec, foot, x132, chk, drawn_figs)
    if a.report:
        Path(a.report).write_text(text)
    if a.json:
        def slim(e):
            p = e.get("pred")
            if p:
                p = dict(p, corners={k: {x: y for x, y in q.items() if x != "events"} for k, q in p["corners"].items()})
            return dict(e, pred=p)
        Path(a.json).write_text(json.dumps(dict(made_by=MADE_BY, thresholds=list(th), chosen=chosen and chosen["cand"],
                                                entries=[slim(e) for e in entries], at_1v32=x132 and slim({"pred": x132})["pred"],
                                                as_drawn=drawn_figs and {k: ({c: {x: y for x, y in q.items() if x != "events"}
                                                                                 for c, q in v.items()} if k.isdigit() else v)
                                                                          for k, v in drawn_figs.items()}),
                                           indent=1, default=float))
    if a.write_sizing:
        if not chosen:
            raise SystemExit("sizing_rules: no candidate passes; ladder/sizing.py left as it is")
        write_sizing(a.write_sizing, sizes_of(ch, chosen["cand"], th), chosen["label"])
    print(f"sizing_rules: {len(entries)} families, chosen: {chosen['label'] if chosen else 'none'} "
          f"({time.time() - t0:.0f} s)")
    return 0 if chosen else 1


if __name__ == "__main__":
    raise SystemExit(main())
