"""Leaf: one channel's decode tree: B address inverters and a binary tree of tap switches.

Level 0 has one switch per tap (tap k -> node N<c>_1_<k//2>); level l joins node pairs
N<c>_l_<j> -> N<c>_(l+1)_<j//2>; the last level drives OUT<c>. Switch j of level l is on when
select bit l equals j mod 2 (nmos gate SEL, pmos gate SB for odd j; swapped for even j).
"""
from . import tap_switch, inverter


def node(c, level, j, bits):
    if level == bits:
        return f"OUT{c}"
    return f"N{c}_{level}_{j}"


def devices(c, taps, s, tap_net):
    bits = taps.bit_length() - 1
    devs = []
    for b in range(bits):
        devs += inverter.devices(c, b, s)
    for level in range(bits):
        for j in range(taps >> level):
            a = tap_net(j, taps) if level == 0 else node(c, level, j, bits)
            y = node(c, level + 1, j // 2, bits)
            sel, selb = f"SEL{c}_{level}", f"SB{c}_{level}"
            gn, gp = (sel, selb) if j % 2 else (selb, sel)
            devs += tap_switch.devices(f"{c}_{level}_{j}", a, y, gn, gp, s,
                                       {"ch": c, "level": level, "j": j})
    return devs
