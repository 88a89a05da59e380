"""The one in-memory description of a ladder: ports, nets and device instances.

Every view (SPICE in both forms, GDS, LEF, xschem symbol) is written from a Design.

Topology (N taps, B = log2 N select bits, four channels c = 0..3):
  * string: N-1 rppd segments RS<k> from tap T<k> to T<k+1>; T0 is VREFN, T<N-1> is VREFP;
  * dummy end segments RDN (both ends on VREFN) and RDP (both ends on VREFP), bulk VSS;
  * channel c: B address inverters (SEL<c>_<b> -> SB<c>_<b>) and a binary tree of
    transmission gates; level 0 has one gate per tap, level l joins pairs of level l-1 nodes;
    gate j of level l is on when bit l of the address equals j mod 2.
That is arch "binary" (the default). Arch "tree2" (ladder.leaves.tree2; laid out by ladder.tiles.tree2_tile) keeps the
ports, the string and the address inverters and replaces each channel's tree by one-hot decoders
and a two-level tree of sqrt(N) groups of sqrt(N) taps.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import ALLOWED_TAPS, sizing
from .design_types import Device  # noqa: F401  (re-exported)
from .leaves import rppd_segment, dummy_segment, tap_switch, decode_tree, tree2

NCH = 4
ARCHS = ("binary", "tree2")
# the sizes keys each arch reads (a sizes dict without one of them is refused)
SIZE_KEYS = {"binary": ("RPPD_W", "RPPD_L", "TG_WN", "TG_WP", "TG_L", "INV_WN", "INV_WP", "INV_L"),
             "tree2": ("RPPD_W", "RPPD_L", "RPPD_M", "SW1_W", "SW2_W", "SW_WMIN", "SW_L", "SPAN_V",
                       "REGION_NMOS_BELOW_V", "REGION_PMOS_ABOVE_V", "DEC_NAND_WN", "DEC_NAND_WP",
                       "DEC_INV_WN", "DEC_INV_WP", "DEC_L", "INV_WN", "INV_WP", "INV_L")}


class DesignError(ValueError):
    pass


@dataclass
class Design:
    taps: int
    cell: str
    ports: list
    devices: list
    sizes: dict
    arch: str = "binary"

    @property
    def bits(self):
        return self.taps.bit_length() - 1

    def nets(self):
        s = set()
        for d in self.devices:
            s.update(d.terms)
        return sorted(s)

    def by_name(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def to_dict(self):
        return dict(taps=self.taps, cell=self.cell, arch=self.arch, ports=list(self.ports), sizes=self.sizes,
                    devices=[dict(name=d.name, model=d.model, terms=list(d.terms), w=d.w, l=d.l,
                                  leaf=d.leaf, where=d.where, **({"m": d.m} if d.m != 1 else {}))
                             for d in self.devices])


def taps_of_folder(path):
    """Tap count from a build folder named ladderN (build/ladder16 -> 16), or None."""
    m = re.search(r"ladder(\d+)$", Path(path).resolve().name)
    return int(m.group(1)) if m else None


def check_taps(taps):
    """Refuse anything but 16, 64 or 256 (as int or as a decimal string)."""
    if isinstance(taps, bool):
        raise DesignError(f"tap count {taps!r} refused: give one of {ALLOWED_TAPS}")
    if isinstance(taps, str):
        t = taps.strip()
        if not t.isdigit():
            raise DesignError(f"tap count {taps!r} refused: not a whole number; give one of {ALLOWED_TAPS}")
        taps = int(t)
    if not isinstance(taps, int) or taps not in ALLOWED_TAPS:
        raise DesignError(f"tap count {taps!r} refused: give one of {ALLOWED_TAPS}")
    return taps


def tap_net(k, taps):
    if k == 0:
        return "VREFN"
    if k == taps - 1:
        return "VREFP"
    return f"T{k}"


def ports(taps):
    bits = taps.bit_length() - 1
    p = ["VREFP", "VREFN"] + [f"OUT{c}" for c in range(NCH)]
    p += [f"SEL{c}_{b}" for c in range(NCH) for b in range(bits)]
    p += ["VDD", "VSS"]
    return p


def check_arch(arch):
    """Refuse anything but a known architecture name."""
    if not isinstance(arch, str) or arch not in ARCHS:
        raise DesignError(f"arch {arch!r} refused: give one of {ARCHS}")
    return arch


def check_sizes(arch, s):
    if not isinstance(s, dict):
        raise DesignError(f"arch {arch}: sizes must be a dict, got {type(s).__name__}")
    missing = [k for k in SIZE_KEYS[arch] if k not in s]
    if missing:
        raise DesignError(f"arch {arch}: sizes lack {missing}")
    if arch == "tree2" and s["REGION_NMOS_BELOW_V"] > s["REGION_PMOS_ABOVE_V"]:
        raise DesignError(f"arch tree2: REGION_NMOS_BELOW_V {s['REGION_NMOS_BELOW_V']} lies above "
                          f"REGION_PMOS_ABOVE_V {s['REGION_PMOS_ABOVE_V']}")
    return s


def build(taps, arch="binary", sizes=None):
    """The Design of `taps` taps in architecture `arch` ("binary", the default, or "tree2").
    sizes: a dict of the arch's SIZE_KEYS; None takes ladder.sizing's (sizing.sizes() for
    binary, sizing.arch_sizes("tree2", taps) for tree2)."""
    taps = check_taps(taps)
    arch = check_arch(arch)
    if sizes is None:
        s = sizing.sizes() if arch == "binary" else sizing.arch_sizes(arch, taps)
    else:
        s = dict(sizes)
    check_sizes(arch, s)
    devs = []
    devs += dummy_segment.devices("RDN", "VREFN", s, slot=-1)
    for k in range(taps - 1):
        devs += rppd_segment.devices(k, tap_net(k, taps), tap_net(k + 1, taps), s)
    devs += dummy_segment.devices("RDP", "VREFP", s, slot=taps - 1)
    channel = decode_tree.devices if arch == "binary" else tree2.devices
    for c in range(NCH):
        devs += channel(c, taps, s, tap_net)
    d = Design(taps=taps, cell=f"ladder{taps}", ports=ports(taps), devices=devs, sizes=s, arch=arch)
    validate(d)
    return d


def validate(d):
    names = [x.name for x in d.devices]
    if len(names) != len(set(names)):
        raise DesignError("duplicate device names")
    nets = set(d.nets())
    for p in d.ports:
        if p not in nets:
            raise DesignError(f"port {p} has no device")
    # every non-port net has at least two device terminals
    cnt = {}
    for x in d.devices:
        for t in x.terms:
            cnt[t] = cnt.get(t, 0) + 1
    for n, k in cnt.items():
        if n not in d.ports and k < 2:
            raise DesignError(f"net {n} dangles")
