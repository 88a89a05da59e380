"""Fast tests of the kickback benches' Python code (no ngspice): ladder.kickback (spec event
lists, deck sources, nodesets, result readers), the kickback part of ladder.measure (settle
time, recovery figure, dynamic channel-to-channel), ladder.pathcheck (switch path, RC model
comparison) and the kickback helpers of ladder.benchrun (Gray walk, tapdc reader, figure
coverage).

Fixtures in tests/cases/ (copied from a 16-tap kickback run, folder
runs/kickback_schematic_tt_1.08 and runs/c2c_schematic_tt_1.08 of that run):
  kickback_ladder16_op_no_out.txt       kickback.op.txt, whole file (a deck that wrote
                                        no V(OUTc) columns into it)
  kickback_ladder16_meas.txt            kickback.meas.txt (kickback bench), whole file
  kickback_ladder16_c2c_meas.txt        kickback.meas.txt (c2c bench), whole file
  kickback_ladder16_wave_head.txt       kickback.wave.txt, header + first 40 time points
  kickback_ladder16_switch_path_head.txt switch_path.out.txt, header + first 40 time points
                                        (time, V(CS0..3), the inner taps the events kick)
"""
import copy
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder import benchrun, design, kickback, measure, netlister, pathcheck  # noqa: E402
from conftest import shared_case  # noqa: E402

CASES = ROOT / "tests" / "cases"
SPEC = yaml.safe_load((ROOT / "spec" / "ladder.yaml").read_text())
KB = kickback.KickbackError
TAPS = (16, 64, 256)
T = 1.0 / 85e6                       # 11.7647 ns
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def spec_copy():
    return copy.deepcopy(SPEC)


def ideal(n=16, v=1.08):
    return v * np.arange(n) / (n - 1)


@pytest.fixture(scope="module")
def d16():
    return design.build(16)


@pytest.fixture(scope="module")
def d64():
    return design.build(64)


# =============================================================================================
# 1. spec values and the event lists they give
# =============================================================================================

def test_spec_kickback_numbers_are_the_definitions():
    kb = SPEC["kickback"]
    assert kb["rate_msps"] == 85
    assert kb["channels"] == 4
    assert kb["period_T"] == 4
    assert kb["hold_T"] == 2
    assert kb["load_pf"] == 0.5
    assert kb["band_lsb"] == 0.5
    assert kb["window_T"] == 1


def test_timing_in_seconds():
    tm = kickback.timing(SPEC)
    assert tm["T"] == pytest.approx(11.7647e-9, abs=1e-13)
    assert tm["T"] == pytest.approx(T, rel=1e-12)
    assert tm["period"] == pytest.approx(4 * T, rel=1e-12)
    assert tm["hold"] == pytest.approx(2 * T, rel=1e-12)
    assert tm["window"] == pytest.approx(T, rel=1e-12)
    assert tm["cload"] == pytest.approx(0.5e-12, rel=1e-12)
    assert tm["band_lsb"] == 0.5
    assert tm["channels"] == 4
    assert tm["lead"] == pytest.approx(1e-9, rel=1e-12)
    assert tm["edge"] == pytest.approx(50e-12, rel=1e-12)


@pytest.mark.parametrize("n", TAPS)
def test_recovery_short_list_covers_the_definition(n):
    evs = kickback.events(SPEC, "kickback", "short", n)
    taps = [ev["tap"] for ev in evs]
    assert n // 2 in taps or n // 2 - 1 in taps                 # a mid-string tap
    assert 0 in taps and n - 1 in taps                           # both ends
    # neighbouring taps on different channels in consecutive events, the second while the
    # first still holds the ladder
    a, b = evs[0], evs[1]
    assert (a["ch"], a["tap"]) == (0, n // 2)
    assert (b["ch"], b["tap"]) == (1, n // 2 - 1)
    assert a["t"] < b["t"] < a["t_phase_end"]
    # every channel moves at least once, and each by at least half the span ("far")
    for c in range(4):
        moves = [ev for ev in evs if ev["ch"] == c and ev["tap"] != ev["prev_tap"]]
        assert moves, f"channel {c} never moves"
    for ev in evs:
        assert abs(ev["pre"] * (n - 1) - ev["tap"]) >= (n - 1) / 2


@pytest.mark.parametrize("n", TAPS)
def test_recovery_full_list_every_channel_at_every_short_tap(n):
    short = {ev["tap"] for ev in kickback.events(SPEC, "kickback", "short", n)}
    full = kickback.events(SPEC, "kickback", "full", n)
    have = {(ev["ch"], ev["tap"]) for ev in full}
    for c in range(4):
        for k in short:
            assert (c, k) in have, f"channel {c} never at tap {k}"


@pytest.mark.parametrize("n", TAPS)
def test_c2c_short_list_four_channels_one_tap_four_levels(n):
    evs = kickback.events(SPEC, "c2c", "short", n)
    assert len(evs) == 4
    assert sorted(ev["ch"] for ev in evs) == [0, 1, 2, 3]
    assert len({ev["tap"] for ev in evs}) == 1
    assert evs[0]["tap"] in (n // 2, n // 2 - 1)
    assert len({ev["pre"] for ev in evs}) == 4
    # the full list: every address group likewise
    for g in measure.c2c_groups(kickback.events(SPEC, "c2c", "full", n)):
        assert len({ev["pre"] for ev in g}) == 4


# =============================================================================================
# 2. tap_of and precharge_of
# =============================================================================================

TAP_TABLE = {
    16: {"N/2": 8, "N/2-1": 7, "N-1": 15, "3N/4": 12, "N/4": 4, 0: 0, "0": 0, 15: 15,
         " N / 2 - 1 ": 7, "2*N/4": 8, "N/2+1": 9},
    64: {"N/2": 32, "N/2-1": 31, "N-1": 63, "3N/4": 48, "N/4": 16, 0: 0, "0": 0, 63: 63,
         " N / 2 - 1 ": 31, "2*N/4": 32, "N/2+1": 33},
    256: {"N/2": 128, "N/2-1": 127, "N-1": 255, "3N/4": 192, "N/4": 64, 0: 0, "0": 0, 255: 255,
          " N / 2 - 1 ": 127, "2*N/4": 128, "N/2+1": 129},
}


@pytest.mark.parametrize("n", TAPS)
def test_tap_of_expressions(n):
    for expr, k in TAP_TABLE[n].items():
        got = kickback.tap_of(expr, n)
        assert got == k and isinstance(got, int), (expr, got)


@pytest.mark.parametrize("n", TAPS)
def test_tap_of_refusals(n):
    bad = [n, -1, "N", "N+1", f"N/2+{n}", str(n), "-1",                       # out of range
           "", "N/", "N//2", "M/2", "N/2-", "N-1-1", "half", "N/2.5", "1e1", "N*N",  # garbled
           True, False, 1.0, None, [8],                                          # wrong types
           "N/3", "N/5", "N/7", f"N/{2 * n}", "3N/512"]                           # not whole
    for expr in bad:
        with pytest.raises(KB):
            kickback.tap_of(expr, n)


def test_tap_of_divide_by_zero_is_a_kickback_error():
    # found by this file's first version: "N/0" matched the tap pattern and reached
    # `(a * taps) % b` with b = 0 (ZeroDivisionError); now refused as KickbackError
    with pytest.raises(KB):
        kickback.tap_of("N/0", 16)


@pytest.mark.parametrize("n", TAPS)
def test_precharge_far_both_sides_of_the_middle(n):
    # (N-1)/2 lies between N/2-1 and N/2 for even N
    assert kickback.precharge_of("far", n // 2, n) == 0.0
    assert kickback.precharge_of("far", n // 2 - 1, n) == 1.0
    assert kickback.precharge_of("far", n - 1, n) == 0.0
    assert kickback.precharge_of("far", 0, n) == 1.0


def test_precharge_far_at_the_exact_middle():
    # odd count: k = (N-1)/2 exactly is ">= (N-1)/2" -> VREFN
    assert kickback.precharge_of("far", 8, 17) == 0.0
    assert kickback.precharge_of("far", 7, 17) == 1.0


def test_precharge_fractions_and_refusals():
    for p in (0, 1, 0.0, 0.25, 0.5, 0.75, 1.0):
        got = kickback.precharge_of(p, 3, 16)
        assert got == float(p) and isinstance(got, float)
    for p in (-0.01, 1.01, 2, -1, True, False, "0.5", "near", "FAR", None, float("nan"), [0.5]):
        with pytest.raises(KB):
            kickback.precharge_of(p, 3, 16)


# =============================================================================================
# 3. events and timing
# =============================================================================================

# kickback full list at 16 taps: (ch, tap, pre, prev_tap), the spec list
# [0,N/2][1,N/2-1][2,0][3,N-1] [0,N-1][1,N/2][2,N/2-1][3,0] [0,0][1,N-1][2,N/2][3,N/2-1]
# [0,N/2-1][1,0][2,N-1][3,N/2] with "far" precharges, written out at N = 16
KB_FULL_16 = [(0, 8, 0.0, 0), (1, 7, 1.0, 15), (2, 0, 1.0, 15), (3, 15, 0.0, 0),
              (0, 15, 0.0, 8), (1, 8, 0.0, 7), (2, 7, 1.0, 0), (3, 0, 1.0, 15),
              (0, 0, 1.0, 15), (1, 15, 0.0, 8), (2, 8, 0.0, 7), (3, 7, 1.0, 0),
              (0, 7, 1.0, 0), (1, 0, 1.0, 15), (2, 15, 0.0, 8), (3, 8, 0.0, 7)]


def test_events_kickback_full_16():
    evs = kickback.events(SPEC, "kickback", "full", 16)
    assert [(ev["ch"], ev["tap"], ev["pre"], ev["prev_tap"]) for ev in evs] == KB_FULL_16
    for i, ev in enumerate(evs):
        assert ev["e"] == i
        assert ev["t"] == pytest.approx(1e-9 + i * T, rel=1e-12)
        assert ev["t_window_end"] == pytest.approx(ev["t"] + T, rel=1e-12)
        assert ev["t_phase_end"] == pytest.approx(ev["t"] + 2 * T, rel=1e-12)


def test_events_c2c_first_prev_tap_is_nearest_to_precharge():
    evs = kickback.events(SPEC, "c2c", "full", 16)
    # precharges 0, 1, 0.25, 0.75 of the span -> taps 0, 15, 3.75 -> 4, 11.25 -> 11
    assert [ev["prev_tap"] for ev in evs[:4]] == [0, 15, 4, 11]
    # later events: the channel's previous tap (taps by group: 8, 4, 12, 0, 15)
    assert [ev["prev_tap"] for ev in evs[4:]] == [8] * 4 + [4] * 4 + [12] * 4 + [0] * 4


def test_events_channel_order_enforced():
    good = [[0, "N/2", "far"], [1, "N/2-1", "far"], [2, 0, "far"], [3, "N-1", "far"], [0, 0, "far"]]
    s = spec_copy()
    s["kickback"]["recovery"]["short"] = copy.deepcopy(good)
    assert len(kickback.events(s, "kickback", "short", 16)) == 5
    for bad in ([[1, "N/2", "far"]],
                [good[0], [2, "N/2-1", "far"]] + good[2:],
                good[:4] + [[1, 0, "far"]],
                [good[1], good[0]] + good[2:]):
        s = spec_copy()
        s["kickback"]["recovery"]["short"] = bad
        with pytest.raises(KB):
            kickback.events(s, "kickback", "short", 16)


def _mutated(path, value):
    s = spec_copy()
    node = s
    for key in path[:-1]:
        node = node[key]
    if value is _DELETE:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return s


_DELETE = object()


@pytest.mark.parametrize("path,value", [
    (("kickback",), _DELETE),
    (("kickback",), [1, 2]),
    (("kickback",), "none"),
    (("kickback", "rate_msps"), _DELETE),
    (("kickback", "rate_msps"), "fast"),
    (("kickback", "lead_ns"), None),
    (("kickback", "recovery"), _DELETE),
    (("kickback", "recovery"), [1]),
    (("kickback", "recovery", "short"), _DELETE),
    (("kickback", "recovery", "short"), []),
    (("kickback", "recovery", "short"), {"0": "N/2"}),
    (("kickback", "recovery", "short"), [[0, "N/2"]]),
    (("kickback", "recovery", "short"), [[0, "N/2", "far", 1]]),
    (("kickback", "recovery", "short"), [{"ch": 0, "tap": "N/2", "pre": "far"}]),
    (("kickback", "recovery", "short"), [[0, "N/3", "far"]]),
    (("kickback", "recovery", "short"), [[0, "N/2", "near"]]),
])
def test_events_refuse_a_missing_or_garbled_spec(path, value):
    with pytest.raises(KB):
        kickback.events(_mutated(path, value), "kickback", "short", 16)


def test_events_refuse_unknown_bench_or_form():
    for bench, form in (("tapdc", "short"), ("kickback", "medium"), ("c2c", "Full")):
        with pytest.raises(KB):
            kickback.events(SPEC, bench, form, 16)


@pytest.mark.parametrize("key,value", [
    ("channels", 3), ("channels", 8), ("period_T", 3), ("period_T", 8),
    ("window_T", 1.5), ("window_T", 0), ("hold_T", 1), ("hold_T", 0.5), ("hold_T", 4),
    ("edge_ps", 1000), ("rate_msps", -85), ("rate_msps", "85 MS/s"),
])
def test_timing_refusals(key, value):
    with pytest.raises(KB):
        kickback.timing(_mutated(("kickback", key), value))


def test_timing_rate_zero_is_a_kickback_error():
    # found by this file's first version: 1 / (0 * 1e6) inside timing() (ZeroDivisionError);
    # now refused as KickbackError, as is a period_T or channels that is not a whole number
    with pytest.raises(KB):
        kickback.timing(_mutated(("kickback", "rate_msps"), 0))
    with pytest.raises(KB):
        kickback.timing(_mutated(("kickback", "period_T"), 4.5))
    with pytest.raises(KB):
        kickback.timing(_mutated(("kickback", "channels"), 4.0))


def test_timing_accepts_a_shorter_window():
    tm = kickback.timing(_mutated(("kickback", "window_T"), 0.5))
    assert tm["window"] == pytest.approx(T / 2, rel=1e-12)


# =============================================================================================
# 4. bench_sources: the PWL sources of the deck
# =============================================================================================

_PWL_LINE = re.compile(r"^(\w+)\s+(\w+)\s+0\s+PWL\((.*)\)$")


def parse_pwl_sources(text):
    out = {}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        m = _PWL_LINE.match(line)
        assert m, line
        nums = [float(x) for x in m.group(3).split()]
        assert len(nums) % 2 == 0, line
        out[m.group(1)] = (np.array(nums[0::2]), np.array(nums[1::2]))
    return out


def pwl(src, x):
    """Value of a PWL source at time(s) x (held at the first/last value outside its points)."""
    ts, vs = src
    return np.interp(x, ts, vs)


def positive_span(a, b, va, vb, eps=1e-9):
    """The part of [a, b] where a linear function from va to vb exceeds eps, or None."""
    if va <= eps and vb <= eps:
        return None
    if va > eps and vb > eps:
        return (a, b)
    x = a + (eps - va) / (vb - va) * (b - a)
    return (x, b) if vb > eps else (a, x)


SOURCE_CASES = [("kickback", "short"), ("kickback", "full"), ("c2c", "short"), ("c2c", "full")]


@pytest.mark.parametrize("span", [(0.0, 1.08), (0.1, 0.5)])
@pytest.mark.parametrize("bench,form", SOURCE_CASES)
def test_bench_sources_pwl(bench, form, span):
    # the address bits swing 0..supply (logic); the precharge levels lie on the span
    n, supply = 16, 1.08
    vn, vp = span
    tm = kickback.timing(SPEC)
    edge = tm["edge"]
    evs = kickback.events(SPEC, bench, form, n)
    src = parse_pwl_sources(kickback.bench_sources(evs, SPEC, n, supply, span))
    assert set(src) == ({f"VA{c}_{b}" for c in range(4) for b in range(4)}
                        | {f"{p}{c}" for p in ("VCON", "VCPRE", "VPRE") for c in range(4)})
    for name, (ts, _vs) in src.items():
        assert ts[0] == 0.0 and np.all(np.diff(ts) > 0), f"{name}: PWL times do not increase"
    d = 1e-14          # above the 9-digit rounding of the PWL times (<= 5e-16 s up to 1e-6 s)
    for c in range(4):
        evc = [ev for ev in evs if ev["ch"] == c]
        assert evc
        con, cpre, vpre = src[f"VCON{c}"], src[f"VCPRE{c}"], src[f"VPRE{c}"]
        # select bits: the previous address up to the event, the event's tap from t + edge
        # through its phase
        for ev in evc:
            for b in range(4):
                va = src[f"VA{c}_{b}"]
                before = supply * ((ev["prev_tap"] >> b) & 1)
                after = supply * ((ev["tap"] >> b) & 1)
                assert pwl(va, ev["t"] - d) == pytest.approx(before, abs=1e-6)
                for x in (ev["t"] + edge + d, ev["t_window_end"], ev["t_phase_end"]):
                    assert pwl(va, x) == pytest.approx(after, abs=1e-6), (c, ev["e"], b)
        # connect switch: 1 during [t+edge, t+2T] of each event, 0 away from its phases
        for ev in evc:
            xs = np.linspace(ev["t"] + edge + d, ev["t_phase_end"] - d, 101)
            assert np.allclose(pwl(con, xs), 1.0, atol=1e-9)
        grid = np.unique(np.concatenate([np.linspace(0, con[0][-1], 20001), con[0] - 2 * d,
                                         con[0] + 2 * d]))
        near = np.zeros(grid.shape, bool)
        for ev in evc:
            near |= (grid >= ev["t"] - d) & (grid <= ev["t_phase_end"] + edge + d)
        assert np.all(pwl(con, grid[~near]) == 0.0), f"channel {c} connected outside its phases"
        # never both closed: on every piece between merged breakpoints, the parts where the
        # two controls are above zero do not overlap
        xs = np.unique(np.concatenate([con[0], cpre[0]]))
        for a, b in zip(xs[:-1], xs[1:]):
            s1 = positive_span(a, b, pwl(con, a), pwl(con, b))
            s2 = positive_span(a, b, pwl(cpre, a), pwl(cpre, b))
            if s1 and s2:
                assert max(s1[0], s2[0]) >= min(s1[1], s2[1]) - 1e-18, \
                    f"channel {c}: connect and precharge both closed in [{a}, {b}]"
        # precharge: before each event (after the channel's previous phase) the precharge
        # switch closes, and while it is not open the level is that event's
        for n_ev, ev in enumerate(evc):
            start = evc[n_ev - 1]["t_phase_end"] if n_ev else 0.0
            level = vn + ev["pre"] * (vp - vn)
            mid = (start + ev["t"]) / 2
            assert pwl(cpre, mid) == pytest.approx(1.0), f"channel {c} event {ev['e']}: no precharge"
            pts = np.unique(np.concatenate([[start, ev["t"]], cpre[0], vpre[0]]))
            pts = pts[(pts >= start) & (pts <= ev["t"])]
            for a, b in zip(pts[:-1], pts[1:]):
                sp = positive_span(a, b, pwl(cpre, a), pwl(cpre, b))
                if sp:
                    for x in sp:
                        assert pwl(vpre, x) == pytest.approx(level, abs=1e-6), \
                            f"channel {c} event {ev['e']}: precharge level at {x}"


def test_bench_sources_times_increase_for_every_accepted_timing():
    # found by this file's first version: timing() checked edge < lead while bench_sources opens
    # the precharge switch at t - 3*edge (lead_ns 0.1, edge_ps 50 gave PWL times 0, -50 ps);
    # timing() now needs 3*edge < lead: 0.15 ns is refused, 0.151 ns is accepted and its
    # PWL times increase
    with pytest.raises(KB):
        kickback.timing(_mutated(("kickback", "lead_ns"), 0.15))
    s = _mutated(("kickback", "lead_ns"), 0.151)
    kickback.timing(s)                               # accepted
    evs = kickback.events(s, "kickback", "short", 16)
    src = parse_pwl_sources(kickback.bench_sources(evs, s, 16, 1.08, (0.0, 1.08)))
    for name, (ts, _vs) in src.items():
        assert np.all(np.diff(ts) > 0), f"{name}: PWL times do not increase"


# =============================================================================================
# 5. nodesets
# =============================================================================================

def parse_nodesets(text):
    out = {}
    for line in text.splitlines():
        assert line.startswith(".nodeset ")
        items = line.split()[1:]
        assert 1 <= len(items) <= 6
        for it in items:
            m = re.match(r"^v\(xdut\.(\w+)\)=(\S+)$", it)
            assert m, it
            assert m.group(1) not in out
            out[m.group(1)] = float(m.group(2))
    return out


def test_nodesets_only_nets_of_the_netlist():
    text = "* a cut netlist\nXM1 T3 N1_2_1 SB2_0 OUT0 VSS\nXR2 t14 n0_1_7 foo T0 T15 N0_4_0\n"
    addr = {0: 5, 1: 9, 2: 6, 3: 15}
    got = parse_nodesets(kickback.nodesets(text, addr, 16, 1.2, (0.0, 1.2)))
    assert set(got) == {"t3", "t14", "n1_2_1", "sb2_0", "n0_1_7"}
    assert got["t3"] == pytest.approx(1.2 * 3 / 15, rel=1e-5)
    assert got["t14"] == pytest.approx(1.2 * 14 / 15, rel=1e-5)
    assert got["n1_2_1"] == pytest.approx(0.4, rel=1e-5)     # 1*4 + 9 mod 4 = tap 5
    assert got["n0_1_7"] == pytest.approx(1.2, rel=1e-5)     # 7*2 + 5 mod 2 = tap 15
    assert got["sb2_0"] == pytest.approx(1.2, rel=1e-5)      # bit 0 of 6 is 0: inverter high
    assert kickback.nodesets("* nothing here\n", addr, 16, 1.2, (0.0, 1.2)) == ""


@pytest.mark.parametrize("span", [(0.0, 1.08), (0.3, 0.7)])
def test_nodesets_on_the_16_tap_netlist(d16, span):
    # taps and tree nodes on the divider between VREFN and VREFP; inverter outputs on the
    # logic rails (0 / supply)
    n, supply = 16, 1.08
    vn, vp = span

    def tap_v(k):
        return vn + (vp - vn) * k / (n - 1)

    addr = {0: 5, 1: 10, 2: 0, 3: 15}
    got = parse_nodesets(kickback.nodesets(netlister.sim(d16), addr, n, supply, span))
    assert len(got) == 14 + 16 + 4 * (8 + 4 + 2)
    for k in range(1, n - 1):
        assert got[f"t{k}"] == pytest.approx(tap_v(k), rel=1e-5)
    for c, a in addr.items():
        for b in range(4):
            assert got[f"sb{c}_{b}"] == pytest.approx(supply * (1 - ((a >> b) & 1)), abs=1e-9)
        for lvl in range(1, 4):
            for j in range(n >> lvl):
                k = j * 2 ** lvl + (a % 2 ** lvl)
                assert got[f"n{c}_{lvl}_{j}"] == pytest.approx(tap_v(k), rel=1e-5, abs=1e-9)
        # the path the address selects is on the selected tap's value all the way
        for _x, node, _devs in pathcheck.path(d16, c, a, design.tap_net)[:-1]:
            assert got[node.lower()] == pytest.approx(tap_v(a), rel=1e-5, abs=1e-9)


# =============================================================================================
# 6. result readers
# =============================================================================================

def test_parse_op_refuses_a_file_without_the_out_columns():
    # a real op file of a deck that wrote no V(OUTc) columns: one row, four values short
    text = (CASES / "kickback_ladder16_op_no_out.txt").read_text()
    assert len([x for x in text.splitlines() if not x.startswith("#")][0].split()) == 18
    with pytest.raises(KB):
        kickback.parse_op(text, 16)


def _op_row(n=16, outs=(0.0011, 1.0791, 1.0792, 0.0013)):
    # scale, v(vrefn), t1..t(N-2), v(vrefp), i_vrefp, v(out0..3): the deck's OP_VECTORS
    assert kickback.op_vectors(n) == (["v(vrefn)"] + [f"v(xdut.t{k})" for k in range(1, n - 1)]
                                      + ["v(vrefp)", "i_vrefp"] + [f"v(out{c})" for c in range(4)])
    return " ".join(f"{x:.6e}" for x in [1.08] + list(ideal(n)) + [1.2e-4] + list(outs))


@pytest.mark.parametrize("n", TAPS)
def test_parse_op_good(n):
    v, i_a, out = kickback.parse_op("# header\n" + _op_row(n) + "\n", n)
    assert v.shape == (n,) and v[0] == 0.0 and v[-1] == 1.08       # the scale (1.08) is skipped
    assert v[3] == pytest.approx(1.08 * 3 / (n - 1), rel=1e-6)
    assert i_a == pytest.approx(1.2e-4)
    assert out == pytest.approx([0.0011, 1.0791, 1.0792, 0.0013])
    with pytest.raises(KB):
        kickback.parse_op("# header\n" + _op_row(n) + "\n", 2 * n)


@pytest.mark.parametrize("mutate", [
    lambda r: r.rsplit(" ", 1)[0],                        # truncated row / missing column
    lambda r: r + " 1.0",                                 # extra column
    lambda r: r.replace("1.200000e-04", "abc"),           # non-numeric
    lambda r: r.replace("1.200000e-04", "nan"),           # NaN
    lambda r: r.replace("1.200000e-04", "inf"),
    lambda r: r + "\n" + r,                               # two rows
    lambda r: "# header only",                            # no row
])
def test_parse_op_refusals(mutate):
    row = _op_row()
    kickback.parse_op("# header\n" + row + "\n", 16)
    with pytest.raises(KB):
        kickback.parse_op("# header\n" + mutate(row) + "\n", 16)


def test_dc_taps_ends_from_the_channels_sitting_there():
    ports = ideal(16)
    ports[0], ports[-1] = 0.0004, 1.0795          # the ports, behind the rails' wiring
    out_dc = np.array([0.0010, 1.0791, 1.0793, 0.0020])
    before = ports.copy()
    # kickback short: first addresses ch0 0, ch1 15, ch2 15, ch3 0
    evs = kickback.events(SPEC, "kickback", "short", 16)
    assert [kickback.first_address(evs, c) for c in range(4)] == [0, 15, 15, 0]
    v, src = kickback.dc_taps(ports, out_dc, evs, 16)
    assert v[0] == pytest.approx(0.0015) and v[15] == pytest.approx(1.0792)
    assert v[1:-1] == pytest.approx(ports[1:-1], abs=0)
    assert "OUT0" in src["0"] and "OUT1" in src["15"]
    assert np.array_equal(ports, before)          # the input is not changed
    # c2c short: ch0 starts at 0, ch1 at 15 (ch2, ch3 at inner taps 4, 11)
    evc = kickback.events(SPEC, "c2c", "short", 16)
    v, src = kickback.dc_taps(ports, out_dc, evc, 16)
    assert v[0] == pytest.approx(0.0010) and v[15] == pytest.approx(1.0791)
    # no channel starting at an end: the op's port value stays
    s = spec_copy()
    s["kickback"]["c2c"]["short"] = [[0, "N/2", 0.5], [1, "N/2", 0.5], [2, "N/2", 0.25], [3, "N/2", 0.75]]
    evn = kickback.events(s, "c2c", "short", 16)
    v, src = kickback.dc_taps(ports, out_dc, evn, 16)
    assert v[0] == 0.0004 and v[15] == 1.0795 and src == {"0": "op port", "15": "op port"}


def _wave_rows():
    lines = (CASES / "kickback_ladder16_wave_head.txt").read_text().splitlines()
    return lines[0], lines[1:]


def test_parse_wave_real_file():
    head, rows = _wave_rows()
    t, cs, out, tw = kickback.parse_wave("\n".join([head] + rows), 16)
    assert t.shape == (40,) and cs.shape == (4, 40) and out.shape == (4, 40) and tw.shape == (14, 40)
    assert t[0] == 0.0 and t[1] == pytest.approx(1e-13)
    assert cs[:, 0] == pytest.approx([1.974592162211e-19, 1.08, 1.08, 1.974592162151e-19], abs=1e-15)
    assert out[1, 0] == pytest.approx(1.079999340478)
    assert tw[0, 0] == pytest.approx(7.199991339646e-02, rel=1e-12)     # t1
    assert tw[-1, 0] == pytest.approx(1.007999928365, rel=1e-12)        # t14
    with pytest.raises(KB):
        kickback.parse_wave("\n".join([head] + rows), 64)


def _fields_mut(i, fn):
    def m(rows):
        rows = list(rows)
        w = rows[i].split()
        rows[i] = " ".join(fn(w))
        return rows
    return m


@pytest.mark.parametrize("mutate", [
    _fields_mut(5, lambda w: w[:-1]),                             # truncated row
    _fields_mut(5, lambda w: w + ["1.0"]),                        # extra column
    _fields_mut(5, lambda w: w[:3] + w[4:]),                      # missing column
    _fields_mut(5, lambda w: w[:3] + ["x1"] + w[4:]),             # non-numeric
    _fields_mut(5, lambda w: w[:3] + ["nan"] + w[4:]),            # NaN
    lambda rows: rows[:6] + [rows[5]] + rows[7:],                 # a time repeated
    lambda rows: rows[:5] + [rows[6], rows[5]] + rows[7:],        # time going back
    lambda rows: rows[:9],                                        # too few rows
])
def test_parse_wave_refusals(mutate):
    head, rows = _wave_rows()
    kickback.parse_wave("\n".join([head] + rows), 16)
    with pytest.raises(KB):
        kickback.parse_wave("\n".join([head] + mutate(rows)), 16)


def test_parse_wave_ten_rows_is_enough():
    head, rows = _wave_rows()
    t, *_ = kickback.parse_wave("\n".join([head] + rows[:10]), 16)
    assert t.size == 10


def test_parse_meas_real_files():
    evk = kickback.events(SPEC, "kickback", "short", 16)
    got = kickback.parse_meas((CASES / "kickback_ladder16_meas.txt").read_text(), evk, "kickback")
    assert got == {"win_e0": 0.401738, "win_e1": 0.756522, "win_e2": 0.00900647, "win_e3": 0.863883}
    evc = kickback.events(SPEC, "c2c", "short", 16)
    c2c_text = (CASES / "kickback_ladder16_c2c_meas.txt").read_text()
    got = kickback.parse_meas(c2c_text, evc, "c2c")
    assert len(got) == 8 and got["ph_e3"] == 0.653321 and got["win_e2"] == 0.437013
    # the c2c bench needs the phase-end names too
    with pytest.raises(KB):
        kickback.parse_meas((CASES / "kickback_ladder16_meas.txt").read_text(), evc, "c2c")


@pytest.mark.parametrize("edit", [
    lambda ls: [x for x in ls if not x.startswith("win_e2")],                  # missing name
    lambda ls: ls + ["win_e1 0.756522"],                                       # duplicated name
    lambda ls: ls + ["win_e1 0.5"],                                            # duplicated, other value
    lambda ls: [("win_e2 failed" if x.startswith("win_e2") else x) for x in ls],  # meas failed
    lambda ls: [("win_e2 $&win_e2" if x.startswith("win_e2") else x) for x in ls],
    lambda ls: [("win_e2 0.1 V" if x.startswith("win_e2") else x) for x in ls],   # three fields
    lambda ls: [("win_e2" if x.startswith("win_e2") else x) for x in ls],         # one field
])
def test_parse_meas_refusals(edit):
    evs = kickback.events(SPEC, "kickback", "short", 16)
    lines = (CASES / "kickback_ladder16_meas.txt").read_text().splitlines()
    with pytest.raises(KB):
        kickback.parse_meas("\n".join(edit(lines)), evs, "kickback")


# =============================================================================================
# 7. settle_time
# =============================================================================================

NS = 1e-9
T11 = np.arange(11) * NS                                     # 0 .. 10 ns
RAMP = np.array([5, 5, 4, 3, 2, 1, 0, 0, 0, 0, 0], float)


def test_settle_time_interpolates_the_crossing():
    # band 0.25 is crossed between 5 ns (1) and 6 ns (0) at 5.75 ns
    s, left = measure.settle_time(T11, RAMP, 1 * NS, 10 * NS, 0.25)
    assert s == pytest.approx(4.75 * NS, abs=1e-18) and left == 0.0
    s, _ = measure.settle_time(T11, RAMP, 1.5 * NS, 10 * NS, 0.25)
    assert s == pytest.approx(4.25 * NS, abs=1e-18)


def test_settle_time_not_back_returns_none_and_the_deviation_left():
    dev = 10 - T11 / NS                                      # 10 .. 0 LSB, linear
    s, left = measure.settle_time(T11, dev, 1 * NS, 7.5 * NS, 0.5)
    assert s is None and left == pytest.approx(2.5)


def test_settle_time_inside_throughout():
    s, left = measure.settle_time(T11, np.full(11, 0.1), 1 * NS, 9 * NS, 0.5)
    assert s == 0.0 and left == pytest.approx(0.1)


def test_settle_time_ignores_what_came_before_the_window():
    # far outside before t0, inside from t0 on: back at once
    dev = np.array([5, 5, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1])
    assert measure.settle_time(T11, dev, 2 * NS, 9 * NS, 0.5) == (0.0, pytest.approx(0.1))
    # and a late excursion after t1 does not either
    dev = np.array([0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 5, 5])
    assert measure.settle_time(T11, dev, 0.0, 8 * NS, 0.5) == (0.0, pytest.approx(0.1))


def test_settle_time_takes_the_last_crossing():
    dev = np.array([5, 3, 1, 0.1, 0.1, 0.3, 0.9, 0.3, 0.1, 0.1, 0.1])
    s, _ = measure.settle_time(T11, dev, 0.0, 10 * NS, 0.5)
    assert s == pytest.approx((6 + 2 / 3) * NS, rel=1e-9)      # not the first entry near 2.6 ns
    # a re-excursion after the window's end does not count
    s, _ = measure.settle_time(T11, dev, 0.0, 5 * NS, 0.5)
    assert s == pytest.approx((2 + 5 / 9) * NS, rel=1e-9)


@pytest.mark.parametrize("t0,t1", [(-1 * NS, 5 * NS), (1 * NS, 11 * NS), (5 * NS, 5 * NS), (6 * NS, 5 * NS)])
def test_settle_time_window_outside_refused(t0, t1):
    with pytest.raises(ValueError):
        measure.settle_time(T11, RAMP, t0, t1, 0.5)


def test_settle_time_bad_waveforms_refused():
    t = T11.copy()
    t[4] = t[3]
    with pytest.raises(ValueError):
        measure.settle_time(t, RAMP, 0.0, 9 * NS, 0.5)
    t = T11.copy()
    t[4], t[5] = t[5], t[4]
    with pytest.raises(ValueError):
        measure.settle_time(t, RAMP, 0.0, 9 * NS, 0.5)
    for bad in (np.nan, np.inf):
        d = RAMP.copy()
        d[7] = bad
        with pytest.raises(ValueError):
            measure.settle_time(T11, d, 0.0, 9 * NS, 0.5)
        t = T11.copy()
        t[7] = bad
        with pytest.raises(ValueError):
            measure.settle_time(t, RAMP, 0.0, 9 * NS, 0.5)
    with pytest.raises(ValueError):
        measure.settle_time(T11, RAMP[:-1], 0.0, 9 * NS, 0.5)


def _kick(t, te, a, tau):
    """Deviation a before the event (capacitor on its precharge), a*exp(-(t-te)/tau) after."""
    return np.where(t < te, a, a * np.exp(-(np.maximum(t, te) - te) / tau))


def test_settle_time_follows_a_shift_of_the_waveform():
    t = np.arange(0, 30001) * 1e-12                          # 0 .. 30 ns, 1 ps
    te, a, tau, band = 2 * NS, 8.0, 1 * NS, 0.5
    s0, _ = measure.settle_time(t, _kick(t, te, a, tau), te, te + T, band)
    assert s0 == pytest.approx(tau * math.log(a / band), rel=1e-4)
    for dt in (0.37 * NS, 1.0 * NS):
        s1, _ = measure.settle_time(t, _kick(t, te + dt, a, tau), te, te + T, band)
        assert s1 - s0 == pytest.approx(dt, abs=2e-12)


# =============================================================================================
# 8. event_recovery, recovery_key, worst_recovery
# =============================================================================================

def synth_event(k=8, ch=1, a_out=8.0, tau_out=1 * NS, taps_kick=None, n=16, te=5 * NS, tend=60 * NS,
                other_ch_kick=0.0):
    """A 1 ps waveform of one event: OUT<ch> settles as a_out*exp(-(t-te)/tau_out) LSB onto
    tap k; taps_kick = {tap: (peak LSB, tau)} kicks string taps at te."""
    v = ideal(n)
    q = measure.lsb(v)
    t = np.arange(0, int(round(tend / 1e-12)) + 1) * 1e-12
    cs = np.tile(v[k], (4, t.size)).astype(float)
    cs[ch] = v[k] + q * _kick(t, te, a_out, tau_out)
    for c in range(4):
        if c != ch:
            cs[c] += other_ch_kick * q
    tw = np.tile(v[1:-1, None], (1, t.size)).astype(float)
    for j, (peak, tau) in (taps_kick or {}).items():
        tw[j - 1] += q * np.where(t < te, 0.0, peak * np.exp(-(np.maximum(t, te) - te) / tau))
    ev = dict(e=3, ch=ch, tap=k, pre=0.0, t=te)
    return t, cs, tw, v, ev


def test_event_recovery_out_term_later():
    t, cs, tw, v, ev = synth_event(a_out=8.0, tau_out=1 * NS, taps_kick={8: (3.0, 0.5 * NS)},
                                   other_ch_kick=20.0)
    r = measure.event_recovery(t, cs, tw, v, ev, ev["t"] + T, 0.5)
    assert r["out_ns"] == pytest.approx(1.0 * math.log(16), rel=1e-3)      # 2.773 ns
    assert r["tap_ns"] == pytest.approx(0.5 * math.log(6), rel=1e-3)       # 0.896 ns
    assert r["kicked_tap_ns"] == pytest.approx(r["tap_ns"], rel=1e-9)
    assert r["worst_tap"] == 8 and r["peak_tap_lsb"] == pytest.approx(3.0, rel=1e-6)
    assert r["window_ns"] == pytest.approx(T * 1e9, rel=1e-9)
    assert r["out_left_lsb"] == pytest.approx(8 * math.exp(-T / NS), rel=1e-3)
    assert (r["e"], r["ch"], r["tap"]) == (3, 1, 8)
    w = measure.worst_recovery([r])
    assert w["term"] == "out" and w["recovered"] is True and w["event"] == 3
    assert w["recovery_ns"] == pytest.approx(r["out_ns"]) and w["left_lsb"] == 0.0


def test_event_recovery_tap_term_later():
    t, cs, tw, v, ev = synth_event(a_out=8.0, tau_out=0.3 * NS, taps_kick={8: (4.0, 1.5 * NS)})
    r = measure.event_recovery(t, cs, tw, v, ev, ev["t"] + T, 0.5)
    assert r["out_ns"] == pytest.approx(0.3 * math.log(16), rel=1e-3)
    assert r["tap_ns"] == pytest.approx(1.5 * math.log(8), rel=1e-3)       # 3.119 ns
    w = measure.worst_recovery([r])
    assert w["term"] == "tap" and w["recovery_ns"] == pytest.approx(r["tap_ns"])


def test_event_recovery_worst_tap_is_not_always_the_kicked_one():
    # tap 9 kicked harder and slower than the event's tap 8: the string term and worst_tap
    # follow tap 9, the kicked tap's own time follows tap 8
    t, cs, tw, v, ev = synth_event(taps_kick={8: (2.0, 0.5 * NS), 9: (5.0, 1.0 * NS)})
    r = measure.event_recovery(t, cs, tw, v, ev, ev["t"] + T, 0.5)
    assert r["worst_tap"] == 9
    assert r["tap_ns"] == pytest.approx(1.0 * math.log(10), rel=1e-3)
    assert r["kicked_tap_ns"] == pytest.approx(0.5 * math.log(4), rel=1e-3)


def test_event_recovery_not_back():
    t, cs, tw, v, ev = synth_event(a_out=8.0, tau_out=10 * NS, taps_kick={8: (1.0, 0.5 * NS)})
    r = measure.event_recovery(t, cs, tw, v, ev, ev["t"] + T, 0.5)
    assert r["out_ns"] is None
    assert r["out_left_lsb"] == pytest.approx(8 * math.exp(-T / (10 * NS)), rel=1e-3)   # 2.47
    w = measure.worst_recovery([r])
    assert w["recovered"] is False and w["term"] == "out"
    assert w["recovery_ns"] == pytest.approx(T * 1e9) and w["left_lsb"] == pytest.approx(r["out_left_lsb"])


def rec(e, out, tap, lo=0.0, lt=0.0, win=T * 1e9):
    return dict(e=e, out_ns=out, tap_ns=tap, out_left_lsb=lo, tap_left_lsb=lt, window_ns=win)


def test_worst_recovery_takes_the_largest_time_in_both_orders():
    recs = [rec(0, 3.0, 1.0), rec(1, 2.0, 7.0), rec(2, 5.0, 4.0)]
    for order in (recs, recs[::-1]):
        w = measure.worst_recovery(order)
        assert w["event"] == 1 and w["recovery_ns"] == 7.0 and w["term"] == "tap"
        assert w["recovered"] is True and w["left_lsb"] == 0.0
    # a min in place of the max would give event 0 (3.0 ns)
    assert measure.worst_recovery(recs)["recovery_ns"] != 3.0


def test_not_recovered_is_worse_than_any_recovered():
    slow_but_back = rec(4, 11.5, 11.6, lo=0.0, lt=0.0)
    barely_not = rec(3, None, 1.0, lo=0.51)
    for order in ([slow_but_back, barely_not], [barely_not, slow_but_back]):
        w = measure.worst_recovery(order)
        assert w["event"] == 3 and w["recovered"] is False
        assert w["recovery_ns"] == pytest.approx(T * 1e9) and w["left_lsb"] == 0.51 and w["term"] == "out"
    assert measure.recovery_key(barely_not) > measure.recovery_key(slow_but_back)


def test_among_not_recovered_the_larger_deviation_left_is_worse():
    a = rec(5, None, 2.0, lo=0.7)
    b = rec(6, 3.0, None, lt=1.9)
    for order in ([a, b], [b, a]):
        w = measure.worst_recovery(order)
        assert w["event"] == 6 and w["term"] == "tap" and w["left_lsb"] == 1.9
    both_tap = rec(7, None, None, lo=1.0, lt=3.0)
    both_out = rec(8, None, None, lo=4.0, lt=3.0)
    assert measure.worst_recovery([both_tap])["term"] == "tap"
    assert measure.worst_recovery([both_tap])["left_lsb"] == 3.0
    assert measure.worst_recovery([both_out])["term"] == "out"
    for order in ([both_tap, both_out], [both_out, both_tap]):
        assert measure.worst_recovery(order)["event"] == 8
    # a recovered term's left deviation is not counted
    assert measure.recovery_key(rec(9, 3.0, 2.0, lo=5.0, lt=5.0)) == (0, 3.0)
    assert measure.recovery_key(rec(10, None, 2.0, lo=0.6, lt=9.0)) == (1, 0.6)


def test_worst_recovery_of_nothing():
    with pytest.raises(ValueError):
        measure.worst_recovery([])


# =============================================================================================
# 9. dynamic channel-to-channel
# =============================================================================================

# offsets in LSB per c2c full group (taps 8, 4, 12, 0, 15); spreads 0.05, 0.1, 0.25, 0.07, 0.02
C2C_OFFS = [[0, 0.03, -0.02, 0.01], [0.1, 0, 0, 0], [-0.05, 0.2, 0, 0.1],
            [0, 0, 0.07, 0.03], [0.01, 0.02, 0.0, 0.01]]


def c2c_samples(evs, v, offs):
    q = measure.lsb(v)
    return {ev["e"]: float(v[ev["tap"]] + offs[ev["e"] // 4][ev["e"] % 4] * q) for ev in evs}


def test_c2c_dynamic_spread_and_worst_both_orders():
    v = ideal(16)
    evs = kickback.events(SPEC, "c2c", "full", 16)
    s = c2c_samples(evs, v, C2C_OFFS)
    res = measure.c2c_dynamic(s, evs, v)
    assert res["c2c_lsb"] == pytest.approx(0.25, rel=1e-9)
    assert [g["tap"] for g in res["groups"]] == [8, 4, 12, 0, 15]
    assert [g["spread_lsb"] for g in res["groups"]] == pytest.approx([0.05, 0.1, 0.25, 0.07, 0.02], rel=1e-9)
    assert res["groups"][2]["error_lsb"] == pytest.approx({"OUT0": -0.05, "OUT1": 0.2, "OUT2": 0.0, "OUT3": 0.1},
                                                          abs=1e-9)
    rev = measure.c2c_dynamic(s, evs[::-1], v)
    assert rev["c2c_lsb"] == pytest.approx(0.25, rel=1e-9)
    # the worst group first rather than in the middle
    order = evs[8:12] + evs[:8] + evs[12:]
    assert measure.c2c_dynamic(s, order, v)["c2c_lsb"] == pytest.approx(0.25, rel=1e-9)


def test_c2c_sign_does_not_matter():
    v = ideal(16)
    evs = kickback.events(SPEC, "c2c", "short", 16)
    up = c2c_samples(evs, v, [[0, 0.2, 0, 0]])
    down = c2c_samples(evs, v, [[0, -0.2, 0, 0]])
    assert measure.c2c_dynamic(up, evs, v)["c2c_lsb"] == pytest.approx(0.2, rel=1e-9)
    assert measure.c2c_dynamic(down, evs, v)["c2c_lsb"] == pytest.approx(0.2, rel=1e-9)


def test_c2c_lsb_from_the_dc_taps():
    v = ideal(16)
    evs = kickback.events(SPEC, "c2c", "short", 16)
    s = c2c_samples(evs, v, [[0, 0.2, 0, 0]])
    assert measure.c2c_dynamic(s, evs, 2 * v)["c2c_lsb"] == pytest.approx(0.1, rel=1e-9)
    # same ends, bent middle: same LSB, same figure
    bent = v.copy()
    bent[3] += 0.01
    assert measure.c2c_dynamic(s, evs, bent)["c2c_lsb"] == pytest.approx(0.2, rel=1e-9)


def test_c2c_groups_refuse_missing_or_doubled_channels():
    evs = kickback.events(SPEC, "c2c", "full", 16)
    assert len(measure.c2c_groups(evs)) == 5
    missing = evs[:3] + evs[4:]
    doubled = copy.deepcopy(evs)
    doubled[3]["ch"] = 2
    five = evs[:4] + [dict(evs[0], e=99)] + evs[4:]
    for bad in (missing, doubled, five):
        with pytest.raises(ValueError):
            measure.c2c_groups(bad)
    s = c2c_samples(evs, ideal(16), C2C_OFFS)
    with pytest.raises(ValueError):
        measure.c2c_dynamic(s, missing, ideal(16))


# =============================================================================================
# 10. pathcheck
# =============================================================================================

def _check_path(d, c, k, bits):
    st = pathcheck.path(d, c, k, design.tap_net)
    assert len(st) == bits
    assert st[0][0] == design.tap_net(k, d.taps)
    assert st[-1][1] == f"OUT{c}"
    for lvl, (a, b, devs) in enumerate(st):
        if lvl:
            assert a == st[lvl - 1][1]
        if lvl < bits - 1:
            assert b == f"N{c}_{lvl + 1}_{k >> (lvl + 1)}"
        assert sorted(x.model for x in devs) == [NMOS, PMOS]
        for x in devs:
            assert {x.terms[0], x.terms[2]} == {a, b}
            assert re.match(rf"^(SEL|SB){c}_{lvl}$", x.terms[1])
    return st


def test_path_16_every_channel_every_address(d16):
    for c in range(4):
        firsts = set()
        for k in range(16):
            st = _check_path(d16, c, k, 4)
            firsts.add(st[0][2][0].name)
        assert len(firsts) == 16


def test_path_64_samples(d64):
    for c in (0, 3):
        for k in (0, 1, 31, 32, 42, 63):
            _check_path(d64, c, k, 6)


def test_path_broken_tree_refused(d16):
    cut = replace(d16, devices=[x for x in d16.devices if x.name not in ("MTN2_2_1", "MTP2_2_1")])
    with pytest.raises(pathcheck.PathError):
        pathcheck.path(cut, 2, 5, design.tap_net)        # 5 -> N2_1_2 -> N2_2_1 -> (cut)
    pathcheck.path(cut, 2, 0, design.tap_net)            # another branch still walks
    # a second conducting branch at a node is refused too
    x = d16.by_name("MTN0_0_5")
    extra = replace(x, name="MTNX", terms=(x.terms[0], x.terms[1], "N0_1_7", x.terms[3]))
    forked = replace(d16, devices=d16.devices + [extra])
    with pytest.raises(pathcheck.PathError):
        pathcheck.path(forked, 0, 5, design.tap_net)


def test_segments_and_thevenin_on_a_linear_divider():
    v = np.linspace(0.0, 1.08, 17)
    i_a = 1e-4
    r = pathcheck.segments_ohm(v, i_a)
    assert r == pytest.approx(np.full(16, 675.0), rel=1e-9)
    total = float(np.sum(r))
    assert pathcheck.r_thevenin(v, i_a, 8) == pytest.approx(total / 4, rel=1e-9)
    assert pathcheck.r_thevenin(v, i_a, 4) == pytest.approx(3 * total / 16, rel=1e-9)
    assert pathcheck.r_thevenin(v, i_a, 0) == 0.0
    assert pathcheck.r_thevenin(v, i_a, 16) == pytest.approx(0.0, abs=1e-9)


def test_segments_and_thevenin_refusals():
    v = np.linspace(0.0, 1.08, 17)
    for i_a in (0.0, -1e-4, float("nan")):
        with pytest.raises(pathcheck.PathError):
            pathcheck.segments_ohm(v, i_a)
        with pytest.raises(pathcheck.PathError):
            pathcheck.r_thevenin(v, i_a, 8)
    flat = v.copy()
    flat[5] = flat[4]
    for bad in (flat, v[::-1]):
        with pytest.raises(pathcheck.PathError):
            pathcheck.segments_ohm(bad, 1e-4)


# time_to: time after t0 of the last come-down to a level inside [t0, t1]
def test_time_to_interpolates_the_last_crossing():
    # RAMP crosses 0.25 between 5 ns (1) and 6 ns (0) at 5.75 ns: 4.75 ns after t0 = 1 ns
    assert pathcheck.time_to(T11, RAMP, 1 * NS, 10 * NS, 0.25) == pytest.approx(4.75 * NS, abs=1e-18)
    # t0 between two points: the time counts from t0
    assert pathcheck.time_to(T11, RAMP, 1.5 * NS, 10 * NS, 0.25) == pytest.approx(4.25 * NS, abs=1e-18)
    dev = np.array([5, 3, 1, 0.1, 0.1, 0.3, 0.9, 0.3, 0.1, 0.1, 0.1])
    # the last crossing (6 ns + 2/3 ns), not the first one near 2.6 ns
    assert pathcheck.time_to(T11, dev, 0.0, 10 * NS, 0.5) == pytest.approx((6 + 2 / 3) * NS, rel=1e-9)
    # the re-excursion after t1 = 5 ns is outside the window
    assert pathcheck.time_to(T11, dev, 0.0, 5 * NS, 0.5) == pytest.approx((2 + 5 / 9) * NS, rel=1e-9)


def test_time_to_interpolates_at_the_window_edges():
    # at t0 = 1.5 ns the deviation is 2.55 (between 5 and 0.1): down to 0.5 at
    # 1.5 ns + 0.5 ns * 2.05 / 2.45
    dev = np.array([5, 5, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1])
    assert pathcheck.time_to(T11, dev, 1.5 * NS, 9 * NS, 0.5) == \
        pytest.approx(0.5 * 2.05 / 2.45 * NS, rel=1e-9)
    # t1 = 9.7 ns between two points: 10 - t is 0.3 there, crossed 0.5 at 9.5 ns
    assert pathcheck.time_to(T11, 10 - T11 / NS, 0.0, 9.7 * NS, 0.5) == pytest.approx(9.5 * NS, rel=1e-9)


def test_time_to_still_above_at_the_window_end_is_none():
    dev = 10 - T11 / NS                                      # 10 .. 0 LSB, linear: 2.5 at 7.5 ns
    assert pathcheck.time_to(T11, dev, 1 * NS, 7.5 * NS, 0.5) is None
    # above only between two points at t1: still None
    assert pathcheck.time_to(T11, RAMP, 0.0, 5.5 * NS, 0.25) is None


def test_time_to_never_above_is_zero():
    assert pathcheck.time_to(T11, np.full(11, 0.2), 1 * NS, 9 * NS, 0.5) == 0.0
    # far above before t0, inside from t0 on
    dev = np.array([5, 5, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1])
    assert pathcheck.time_to(T11, dev, 2 * NS, 9 * NS, 0.5) == 0.0
    # far above after t1 only
    dev = np.array([0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 5, 5])
    assert pathcheck.time_to(T11, dev, 0.0, 8 * NS, 0.5) == 0.0
    # a level equal to the deviation is not above it
    assert pathcheck.time_to(T11, np.full(11, 0.5), 0.0, 8 * NS, 0.5) == 0.0


# compare_event: one event, model waveform against measured waveform, each on its own time axis
BAND = 0.5
TE = 15 * NS                                                # a window on either side
EV = dict(e=3, ch=1, tap=8, pre=0.0, t=TE, t_window_end=TE + T, t_phase_end=TE + 2 * T)
MEAS_T = np.arange(0, 45001) * 1e-12                        # 0 .. 45 ns, 1 ps
MODEL_T = np.arange(0, 22501) * 2e-12 + 0.5e-12             # 0.5 ps .. 45 ns, 2 ps: another axis


def _cmp(tau_meas, tau_model, a=8.0, shift=0.0):
    """compare_event of a kick of a LSB settling with tau_meas (measured, its event moved by
    shift) against one settling with tau_model (model), both of EV."""
    return pathcheck.compare_event(MEAS_T, _kick(MEAS_T, TE + shift, a, tau_meas),
                                   MODEL_T, _kick(MODEL_T, TE, a, tau_model), EV, EV["t_window_end"], BAND)


@pytest.mark.parametrize("tau", [1 * NS, 10 * NS])       # back within the window / not back
def test_compare_event_ratio(tau):
    same = _cmp(tau, tau)
    assert same["ratio"] == pytest.approx(1.0, abs=2e-3) and same["ok"] is True
    assert same["e"] == 3
    slow = _cmp(tau, 2 * tau)
    assert slow["ratio"] == pytest.approx(2.0, rel=2e-3) and slow["ok"] is False
    fast = _cmp(tau, tau / 2)
    assert fast["ratio"] == pytest.approx(0.5, rel=2e-3) and fast["ok"] is False
    if tau < T / 5:
        # settles inside the window: the level is the band, times tau * ln(8 / 0.5)
        for r in (same, slow, fast):
            assert r["level_lsb"] == BAND
        assert same["t_meas_ns"] == pytest.approx(tau * 1e9 * math.log(16), rel=1e-3)
        assert slow["t_model_ns"] == pytest.approx(2 * tau * 1e9 * math.log(16), rel=1e-3)
    else:
        # not back: the level is the larger deviation left, which that side reaches at t1
        assert same["level_lsb"] == pytest.approx(8 * math.exp(-T / tau), rel=1e-4)
        assert slow["level_lsb"] == slow["left_model_lsb"] > slow["left_meas_lsb"]
        assert slow["t_model_ns"] == pytest.approx(T * 1e9, rel=1e-6)
        assert fast["level_lsb"] == fast["left_meas_lsb"] > fast["left_model_lsb"]
        assert fast["t_meas_ns"] == pytest.approx(T * 1e9, rel=1e-6)


@pytest.mark.parametrize("tau", [1 * NS, 10 * NS])
def test_compare_event_level_is_the_largest_of_band_and_both_lefts(tau):
    for f in (0.5, 0.8, 1.0, 1.25, 2.0):
        r = _cmp(tau, f * tau)
        assert r["left_meas_lsb"] == pytest.approx(8 * math.exp(-T / tau), rel=1e-4)
        assert r["left_model_lsb"] == pytest.approx(8 * math.exp(-T / (f * tau)), rel=1e-4)
        assert r["level_lsb"] == max(BAND, r["left_meas_lsb"], r["left_model_lsb"]), f


@pytest.mark.parametrize("tau", [1 * NS, 10 * NS])
def test_compare_event_gates_on_the_out_tolerance(tau):
    lo, hi = pathcheck.RATIO_TOL
    assert (lo, hi) == (0.6, 1.4)
    # 1.5 lies inside the kicked tap's recording tolerance, not inside the OUT term's
    for f, ok in ((1.3, True), (0.65, True), (1.5, False), (0.55, False), (2.0, False), (0.5, False)):
        res = _cmp(tau, f * tau)
        assert res["ratio"] == pytest.approx(f, rel=3e-3) and res["ok"] is ok, f
    assert pathcheck.TAP_RATIO_TOL[0] <= 1.5 <= pathcheck.TAP_RATIO_TOL[1]


@pytest.mark.parametrize("tau", [1 * NS, 10 * NS])
@pytest.mark.parametrize("shift", [-1, 1])
def test_compare_event_catches_a_reading_one_window_off(tau, shift):
    # the measured waveform one window off the event: read before it (shift 1: the capacitor
    # still on its precharge) or after it (shift -1: already settled or late in its settling)
    res = _cmp(tau, tau, shift=shift * T)
    assert res["ok"] is False
    assert res["ratio"] is None or not (pathcheck.RATIO_TOL[0] <= res["ratio"] <= pathcheck.RATIO_TOL[1])


# compare_run: every event of a synthetic run at 16 taps (the spec's short list: taps 8, 7, 0, 15)
RUN_T = np.arange(0, 50001) * 1e-12                         # 0 .. 50 ns, 1 ps
RUN_MODEL_T = np.arange(0, 25001) * 2e-12 + 0.5e-12         # another axis, 2 ps


def _run(tau_out, tau_out_model, taps=None, taps_model=None, a=8.0):
    """A synthetic kickback run and model: channel ev[ch] sits a LSB off the event's tap
    before the event and settles as a*exp(-(t - t_e)/tau) after it (tau_out[e] measured,
    tau_out_model[e] model); taps / taps_model: {tap: [(e, peak LSB, tau)]} kicks of inner
    string taps at event e. Returns evs, (t, cs, taps_w), model, vdc."""
    evs = kickback.events(SPEC, "kickback", "short", 16)
    v = ideal(16)
    q = measure.lsb(v)

    def build(t, taus, kicks):
        cs = np.tile(v[[ev["tap"] for ev in evs]][:, None], (1, t.size))
        for ev in evs:
            cs[ev["ch"]] += q * _kick(t, ev["t"], a, taus[ev["e"]])
        tw = {k: np.full(t.size, v[k]) for k in range(1, 15)}
        for k, items in (kicks or {}).items():
            for e, peak, tau in items:
                te = evs[e]["t"]
                tw[k] = tw[k] + q * np.where(t < te, 0.0, peak * np.exp(-(np.maximum(t, te) - te) / tau))
        return cs, tw

    cs, tw = build(RUN_T, tau_out, taps)
    csm, twm = build(RUN_MODEL_T, tau_out_model, taps_model)
    taps_w = np.array([tw[k] for k in range(1, 15)])
    tapm = {k: twm[k] for k in (7, 8)}                      # the inner event taps, as circuits gives
    return evs, (RUN_T, cs, taps_w), (RUN_MODEL_T, csm, tapm), v


def test_compare_run_out_record_gates_per_event():
    taus = [1 * NS, 10 * NS, 0.5 * NS, 2 * NS]
    evs, (t, cs, tw), model, v = _run(taus, taus)
    out = pathcheck.compare_run(evs, t, cs, tw, v, model, BAND)
    assert [x["e"] for x in out] == [0, 1, 2, 3]
    assert all(x["ok"] is True for x in out)
    assert [x["ratio"] for x in out] == pytest.approx([1.0] * 4, abs=3e-3)
    assert out[0]["t_meas_ns"] == pytest.approx(math.log(16), rel=1e-3)
    assert out[1]["level_lsb"] == pytest.approx(8 * math.exp(-T / (10 * NS)), rel=1e-3)
    # event 2's model twice as slow: only event 2 fails
    evs, (t, cs, tw), model, v = _run(taus, [1 * NS, 10 * NS, 1.0 * NS, 2 * NS])
    out = pathcheck.compare_run(evs, t, cs, tw, v, model, BAND)
    assert [x["ok"] for x in out] == [True, True, False, True]
    assert out[2]["ratio"] == pytest.approx(2.0, rel=3e-3)


def test_compare_run_tap_record_only_above_the_peak_threshold():
    edge_peak = pathcheck.TAP_MIN_PEAK * BAND
    assert edge_peak == 1.0
    taus = [1 * NS] * 4
    tt = 0.3 * NS
    # tap 8 (event 0) above the threshold in the model, tap 7 (event 1) below it in its window
    # but far above it at event 0 (outside event 1's window); the measured tap 9 (the row after
    # tap 8's) settles twice as slowly
    up, down = 1.01 * edge_peak, 0.99 * edge_peak
    kicks_model = {8: [(0, up, tt)], 7: [(0, 5.0, tt), (1, down, tt)]}
    kicks_meas = {8: [(0, up, tt)], 7: [(0, 5.0, tt), (1, down, tt)], 9: [(0, up, 2 * tt)]}
    evs, (t, cs, tw), model, v = _run(taus, taus, kicks_meas, kicks_model)
    out = pathcheck.compare_run(evs, t, cs, tw, v, model, BAND)
    tap = out[0]["tap"]
    assert tap is not None and "ok" not in tap
    assert tap["level_lsb"] == BAND and tap["within"] is True
    assert tap["ratio"] == pytest.approx(1.0, abs=5e-3)
    assert tap["t_meas_ns"] == pytest.approx(0.3 * math.log(up / BAND), rel=2e-3)
    assert out[1]["tap"] is None                             # below the threshold in its window
    assert out[2]["tap"] is None and out[3]["tap"] is None   # taps 0 and 15: the ends
    # the measured tap 8 twice as slow: recorded not within TAP_RATIO_TOL, OUT still ok
    kicks_meas[8] = [(0, up, 2 * tt)]
    evs, (t, cs, tw), model, v = _run(taus, taus, kicks_meas, kicks_model)
    out = pathcheck.compare_run(evs, t, cs, tw, v, model, BAND)
    tap = out[0]["tap"]
    assert tap["ratio"] == pytest.approx(0.5, rel=5e-3) and tap["within"] is False and "ok" not in tap
    assert out[0]["ok"] is True
    # the model's tap 7 above the threshold inside event 1's window: recorded
    kicks_model[7] = [(0, 5.0, tt), (1, up, tt)]
    kicks_meas[7] = [(0, 5.0, tt), (1, up, tt)]
    evs, (t, cs, tw), model, v = _run(taus, taus, kicks_meas, kicks_model)
    out = pathcheck.compare_run(evs, t, cs, tw, v, model, BAND)
    assert out[1]["tap"] is not None and out[1]["tap"]["within"] is True


def test_cross_check_kickback_all_events():
    taus = [1 * NS, 10 * NS, 0.5 * NS, 2 * NS]
    evs, (t, cs, tw), model, v = _run(taus, taus)
    xc = benchrun.cross_check_kickback(evs, t, cs, tw, v, model, BAND)
    assert xc["ok"] is True and [x["e"] for x in xc["events"]] == [0, 1, 2, 3]
    assert all(x["ok"] for x in xc["events"])
    assert xc["tolerance"] == [0.6, 1.4] and xc["tap_tolerance"] == list(pathcheck.TAP_RATIO_TOL)
    # one event (event 1, not back within its window) off by 2, the rest good
    evs, (t, cs, tw), model, v = _run(taus, [1 * NS, 20 * NS, 0.5 * NS, 2 * NS])
    xc = benchrun.cross_check_kickback(evs, t, cs, tw, v, model, BAND)
    assert xc["ok"] is False and [x["ok"] for x in xc["events"]] == [True, False, True, True]


def test_pathcheck_parse_real_file():
    evs = kickback.events(SPEC, "kickback", "short", 16)
    text = (CASES / "kickback_ladder16_switch_path_head.txt").read_text()
    assert text.splitlines()[0].endswith(": time v(cs0) v(cs1) v(cs2) v(cs3) v(sn_7) v(sn_8)")
    t, cs, taps = pathcheck.parse(text, evs, [7, 8])
    assert t.size == 40 and cs.shape == (4, 40) and sorted(taps) == [7, 8]
    assert t[0] == 0.0 and t[-1] == pytest.approx(7.756e-10, rel=1e-12)
    # before the first event: each capacitor on its precharge (far: 0, 1, 1, 0 of the span)
    assert cs[0][0] == pytest.approx(5.759994690729e-13, rel=1e-12)
    assert cs[:, 0] == pytest.approx([0.0, 1.08, 1.08, 0.0], abs=1e-9)
    assert taps[7][0] == pytest.approx(5.039996543317e-01, rel=1e-12)
    assert taps[8][-1] == pytest.approx(5.759996310366e-01, rel=1e-12)
    # columns the taps list does not account for
    for wrong in ([8], [7, 8, 9], []):
        with pytest.raises(pathcheck.PathError):
            pathcheck.parse(text, evs, wrong)
    lines = text.splitlines()
    with pytest.raises(pathcheck.PathError):
        pathcheck.parse("\n".join(lines[:10]), evs, [7, 8])                     # cut: 9 time points
    with pytest.raises(pathcheck.PathError):                                 # cut inside a row
        pathcheck.parse(text[:text.index(lines[20]) + 45], evs, [7, 8])
    with pytest.raises(pathcheck.PathError):
        pathcheck.parse("\n".join(lines[:5] + [lines[4]] + lines[6:]), evs, [7, 8])   # time repeated
    for bad in ("1.0e-0x", "nan", "inf"):
        f = lines[7].split()
        f[3] = bad
        with pytest.raises(pathcheck.PathError):                             # garbled
            pathcheck.parse("\n".join(lines[:7] + [" ".join(f)] + lines[8:]), evs, [7, 8])
    with pytest.raises(pathcheck.PathError):                                 # a value short
        pathcheck.parse("\n".join(lines[:7] + [" ".join(lines[7].split()[:-1])] + lines[8:]), evs, [7, 8])


_SP_PWL = re.compile(r"^(\w+) (\w+) 0 PWL\((.*)\)$", re.M)


def _circuit_pwl(circ):
    out = {}
    for name, _node, body in _SP_PWL.findall(circ):
        nums = [float(x) for x in body.split()]
        out[name] = (np.array(nums[0::2]), np.array(nums[1::2]))
    return out


def _short16(d, v, evs=None):
    tm = kickback.timing(SPEC)
    evs = evs or kickback.events(SPEC, "kickback", "short", 16)
    t_stop = kickback.t_stop(evs, "kickback", SPEC) + tm["edge"]
    pre = kickback.bench_sources(evs, SPEC, 16, 1.08, (0.0, 1.08))
    circ, vecs, taps = pathcheck.circuits(d, evs, v, 1e-4, tm["cload"], tm["edge"], t_stop,
                                          design.tap_net, netlister.um, pre)
    return evs, tm, t_stop, pre, circ, vecs, taps


def test_pathcheck_circuits(d16):
    # a synthetic op that is not a straight line: every segment a different resistance
    v = ideal(16) + 0.004 * np.sin(np.pi * np.arange(16) / 15) + 1e-4
    evs, tm, t_stop, pre, circ, vecs, taps = _short16(d16, v)
    assert [(ev["ch"], ev["tap"]) for ev in evs] == [(0, 8), (1, 7), (2, 0), (3, 15)]
    # the string: ends on sources at the op, segments (V(t(i+1)) - V(ti)) / I
    # the ends: sources at the op's port values (here the ends' own values: no ports given)
    # behind the rails' wiring (1 mOhm when the op shows no drop)
    assert float(re.search(r"^VN vn 0 (\S+)$", circ, re.M).group(1)) == pytest.approx(v[0], rel=1e-8)
    assert float(re.search(r"^VP vp 0 (\S+)$", circ, re.M).group(1)) == pytest.approx(v[15], rel=1e-8)
    assert float(re.search(r"^RWN vn sn_0 (\S+)$", circ, re.M).group(1)) == pytest.approx(1e-3)
    assert float(re.search(r"^RWP vp sn_15 (\S+)$", circ, re.M).group(1)) == pytest.approx(1e-3)
    res = re.findall(r"^RS(\d+) sn_(\d+) sn_(\d+) (\S+)$", circ, re.M)
    assert [(int(a), int(b), int(c)) for a, b, c, _ in res] == [(j, j, j + 1) for j in range(15)]
    assert [float(r[3]) for r in res] == pytest.approx(list(np.diff(v) / 1e-4), rel=1e-8)
    assert len(set(r[3] for r in res)) == 15
    # inner tap capacitors: node_cap_f, here 8 terminals (4 channels x 2 devices) of 1 um each
    cts = re.findall(r"^CT(\d+) sn_(\d+) 0 (\S+)$", circ, re.M)
    assert [(int(a), int(b)) for a, b, _ in cts] == [(j, j) for j in range(1, 15)]
    for j, _, c in cts:
        net = design.tap_net(int(j), 16)
        assert float(c) == pytest.approx(pathcheck.node_cap_f(d16, net), rel=1e-6)
        terms = [x for x in d16.devices if x.model in (NMOS, PMOS)
                 for s in (x.terms[0], x.terms[2]) if s == net]
        assert len(terms) == 8
        assert float(c) == pytest.approx(pathcheck.C_TERM_F_PER_UM * sum(x.w for x in terms), rel=1e-6)
    # the four capacitors with the bench's precharge switches
    for c in range(4):
        assert re.search(rf"^CS{c} cs{c} 0 (\S+)$", circ, re.M).group(1) == f"{tm['cload']:.6g}"
        assert re.search(rf"^SPRE{c} cs{c} pre{c} cpre{c} 0 swbench$", circ, re.M)
    # precharge lines carried over as they are; the address and connect lines are not
    carried = [ln for ln in pre.splitlines() if ln.startswith(("VCPRE", "VPRE"))]
    assert len(carried) == 8 and all(ln in circ.splitlines() for ln in carried)
    assert not re.search(r"^(VA|VCON)", circ, re.M)
    src = _circuit_pwl(circ)
    d = 1e-14
    for ev in evs:
        e, k, c = ev["e"], ev["tap"], ev["ch"]
        st = _check_path(d16, c, k, 4)
        xm = re.findall(rf"^XM{e}_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) ng=1 m=1$",
                        circ, re.M)
        assert len(xm) == 2 * 4                               # 2 devices per stage, log2 16 stages
        for i, (a, b, devs) in enumerate(st):
            mine = [x for x in xm if int(x[0]) == i]
            prev = f"sn_{k}" if i == 0 else f"p{e}_{i}"
            assert sorted((x[6], x[7], x[8]) for x in mine) == \
                sorted((y.model, netlister.um(y.w), netlister.um(y.l)) for y in devs)
            for x in mine:
                assert (x[2], x[4]) == (prev, f"p{e}_{i + 1}")
                assert (x[3], x[5]) == (("vdd", "vss") if x[6] == NMOS else ("0", "vdd"))
            cp = re.search(rf"^CP{e}_{i + 1} p{e}_{i + 1} 0 (\S+)$", circ, re.M).group(1)
            assert float(cp) == pytest.approx(pathcheck.node_cap_f(d16, b), rel=1e-6)
        assert re.search(rf"^SE{e} p{e}_4 cs{c} g{e} 0 swbench$", circ, re.M)
        # the gate: 1 during [t + edge, t_phase_end], 0 outside [t, t_phase_end + edge]
        # (read on its points up to the first that does not increase: see the next test)
        ts, vs = src[f"VG{e}"]
        m = int(np.argmax(np.append(np.diff(ts) <= 0, True))) + 1
        g = (ts[:m], vs[:m])
        te, tend = ev["t"], ev["t_phase_end"]
        grid = np.unique(np.concatenate([np.linspace(0, t_stop, 20001), ts[:m] - 2 * d, ts[:m] + 2 * d]))
        grid = grid[(grid >= 0) & (grid <= t_stop)]
        on = (grid >= te + tm["edge"] + d) & (grid <= tend - d)
        off = (grid <= te - d) | (grid >= tend + tm["edge"] + d)
        assert np.allclose(pwl(g, grid[on]), 1.0, atol=1e-9), e
        assert np.all(pwl(g, grid[off]) == 0.0), e
        assert np.all(pwl(g, grid[~on & ~off]) < 1.0 + 1e-12)
    assert vecs == ["v(cs0)", "v(cs1)", "v(cs2)", "v(cs3)", "v(sn_7)", "v(sn_8)"] and taps == [7, 8]
    # a precharge equal to the tap's voltage: the old per-event model needed a kick and refused
    # it, the sequence model does not
    same = [dict(evs[0], pre=8 / 15)] + evs[1:]
    _evs, _tm, _ts, pre2, circ2, vecs2, _taps = _short16(d16, ideal(16), same)
    assert re.search(r"^VPRE0 pre0 0 PWL\(0 0\.576 ", circ2, re.M) and vecs2 == vecs


def test_pathcheck_circuits_pwl_times_increase(d16):
    # ngspice warns "non-increasing PWL time points" for a source whose times do not increase;
    # the kickback deck's sources are held to increasing times (test_bench_sources_pwl), the
    # model's are held to the same. The gates of the last events are where this can fail: the
    # kickback bench stops an edge after the last window's end, and with the short list at 16
    # taps event 2's phase end + edge falls on t_stop and event 3's phase end lies after it.
    v = ideal(16)
    evs, tm, t_stop, pre, circ, vecs, taps = _short16(d16, v)
    src = _circuit_pwl(circ)
    assert {f"VG{e}" for e in range(4)} <= set(src)
    bad = [name for name, (ts, _vs) in src.items() if not (ts[0] == 0.0 and np.all(np.diff(ts) > 0))]
    assert bad == [], f"PWL times do not increase: {bad} (t_stop {t_stop:.9g})"


# =============================================================================================
# 11. Gray walk of the tapdc bench and its reader
# =============================================================================================

@pytest.mark.parametrize("n", TAPS)
def test_gray_walk(n):
    g = [benchrun.gray(i) for i in range(n)]
    assert sorted(g) == list(range(n))
    for a, b in zip(g[:-1], g[1:]):
        assert bin(a ^ b).count("1") == 1
    assert g[:8] == [0, 1, 3, 2, 6, 7, 5, 4]


@pytest.mark.parametrize("n", TAPS)
def test_address_sources_give_gray_bits(n):
    supply = 1.2
    text = benchrun.address_sources(n, supply)
    bits = n.bit_length() - 1
    fns = {}
    for line in text.splitlines():
        m = re.match(r"^BA(\d)_(\d+) sel(\d)_(\d+) 0 V = pwl\(V\(kaddr\), (.*)\)$", line)
        assert m and m.group(1) == m.group(3) and m.group(2) == m.group(4), line
        pairs = [p.split(",") for p in m.group(5).split(", ")]
        xs = np.array([float(p[0]) for p in pairs])
        vs = np.array([float(p[1]) for p in pairs])
        assert np.all(np.diff(xs) > 0) and xs[0] == 0 and xs[-1] == n - 1
        fns[(int(m.group(1)), int(m.group(2)))] = (xs, vs)
    assert set(fns) == {(c, b) for c in range(4) for b in range(bits)}
    pos = np.arange(n, dtype=float)
    for (c, b), (xs, vs) in fns.items():
        want = supply * np.array([(benchrun.gray(i) >> b) & 1 for i in range(n)])
        assert np.interp(pos, xs, vs) == pytest.approx(want, abs=1e-9), (c, b)


def tapdc_text(n=16, sub=8, rows_edit=None, x_scale=1.0):
    lines = ["# tapdc header", "# columns: x out0 out1 out2 out3 i_vrefp"]
    rows = []
    for p in range((n - 1) * sub + 1):
        x = p / sub
        if p % sub == 0:
            a = benchrun.gray(p // sub)
            vals = [0.01 * a + 0.001 * c for c in range(4)] + [1e-4 + 1e-7 * a]
        else:
            vals = [9.0] * 4 + [1.0]          # between positions: not a reading
        rows.append(" ".join(f"{y:.9e}" for y in [x * x_scale] + vals))
    if rows_edit:
        rows = rows_edit(rows)
    return "\n".join(lines + rows + [""])


def test_parse_tapdc_maps_positions_to_gray_addresses():
    vc, i_a = benchrun.parse_tapdc(tapdc_text(), 16)
    assert vc.shape == (4, 16) and i_a.shape == (16,)
    for c in range(4):
        assert vc[c] == pytest.approx(0.01 * np.arange(16) + 0.001 * c, abs=1e-12)
    assert i_a == pytest.approx(1e-4 + 1e-7 * np.arange(16), rel=1e-9)


def _field(i, j, s):
    def ed(rows):
        rows = list(rows)
        w = rows[i].split()
        w[j] = s
        rows[i] = " ".join(w)
        return rows
    return ed


@pytest.mark.parametrize("kw", [
    dict(rows_edit=lambda r: r[:17] + r[18:]),                         # a missing row
    dict(rows_edit=lambda r: r[:-1]),                                  # last row missing
    dict(rows_edit=lambda r: r + [r[-1].replace("1.500000000e+01", "1.512500000e+01", 1)]),  # a row more
    dict(rows_edit=lambda r: r[:16] + [r[17], r[16]] + r[18:]),        # positions out of order
    dict(x_scale=0.5),                                                 # wrong step
    dict(sub=4),                                                       # too few points a step
    dict(rows_edit=_field(24, 2, "abc")),                              # non-numeric
    dict(rows_edit=_field(24, 2, "nan")),                              # NaN
    dict(rows_edit=_field(24, 5, "inf")),
    dict(rows_edit=lambda r: r[:24] + [r[24] + " 0.5"] + r[25:]),      # 7 columns
    dict(rows_edit=lambda r: r[:24] + [r[24].rsplit(" ", 1)[0]] + r[25:]),   # 5 columns
])
def test_parse_tapdc_refusals(kw):
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(tapdc_text(**kw), 16)


# =============================================================================================
# 12. figure_covered, and names of the kickback runs and result files
# =============================================================================================

def _xc(*taps):
    return {"events": [{"e": e, "tap": tp} for e, tp in taps]}


def test_figure_covered():
    assert benchrun.figure_covered({"term": "out", "event": 2}, _xc())[0] is True
    fig = {"term": "tap", "event": 1}
    inside = {"ratio": 1.0}
    assert benchrun.figure_covered(fig, _xc((0, None), (1, inside)))[0] is True
    for r in pathcheck.RATIO_TOL:
        assert benchrun.figure_covered(fig, _xc((1, {"ratio": r})))[0] is True
    # 1.5 lies inside the kicked tap's recording tolerance but outside the OUT term's
    for r in (1.5, 0.55, 0.59, 1.41, 2.0, 0.3, None):
        assert benchrun.figure_covered(fig, _xc((1, {"ratio": r})))[0] is False, r
    assert benchrun.figure_covered(fig, _xc((1, None)))[0] is False          # no tap record
    assert benchrun.figure_covered(fig, _xc((0, inside)))[0] is False        # event missing
    assert benchrun.figure_covered(fig, _xc((0, inside), (1, {"ratio": 2.0})))[0] is False


def test_result_names_and_plan():
    assert benchrun.result_name("tapdc", "short") == "bench.json"
    assert benchrun.result_name("kickback", "short") == "kickback.json"
    assert benchrun.result_name("c2c", "short") == "c2c.json"
    assert benchrun.result_name("kickback", "full") == "kickback_full.json"
    assert benchrun.result_name("c2c", "full") == "c2c_full.json"
    runs = benchrun.plan(SPEC, ["schematic"], benches=("kickback", "c2c"), events="full",
                         corners=["tt"], supplies=[1.08], mc_on=False)
    assert [r["name"] for r in runs] == ["kickback_full_schematic_tt_1.08", "c2c_full_schematic_tt_1.08"]
    assert all(r["events"] == "full" for r in runs)
    runs = benchrun.plan(SPEC, ["schematic"], benches=("kickback",))
    names = [r["name"] for r in runs]
    assert "kickback_schematic_ss_1.32" in names and "kickback_schematic_tt_1.08_s3" in names
    with pytest.raises(benchrun.BenchError):
        benchrun.plan(SPEC, ["schematic"], benches=("kick",))


# =============================================================================================
# 13. pathcheck.compare_c2c and rail_ohm
# =============================================================================================

def _c2c_model(evs, levels, n=400):
    """A model output whose capacitor c sits at levels[e] from each event's phase end on."""
    tend = max(ev["t_phase_end"] for ev in evs) + 1e-9
    t = np.linspace(0.0, tend, n)
    cs = np.zeros((4, n))
    for ev in evs:
        cs[ev["ch"], t >= ev["t_phase_end"] - 1e-12] = levels[ev["e"]]
        cs[ev["ch"]] = np.where(np.abs(t - ev["t_phase_end"]) < 1e-9, levels[ev["e"]], cs[ev["ch"]])
    return t, cs, {}


def _c2c_pair(measured_lsb, model_lsb, taps=16, span=1.08, ch=1):
    """compare_c2c on the short c2c list at `taps`: channel `ch` sits measured_lsb (model_lsb in
    the model) above the tap, the other three on it. Returns the one group's comparison."""
    evs = kickback.events(SPEC, "c2c", "short", taps)
    vdc = np.linspace(0.0, span, taps)
    q = span / (taps - 1)
    meas = {ev["e"]: vdc[ev["tap"]] + (measured_lsb * q if ev["ch"] == ch else 0.0) for ev in evs}
    groups = measure.c2c_dynamic(meas, evs, vdc)["groups"]
    assert groups[0]["spread_lsb"] == pytest.approx(measured_lsb, rel=1e-6)
    model = {ev["e"]: vdc[ev["tap"]] + (model_lsb * q if ev["ch"] == ch else 0.0) for ev in evs}
    out = pathcheck.compare_c2c(evs, groups, _c2c_model(evs, model), vdc)
    assert len(out) == 1
    return out[0]


@pytest.mark.parametrize("factor,ok", [(1.0, True), (1.39, True), (0.61, True), (1.41, False),
                                       (0.59, False), (2.0, False), (0.5, False)])
def test_compare_c2c_ratio_of_spreads(factor, ok):
    x = _c2c_pair(0.2, 0.2 * factor)
    assert x["ratio"] == pytest.approx(factor, rel=1e-6) and x["ok"] is ok
    assert "both_below_half_limit" not in x


@pytest.mark.parametrize("measured", [0.0031, 0.0068, 0.0150, 0.04, 0.2, 0.6])
@pytest.mark.parametrize("factor,ok", [(2.0, False), (0.5, False), (1.41, False), (0.59, False),
                                       (1.39, True), (0.61, True)])
def test_compare_c2c_band_holds_at_every_size_of_spread(measured, factor, ok):
    """No floor: a factor of 2 (and just past the band) fails for spreads far below the row's
    limit too, at the sizes of the 256-tap figures (0.0031 / 0.0068 / 0.0150 LSB) and above."""
    x = _c2c_pair(measured, measured * factor, taps=256, span=0.2, ch=2)
    assert x["ratio"] == pytest.approx(factor, rel=1e-6) and x["ok"] is ok


def test_compare_c2c_zero_measured_spread_has_no_ratio_and_fails():
    x = _c2c_pair(0.0, 0.0)
    assert x["ratio"] is None and x["ok"] is False
    x = _c2c_pair(0.0, 0.01)
    assert x["ratio"] is None and x["ok"] is False


def _c2c_case_rows():
    """The lines of the case c-c2cxcheck (../shared/cases): (measured, model, ratio, passes?)."""
    text = open(shared_case("c-c2cxcheck", "CASE.md")).read()
    rows = []
    for line in text.splitlines():
        m = re.match(r"^\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*(passes|fails)\b", line)
        if m:
            rows.append((float(m.group(1)), float(m.group(2)), float(m.group(3)), m.group(4) == "passes"))
    assert len(rows) == 5, f"c-c2cxcheck: expected five lines, read {len(rows)}"
    return rows


def test_case_c2cxcheck_every_line_gets_its_verdict():
    """Case c-c2cxcheck: the c2c cross-check's decision on its five (measured, model) pairs, on
    the specification's 256-tap span (0..0.2 V); the c2c row's limit is 0.1 LSB."""
    rows = _c2c_case_rows()
    assert sum(ok for *_, ok in rows) == 1 and sum(not ok for *_, ok in rows) == 4
    for measured, model, ratio, ok in rows:
        x = _c2c_pair(measured, model, taps=256, span=0.2, ch=1)
        assert x["ratio"] == pytest.approx(ratio, abs=0.006), (measured, model)
        assert x["ok"] is ok, (measured, model, x)


def test_rail_ohm_from_the_op():
    v = np.linspace(0.001, 1.079, 16)                 # ends 1 mV inside the ports
    rn, rp = pathcheck.rail_ohm(v, (0.0, 1.08), 1e-4)
    assert rn == pytest.approx(10.0) and rp == pytest.approx(10.0)
    rn, rp = pathcheck.rail_ohm(np.linspace(0.0, 1.08, 16), (0.0, 1.08), 1e-4)
    assert (rn, rp) == (1e-3, 1e-3)                    # no drop: the schematic's ideal rails
    with pytest.raises(pathcheck.PathError):
        pathcheck.rail_ohm(v, (0.0, 1.08), 0.0)
