"""Arch "tree2": a two-level tree of sqrt(N) groups of sqrt(N) taps per channel,
one-hot decoders drawn from transistors; and the binary design unchanged beside it.

Device count (N taps, B = log2 N select bits, G = sqrt(N) taps per group, four channels):
  rppd: N - 1 string segments + 2 dummy ends = N + 1;
  MOS per channel: 2B (address inverters) + 2 decoders x G lines x (2 * B/2 NAND + 2 inverter)
  = 2G(B + 2) + 2N (level-1 gates) + 2G (level-2 gates), so
  MOS = 4 (2N + 2B + 2G(B + 3)) = 8 (N + B + G(B + 3)):
  16 -> 384 MOS + 17 rppd = 401; 64 -> 1136 + 65 = 1201; 256 -> 3520 + 257 = 3777.
"""
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, BUILD16, need
from ladder import design, netlister, pathcheck, sizing
from ladder.compile import compile_ladder
from ladder.leaves import tree2

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
TREE2_KEYS = {"RPPD_W", "RPPD_L", "RPPD_M", "SW1_W", "SW2_W", "SW_WMIN", "SW_L", "SPAN_V",
              "REGION_NMOS_BELOW_V", "REGION_PMOS_ABOVE_V", "DEC_NAND_WN", "DEC_NAND_WP",
              "DEC_INV_WN", "DEC_INV_WP", "DEC_L", "INV_WN", "INV_WP", "INV_L"}


@pytest.fixture(scope="module")
def t16():
    return design.build(16, arch="tree2")


@pytest.fixture(scope="module")
def t64():
    return design.build(64, arch="tree2")


@pytest.fixture(scope="module")
def t256():
    return design.build(256, "tree2")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ladder", *args], cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------------------------
# counts, names, hints

@pytest.mark.parametrize("taps,g,total", [(16, 4, 401), (64, 8, 1201), (256, 16, 3777)])
def test_device_counts(taps, g, total, request):
    d = request.getfixturevalue({16: "t16", 64: "t64", 256: "t256"}[taps])
    b = taps.bit_length() - 1
    assert d.arch == "tree2" and d.cell == f"ladder{taps}" and d.ports == design.ports(taps)
    mos = [x for x in d.devices if x.model != "rppd"]
    assert sum(x.model == "rppd" for x in d.devices) == taps + 1
    assert len(mos) == 8 * (taps + b + g * (b + 3))
    assert len(d.devices) == total
    by = {}
    for x in mos:
        key = (x.leaf, x.where["level"], x.where.get("stage"))
        by[key] = by.get(key, 0) + 1
    assert by == {("inverter", "addr", None): 4 * 2 * b,
                  ("onehot_decoder", "dec_low", "nand"): 4 * g * 2 * (b // 2),
                  ("onehot_decoder", "dec_low", "inv"): 4 * g * 2,
                  ("onehot_decoder", "dec_high", "nand"): 4 * g * 2 * (b // 2),
                  ("onehot_decoder", "dec_high", "inv"): 4 * g * 2,
                  ("tap_switch", 1, None): 4 * 2 * taps,
                  ("tap_switch", 2, None): 4 * 2 * g}
    assert sum(x.model == NMOS for x in mos) == sum(x.model == PMOS for x in mos)
    # bulks: nmos on VSS, pmos on VDD; NAND stacks: n series nmos, n parallel pmos per line
    assert all(x.terms[3] == ("VSS" if x.model == NMOS else "VDD") for x in mos)


def test_names_legal_unique_and_hints(t16, t256):
    for d in (t16, t256):
        names = [x.name for x in d.devices]
        assert len(names) == len(set(names))
        assert all(re.match(r"^[A-Za-z][A-Za-z0-9_]*$", n) for n in names)
        for x in d.devices:
            assert x.leaf
            if x.model != "rppd":
                assert {"channel", "level", "index", "side"} <= set(x.where), x
                assert x.where["side"] == ("n" if x.model == NMOS else "p")
        design.validate(d)
    assert t16.by_name("MTN1_2_5").terms == ("T5", "DL2_1", "B2_1", "VSS")
    assert t16.by_name("MTP2_3_0").terms == ("B3_0", "DHB3_0", "OUT3", "VDD")


def test_sizes_and_design_json(t16):
    s = sizing.arch_sizes("tree2", 16)
    assert set(s) == TREE2_KEYS
    assert s["SW_WMIN"] == 0.15 and s["SW_L"] == 0.13
    assert t16.sizes == s
    j = t16.to_dict()
    assert j["arch"] == "tree2" and json.loads(json.dumps(j))["arch"] == "tree2"
    assert sizing.arch_sizes("binary", 16) == sizing.sizes()
    with pytest.raises(design.DesignError, match="SW2_W"):
        design.build(16, "tree2", {k: v for k, v in s.items() if k != "SW2_W"})
    with pytest.raises(design.DesignError, match="REGION"):
        design.build(16, "tree2", dict(s, REGION_NMOS_BELOW_V=0.8, REGION_PMOS_ABOVE_V=0.7))


# ---------------------------------------------------------------------------------------------
# logic: the decoder netlist evaluated switch by switch, then the tree's conducting gates

def _ccc(devs):
    """Channel-connected components of the logic devices: groups of devices joined through
    source/drain nets other than the rails, each with its nets and gate inputs."""
    parent = {}

    def find(n):
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n
    for x in devs:
        a, b = x.terms[0], x.terms[2]
        if "VDD" not in (a, b) and "VSS" not in (a, b):
            parent[find(a)] = find(b)
        else:
            find(a if b in ("VDD", "VSS") else b)
    groups = {}
    for x in devs:
        n = x.terms[0] if x.terms[0] not in ("VDD", "VSS") else x.terms[2]
        groups.setdefault(find(n), []).append(x)
    return [(ds, {t for x in ds for t in (x.terms[0], x.terms[2])} - {"VDD", "VSS"},
             {x.terms[1] for x in ds}) for ds in groups.values()]


def evaluate(d, addrs, cccs):
    """Net levels from the transistors: a component is evaluated once all its gates are known;
    a net is 1 when conducting devices join it to VDD and not VSS, 0 the other way round;
    both (a short) fails, neither (floating) fails on a net some gate reads."""
    gates = {x.terms[1] for x in d.devices if x.model != "rppd"}
    val = {"VDD": 1, "VSS": 0}
    for c, a in enumerate(addrs):
        for b in range(d.bits):
            val[f"SEL{c}_{b}"] = (a >> b) & 1
    todo = set(range(len(cccs)))
    while todo:
        ready = [i for i in todo if all(g in val for g in cccs[i][2])]
        assert ready, "logic does not settle (a loop or an undriven gate)"
        for i in ready:
            ds, nets, _ = cccs[i]
            adj = {}
            for x in ds:
                on = val[x.terms[1]] == (1 if x.model == NMOS else 0)
                if on:
                    adj.setdefault(x.terms[0], set()).add(x.terms[2])
                    adj.setdefault(x.terms[2], set()).add(x.terms[0])
            for n in nets:
                seen, stack = {n}, [n]
                while stack:
                    m = stack.pop()
                    if m in ("VDD", "VSS"):
                        continue
                    for q in adj.get(m, ()):
                        if q not in seen:
                            seen.add(q)
                            stack.append(q)
                up, down = "VDD" in seen, "VSS" in seen
                assert not (up and down), f"net {n}: short at {addrs}"
                if up or down:
                    val[n] = 1 if up else 0
                else:       # floating: allowed inside a NAND stack only (a net no gate reads)
                    assert n not in gates, f"net {n}: floating at {addrs}"
            todo.discard(i)
    return val


def conducting_from_out(d, c, val):
    """Nets reached from OUT<c> through conducting tap switches: {net: number of gates}, and the
    devices of each gate on the way."""
    adj = {}
    for x in d.devices:
        if x.leaf != "tap_switch" or x.where["channel"] != c:
            continue
        if val[x.terms[1]] == (1 if x.model == NMOS else 0):
            adj.setdefault(x.terms[0], []).append((x.terms[2], x))
            adj.setdefault(x.terms[2], []).append((x.terms[0], x))
    dist, via, front = {f"OUT{c}": 0}, {}, [f"OUT{c}"]
    while front:
        nxt = []
        for n in front:
            for m, x in adj.get(n, ()):
                if m not in dist:
                    dist[m] = dist[n] + 1
                    nxt.append(m)
                if dist.get(m) == dist[n] + 1:
                    via.setdefault(m, set()).add(x.name)
        front = nxt
    return dist, via


def _check_logic(d, addr_sets):
    g, lb = tree2.split(d.taps)
    logic = [x for x in d.devices if x.leaf in ("inverter", "onehot_decoder")]
    cccs = _ccc(logic)
    for addrs in addr_sets:
        val = evaluate(d, addrs, cccs)
        for c, k in enumerate(addrs):
            # decoder lines: exactly one of each set high, the addressed one; complements low
            assert [i for i in range(g) if val[f"DL{c}_{i}"]] == [k % g]
            assert [j for j in range(g) if val[f"DH{c}_{j}"]] == [k // g]
            assert all(val[f"DLB{c}_{i}"] == 1 - val[f"DL{c}_{i}"] for i in range(g))
            assert all(val[f"DHB{c}_{j}"] == 1 - val[f"DH{c}_{j}"] for j in range(g))
            dist, via = conducting_from_out(d, c, val)
            tap = design.tap_net(k, d.taps)
            reached_taps = [n for n in dist if n == "VREFN" or n == "VREFP" or re.match(r"^T\d+$", n)]
            assert reached_taps == [tap], (c, k, dist)
            assert dist[tap] == 2 and set(dist) == {f"OUT{c}", f"B{c}_{k // g}", tap}
            # both devices of each gate on the path conduct
            assert via[f"B{c}_{k // g}"] == {f"MTN2_{c}_{k // g}", f"MTP2_{c}_{k // g}"}
            assert via[tap] == {f"MTN1_{c}_{k}", f"MTP1_{c}_{k}"}


def test_every_tap_reaches_out_16(t16):
    n = 16
    _check_logic(t16, [[(k + 5 * c) % n for c in range(4)] for k in range(n)])


def test_every_tap_reaches_out_64(t64):
    n = 64
    _check_logic(t64, [[(k + 19 * c) % n for c in range(4)] for k in range(n)])


def test_taps_reach_out_256(t256):
    n = 256
    _check_logic(t256, [[(k + 77 * c) % n for c in range(4)] for k in range(0, n, 5)] + [[255, 0, 17, 240]])


def test_logic_check_catches_a_miswired_decoder(t16):
    """The evaluation reads the transistors: one NAND input on the wrong select net fails."""
    from dataclasses import replace
    x = t16.by_name("MDNL1_2_0")                    # line 2 of the low decoder, input 0: SB1_0
    assert x.terms[1] == "SB1_0"
    bad = replace(t16, devices=[replace(y, terms=(y.terms[0], "SEL1_0") + y.terms[2:])
                                if y.name == "MDNL1_2_0" else y for y in t16.devices])
    with pytest.raises(AssertionError):
        _check_logic(bad, [[0, k, 0, 0] for k in range(16)])


# ---------------------------------------------------------------------------------------------
# tap regions

def test_region_rule_widths():
    s = dict(sizing.arch_sizes("tree2", 16), SW_WMIN=0.15, REGION_NMOS_BELOW_V=0.35,
             REGION_PMOS_ABOVE_V=0.75)
    assert tree2.widths(0.0, 2.0, s) == (2.0, 0.15)
    assert tree2.widths(0.349, 2.0, s) == (2.0, 0.15)
    assert tree2.widths(0.35, 2.0, s) == (2.0, 2.0)          # not below: both
    assert tree2.widths(0.5, 2.0, s) == (2.0, 2.0)
    assert tree2.widths(0.75, 2.0, s) == (2.0, 2.0)          # not above: both
    assert tree2.widths(0.751, 2.0, s) == (0.15, 2.0)
    assert tree2.widths(1.08, 1.0, s) == (0.15, 1.0)
    # a range (a level-2 gate): the highest decides nmos-only, the lowest pmos-only
    assert tree2.widths((0.1, 0.3), 2.0, s) == (2.0, 0.15)
    assert tree2.widths((0.3, 0.4), 2.0, s) == (2.0, 2.0)
    assert tree2.widths((0.8, 1.0), 2.0, s) == (0.15, 2.0)
    assert tree2.widths((0.7, 0.8), 2.0, s) == (2.0, 2.0)


def test_region_rule_in_the_design():
    s = dict(sizing.arch_sizes("tree2", 16), SPAN_V=(0.0, 1.5), SW1_W=3.0, SW2_W=5.0,
             REGION_NMOS_BELOW_V=0.45, REGION_PMOS_ABOVE_V=0.95)
    d = design.build(16, "tree2", s)
    # taps at 0.1 V steps: 0..4 nmos-only, 5..9 both, 10..15 pmos-only
    for c in range(4):
        for k in range(16):
            wn, wp = d.by_name(f"MTN1_{c}_{k}").w, d.by_name(f"MTP1_{c}_{k}").w
            want = (3.0, 0.15) if k <= 4 else (3.0, 3.0) if k <= 9 else (0.15, 3.0)
            assert (wn, wp) == want, (c, k)
        # groups: 0..0.3 nmos; 0.4..0.7 and 0.8..1.1 straddle; 1.2..1.5 pmos
        got = [(d.by_name(f"MTN2_{c}_{g}").w, d.by_name(f"MTP2_{c}_{g}").w) for g in range(4)]
        assert got == [(5.0, 0.15), (5.0, 5.0), (5.0, 5.0), (0.15, 5.0)]
    assert all(x.l == s["SW_L"] for x in d.devices if x.leaf == "tap_switch")


# ---------------------------------------------------------------------------------------------
# the binary design unchanged, archs refused

def test_binary_unchanged():
    d = design.build(16)
    assert d.arch == "binary" and d.to_dict()["arch"] == "binary"
    assert d.sizes == sizing.sizes()
    for other in (design.build(16, "binary"), design.build(16, arch="binary", sizes=sizing.sizes())):
        assert [(x.name, x.model, x.terms, x.w, x.l, x.leaf, x.where) for x in other.devices] == \
               [(x.name, x.model, x.terms, x.w, x.l, x.leaf, x.where) for x in d.devices]
    assert len(d.devices) == 289
    assert {x.leaf for x in d.devices} == {"rppd_segment", "dummy_segment", "tap_switch", "inverter"}
    # the netlists, byte for byte, as the flow wrote them (build/ladder16)
    assert netlister.sim(d) == open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read()
    assert netlister.lvs(d) == open(need(os.path.join(BUILD16, "ladder16.lvs.spice"))).read()
    assert netlister.lvs_wrapper(d) == open(need(os.path.join(BUILD16, "ladder16_wrap.lvs.spice"))).read()


@pytest.mark.parametrize("arch", ["tree3", "Binary", "", None, 2])
def test_wrong_arch_refused(arch):
    with pytest.raises(design.DesignError) as e:
        design.build(16, arch)
    assert "binary" in str(e.value) and "tree2" in str(e.value)


def test_cli_wrong_arch_writes_nothing(tmp_path):
    out = tmp_path / "o"
    p = run_cli("compile", "--taps", "16", "--arch", "tree3", "--no-layout", "--out", str(out))
    assert p.returncode == 2 and "refused" in p.stderr and "tree2" in p.stderr and "binary" in p.stderr
    assert not out.exists()


def test_cli_tree2_layout_written(tmp_path):
    """The whole tree2 layout: GDS, wrapper, LEF and the area record from the GDS box."""
    out = tmp_path / "o"
    p = run_cli("compile", "--taps", "16", "--arch", "tree2", "--out", str(out))
    assert p.returncode == 0, p.stderr
    for f in ("ladder16.gds", "ladder16_wrap.gds", "ladder16.lef", "ladder16.sym", "results/area.json"):
        assert (out / f).is_file(), f
    from ladder.views import lef
    import gdstk
    w, h = lef.read_size(str(out / "ladder16.lef"))
    lib = gdstk.read_gds(str(out / "ladder16.gds"))
    (x0, y0), (x1, y1) = [c for c in lib.top_level() if c.name == "ladder16"][0].bounding_box()
    assert abs(w - (x1 - x0)) < 1e-3 and abs(h - (y1 - y0)) < 1e-3
    a = json.loads((out / "results" / "area.json").read_text())
    assert abs(a["area_mm2"] - w * h * 1e-6) < 1e-9


def test_layout_of_an_arch_without_one_refused(tmp_path, monkeypatch):
    """The refusal stays for an arch whose layout is not built (none today: shown by taking
    tree2 off the list)."""
    from ladder import compile as C
    monkeypatch.setattr(C, "LAYOUT_ARCHS", ("binary",))
    out = tmp_path / "o"
    with pytest.raises(design.DesignError, match="not built yet"):
        compile_ladder(16, str(out), layout=True, arch="tree2")
    assert not out.exists()


def test_cli_tree2_netlists(tmp_path):
    out = tmp_path / "tree2" / "ladder16"
    p = run_cli("compile", "--taps", "16", "--arch", "tree2", "--no-layout", "--out", str(out))
    assert p.returncode == 0, p.stderr
    d = design.build(16, "tree2")
    assert (out / "ladder16.sim.spice").read_text() == netlister.sim(d)
    assert (out / "ladder16.lvs.spice").read_text() == netlister.lvs(d)
    assert (out / "ladder16_wrap.lvs.spice").read_text() == netlister.lvs_wrapper(d)
    assert (out / "ladder16.sym").is_file()
    j = json.loads((out / "design.json").read_text())
    assert j["arch"] == "tree2" and len(j["devices"]) == 401
    assert not (out / "ladder16.gds").exists()


def test_netlister_forms_tree2(t16):
    sim, lvs = netlister.sim(t16), netlister.lvs(t16)
    for x in t16.devices:
        pre = "R" if x.model == "rppd" else "M"
        assert re.search(rf"^X{pre}{x.name} {' '.join(x.terms)} ", sim, re.M), x.name
        mult = f" m={x.m}" if x.m != 1 else ""
        assert re.search(rf"^{pre}{x.name} {' '.join(x.terms)} {x.model} w={netlister.um(x.w)} "
                         rf"l={netlister.um(x.l)}{mult}$", lvs, re.M), x.name
    body = [ln for ln in lvs.splitlines() if ln[:1] in "RM"]
    assert len(body) == len(t16.devices)


# ---------------------------------------------------------------------------------------------
# pathcheck

def test_gate_level_decoder_lines():
    assert pathcheck.gate_level("SEL0_1", 2) == 1 and pathcheck.gate_level("SB0_1", 2) == 0   # old call
    assert pathcheck.gate_level("T5", 5) is None and pathcheck.gate_level("T5", 5, 16) is None
    with pytest.raises(pathcheck.PathError):
        pathcheck.gate_level("DL0_1", 5)
    # 16 taps: low bits = address % 4, high bits = address // 4
    assert pathcheck.gate_level("DL0_1", 5, 16) == 1 and pathcheck.gate_level("DLB0_1", 5, 16) == 0
    assert pathcheck.gate_level("DL0_2", 5, 16) == 0 and pathcheck.gate_level("DLB0_2", 5, 16) == 1
    assert pathcheck.gate_level("DH3_1", 5, 16) == 1 and pathcheck.gate_level("DHB3_1", 5, 16) == 0
    assert pathcheck.gate_level("DH3_0", 5, 16) == 0 and pathcheck.gate_level("DHB3_0", 5, 16) == 1
    # 256 taps: 16 x 16
    assert pathcheck.gate_level("DL1_11", 0xAB, 256) == 1 and pathcheck.gate_level("DH1_10", 0xAB, 256) == 1
    assert pathcheck.gate_level("DL1_10", 0xAB, 256) == 0


def _check_path(d, c, k):
    g, _ = tree2.split(d.taps)
    st = pathcheck.path(d, c, k, design.tap_net)
    tap, bus = design.tap_net(k, d.taps), f"B{c}_{k // g}"
    assert [(a, b) for a, b, _ in st] == [(tap, bus), (bus, f"OUT{c}")]
    assert sorted(x.name for x in st[0][2]) == [f"MTN1_{c}_{k}", f"MTP1_{c}_{k}"]
    assert sorted(x.name for x in st[1][2]) == [f"MTN2_{c}_{k // g}", f"MTP2_{c}_{k // g}"]


def test_pathcheck_path_tree2(t16, t64, t256):
    for c in range(4):
        for k in range(16):
            _check_path(t16, c, k)
    for c in (0, 3):
        for k in (0, 1, 7, 8, 42, 63):
            _check_path(t64, c, k)
    for k in (0, 15, 16, 170, 255):
        _check_path(t256, 2, k)


def test_pathcheck_path_binary_unchanged():
    d = design.build(16)
    st = pathcheck.path(d, 1, 5, design.tap_net)
    assert [(a, b) for a, b, _ in st] == [("T5", "N1_1_2"), ("N1_1_2", "N1_2_1"), ("N1_2_1", "N1_3_0"),
                                          ("N1_3_0", "OUT1")]
