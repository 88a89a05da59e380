"""Leaf: one channel of the two-level tree ("tree2"; laid out by ladder.tiles.tree2_tile).

N taps in G = sqrt(N) groups of G (16 -> 4x4, 64 -> 8x8, 256 -> 16x16). The low address bits
b < log2(G) pick the tap inside its group (line i), the high bits the group g; tap k = g*G + i.
Per channel c:
  * the address inverters SEL<c>_<b> -> SB<c>_<b> (ladder.leaves.inverter);
  * two one-hot decoders (ladder.leaves.onehot_decoder): low bits -> DLB<c>_<i>, DL<c>_<i>,
    high bits -> DHB<c>_<g>, DH<c>_<g>;
  * level 1: tap k -> group bus B<c>_<g>, a transmission gate (ladder.leaves.tap_switch) with
    nmos gate DL<c>_<i>, pmos gate DLB<c>_<i>; devices MTN1_<c>_<k>, MTP1_<c>_<k>;
  * level 2: B<c>_<g> -> OUT<c>, nmos gate DH<c>_<g>, pmos gate DHB<c>_<g>; MTN2_<c>_<g>, MTP2_<c>_<g>.
Widths per gate by tap region (widths()).
"""
from dataclasses import replace
from math import isqrt

from . import inverter, onehot_decoder, tap_switch


def split(taps):
    """(G, low bits): G = sqrt(taps) taps per group, log2(G) low address bits."""
    g = isqrt(taps)
    if g * g != taps or g & (g - 1):
        raise ValueError(f"{taps} taps: tree2 needs a square of a power of two")
    return g, g.bit_length() - 1


def tap_v(k, taps, s):
    """Nominal voltage of tap k on the span SPAN_V = (vrefn, vrefp)."""
    vn, vp = s["SPAN_V"]
    return vn + k / (taps - 1) * (vp - vn)


def widths(v, w, s):
    """(wn, wp) of a transmission gate of main width w whose voltages are v: one voltage (a
    level-1 gate: its tap) or a pair (lo, hi) (a level-2 gate: its group's lowest and highest
    tap). (w, SW_WMIN) when the highest voltage is below REGION_NMOS_BELOW_V, (SW_WMIN, w) when
    the lowest is above REGION_PMOS_ABOVE_V, else (w, w)."""
    lo, hi = (v, v) if isinstance(v, (int, float)) else (min(v), max(v))
    wmin = s["SW_WMIN"]
    if hi < s["REGION_NMOS_BELOW_V"]:
        return (w, wmin)
    if lo > s["REGION_PMOS_ABOVE_V"]:
        return (wmin, w)
    return (w, w)


def bus(c, g):
    return f"B{c}_{g}"


def _tg(tag, a, y, gn, gp, wn, wp, s, where):
    return tap_switch.devices(tag, a, y, gn, gp, {"TG_WN": wn, "TG_WP": wp, "TG_L": s["SW_L"]}, where)


def devices(c, taps, s, tap_net):
    G, lb = split(taps)
    bits = taps.bit_length() - 1
    devs = []
    for b in range(bits):
        devs += [replace(x, where=dict(x.where, channel=c, level="addr", index=b))
                 for x in inverter.devices(c, b, s)]
    devs += onehot_decoder.devices(c, "L", list(range(lb)), s)
    devs += onehot_decoder.devices(c, "H", list(range(lb, bits)), s)
    for k in range(taps):
        g, i = divmod(k, G)
        wn, wp = widths(tap_v(k, taps, s), s["SW1_W"], s)
        devs += _tg(f"1_{c}_{k}", tap_net(k, taps), bus(c, g),
                    onehot_decoder.line(c, "L", i), onehot_decoder.line_b(c, "L", i), wn, wp, s,
                    {"channel": c, "level": 1, "index": k, "group": g, "line": i})
    for g in range(G):
        v = (tap_v(g * G, taps, s), tap_v(g * G + G - 1, taps, s))
        wn, wp = widths(v, s["SW2_W"], s)
        devs += _tg(f"2_{c}_{g}", bus(c, g), f"OUT{c}",
                    onehot_decoder.line(c, "H", g), onehot_decoder.line_b(c, "H", g), wn, wp, s,
                    {"channel": c, "level": 2, "index": g})
    return devs
