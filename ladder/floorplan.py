"""Floorplan of the chosen design (arch tree2): where each string segment and each tap's switches
sit, as pure Python (no layout package), so that the tiler and the gradient bench read the same
placement.

The array has G = sqrt(N) columns and G rows (G = 4, 8, 16 at 16, 64, 256 taps):
  * row i (0 = bottom) carries, on its horizontal tracks, the low decoder's line i of every
    channel: the level-1 switches of the taps g*G + i of every group g sit in row i;
  * array column p holds one group g = group_at(p): its level-1 switches (one per row), its
    bus (one vertical track per channel) and, at the column's foot, its level-2 switches;
  * beside the switches, the string segments of that group stacked in a column (each segment
    RPPD_M fingers, neighbouring fingers sharing a head). The string visits the groups in order
    g = 0, 1, ..., G-1: upwards in a group whose visit index is even, downwards in one whose
    index is odd (serpentine), so consecutive groups join at the top or at the foot.

Orders (the string's order across the columns, `ORDERS`):
  * "serpentine": group g in column p = g;
  * "interleaved": the groups fill the columns from both ends towards the middle
    (g = 0, 1, 2, 3, ... in columns 0, G-1, 1, G-2, ...), so that a linear gradient across
    the columns meets neighbouring groups at mirrored places.

segment_positions() gives each segment's centre in units of the column pitch (x) and of the
segment pitch (y) unless the pitches are given; the tiler passes the drawn pitches.
"""
from math import isqrt

ORDERS = ("serpentine", "interleaved")


class FloorplanError(ValueError):
    pass


def groups(taps):
    """G: groups of G taps each, G columns and G rows."""
    g = isqrt(taps)
    if g * g != taps or g & (g - 1) or g < 2:
        raise FloorplanError(f"{taps} taps: the tree2 floorplan needs a square of a power of two")
    return g


def check_order(order):
    if order not in ORDERS:
        raise FloorplanError(f"order {order!r}: give one of {ORDERS}")
    return order


def column_of_group(taps, order="serpentine"):
    """[p(g) for g in 0..G-1]: the array column holding group g."""
    G = groups(taps)
    check_order(order)
    if order == "serpentine":
        return list(range(G))
    out = []
    for g in range(G):
        out.append(g // 2 if g % 2 == 0 else G - 1 - g // 2)
    return out


def group_at(taps, order="serpentine"):
    """[g(p) for p in 0..G-1]: the group in array column p."""
    cg = column_of_group(taps, order)
    inv = [None] * len(cg)
    for g, p in enumerate(cg):
        inv[p] = g
    return inv


def upward(g):
    """The string runs upwards through group g's column when g is even (its visit index)."""
    return g % 2 == 0


def segment_slot(k, taps):
    """(group, slot) of string segment k (tap k to tap k+1, k = 0..N-2): segment k sits in
    group k // G's column, at slot k % G counted along the string's direction in that column
    (slot 0 is where the string enters the column)."""
    G = groups(taps)
    if not 0 <= k < taps - 1:
        raise FloorplanError(f"segment {k}: 0..{taps - 2}")
    return k // G, k % G


def slot_y(g, slot, G):
    """Row-slot index from the column's foot (0 = bottom) of a segment slot in group g."""
    return slot if upward(g) else G - 1 - slot


def segment_positions(taps, order="serpentine", col_pitch=1.0, seg_pitch=1.0):
    """[(x, y)] of the centre of each string segment k = 0..N-2: x = column * col_pitch,
    y = (slot from the foot + 1/2) * seg_pitch."""
    G = groups(taps)
    cg = column_of_group(taps, order)
    out = []
    for k in range(taps - 1):
        g, s = segment_slot(k, taps)
        out.append((cg[g] * col_pitch, (slot_y(g, s, G) + 0.5) * seg_pitch))
    return out


def tap_place(k, taps, order="serpentine"):
    """(column, row) of tap k's level-1 switches: column of its group, row k % G."""
    G = groups(taps)
    return column_of_group(taps, order)[k // G], k % G


def turnarounds(taps, order="serpentine"):
    """The string's joints between columns: [(tap, column from, column to, 'top' | 'foot')]:
    after group g's last segment the string leaves its column at the top (g even) or at the
    foot (g odd) and enters group g+1's column at the same end."""
    G = groups(taps)
    cg = column_of_group(taps, order)
    out = []
    for g in range(G - 1):
        out.append(((g + 1) * G, cg[g], cg[g + 1], "top" if upward(g) else "foot"))
    return out
