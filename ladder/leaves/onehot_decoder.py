"""Leaf: one-hot decoder of some address bits, drawn from transistors (the layout: ladder.leaves.dec_cell).

Line i = 0 .. 2^n - 1 (n = len(bits)): a static CMOS NAND of the select nets (SEL<c>_<b> where
bit m of i is 1, SB<c>_<b> where it is 0; b = bits[m]) -> D<w>B<c>_<i> (active low), then an
inverter -> D<w><c>_<i> (active high); w is "L" (low bits) or "H" (high bits).
NAND with n inputs: n series sg13_lv_nmos from the output down to VSS (input 0 at the output,
internal nets D<w>S<c>_<i>_<m> between input m-1 and input m), n parallel sg13_lv_pmos from
the output to VDD. nmos bulk VSS, pmos bulk VDD.

Device names: MDN<w><c>_<i>_<m> / MDP<w><c>_<i>_<m> (NAND, input m), MDIN<w><c>_<i> /
MDIP<w><c>_<i> (inverter). where: channel, level ("dec_low" | "dec_high"), index (line i),
side ("n" | "p"), stage ("nand" | "inv"), input (m, NAND only).
"""
from ..design_types import Dev

LEVEL = {"L": "dec_low", "H": "dec_high"}


def line_b(c, which, i):
    """The active-low line (NAND output)."""
    return f"D{which}B{c}_{i}"


def line(c, which, i):
    """The active-high line (inverter output)."""
    return f"D{which}{c}_{i}"


def inputs(c, bits, i):
    """Select nets of line i, input m first (m = 0 .. len(bits) - 1)."""
    return [f"SEL{c}_{b}" if (i >> m) & 1 else f"SB{c}_{b}" for m, b in enumerate(bits)]


def devices(c, which, bits, s):
    if which not in LEVEL:
        raise ValueError(f"decoder {which!r}: 'L' or 'H'")
    n = len(bits)
    if n < 1:
        raise ValueError("a decoder needs at least one address bit")
    devs = []
    for i in range(1 << n):
        ins = inputs(c, bits, i)
        yb, y = line_b(c, which, i), line(c, which, i)
        w = {"channel": c, "level": LEVEL[which], "index": i}
        for m, g in enumerate(ins):
            top = yb if m == 0 else f"D{which}S{c}_{i}_{m}"
            bot = "VSS" if m == n - 1 else f"D{which}S{c}_{i}_{m + 1}"
            devs.append(Dev(f"MDN{which}{c}_{i}_{m}", "sg13_lv_nmos", (top, g, bot, "VSS"),
                            s["DEC_NAND_WN"], s["DEC_L"], "onehot_decoder",
                            dict(w, side="n", stage="nand", input=m)))
            devs.append(Dev(f"MDP{which}{c}_{i}_{m}", "sg13_lv_pmos", (yb, g, "VDD", "VDD"),
                            s["DEC_NAND_WP"], s["DEC_L"], "onehot_decoder",
                            dict(w, side="p", stage="nand", input=m)))
        devs.append(Dev(f"MDIN{which}{c}_{i}", "sg13_lv_nmos", (y, yb, "VSS", "VSS"),
                        s["DEC_INV_WN"], s["DEC_L"], "onehot_decoder", dict(w, side="n", stage="inv")))
        devs.append(Dev(f"MDIP{which}{c}_{i}", "sg13_lv_pmos", (y, yb, "VDD", "VDD"),
                        s["DEC_INV_WP"], s["DEC_L"], "onehot_decoder", dict(w, side="p", stage="inv")))
    return devs
