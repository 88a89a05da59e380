"""The fast benches (issue: fast benches): the decks' settings, the accuracy check against the
reference decks (ladder.accuracy), the tap DC staircase (reader, second reader, hold), the
one-sample command, and the committed records they made."""
import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from conftest import ROOT, BUILD16, need
from ladder import accuracy, benchrun, design, kickback, measure, sample, stairhold

SPEC = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
NCH = 4


# =============================================================================================
# 1. the kickback deck's two settings
# =============================================================================================

def _deck(setting, taps=16, bench="kickback"):
    d = design.build(taps)
    run = dict(benchrun.plan(SPEC, ["schematic"], benches=(bench,), corners=["tt"], supplies=[1.08],
                             mc_on=False, setting=setting)[0])
    vals = kickback.deck_values(run, d, "x.spice", "", SPEC, bench, "short", lambda ps: " ".join(ps),
                                benchrun.fmt_v)
    return benchrun.fill((Path(ROOT) / "benches" / "kickback.spice").read_text(), vals), run


def _control(deck):
    return deck[deck.index(".control"):deck.index(".endc")]


def test_fast_deck_is_klu_100ps_one_op_and_saves_what_is_read():
    deck, run = _deck("fast")
    assert run["name"] == "kickback_schematic_tt_1.08"
    assert ".options klu" in deck.splitlines()
    ctl = _control(deck).splitlines()
    tran = [ln for ln in ctl if ln.startswith("tran ")]
    assert len(tran) == 1 and tran[0].split()[-1] == "2.5e-11"        # the largest step, 25 ps
    assert "op" not in [ln.strip() for ln in ctl]                     # the op is the transient's
    i_tran = ctl.index(tran[0])
    after = "\n".join(ctl[i_tran:])
    assert "{$tranplot}.v(xdut.t1)[0]" in after and f"wrdata {kickback.OPFILE}" in after
    save = [ln for ln in ctl if ln.startswith("save ")]
    assert len(save) == 1
    saved = set(save[0].split()[1:])
    need_v = {"v(cs0)", "v(out3)", "v(xdut.t1)", "v(xdut.t14)", "i(vrefp)", "v(vrefn)", "v(vrefp)"}
    assert need_v <= saved


def test_reference_deck_is_todays_sparse_25ps_separate_op_all_saved():
    deck, run = _deck("reference")
    assert run["name"] == "kickback_reference_schematic_tt_1.08"
    assert ".options klu" not in deck.splitlines()
    ctl = _control(deck).splitlines()
    tran = [ln for ln in ctl if ln.startswith("tran ")]
    assert tran[0].split()[-1] == f"{SPEC['kickback']['edge_ps'] * 1e-12 / 2:.6g}"   # half an edge
    assert ctl.index("op") < ctl.index(tran[0])
    assert not [ln for ln in ctl if ln.startswith("save ")]
    assert "setplot new" not in "\n".join(ctl)


def test_settings_and_result_names():
    assert benchrun.SETTING_NAMES == ("fast", "reference")
    assert benchrun.result_name("kickback", "short") == "kickback.json"
    assert benchrun.result_name("c2c", "short", "reference") == "c2c_reference.json"
    assert benchrun.result_name("tapdc", "short", "reference") == "bench_reference.json"
    assert benchrun.result_name("kickback", "full", "reference") == "kickback_full_reference.json"
    assert benchrun.deck_name({"bench": "tapdc"}) == "tapdc_stair.spice"
    assert benchrun.deck_name({"bench": "tapdc", "setting": "reference"}) == "tapdc.spice"
    with pytest.raises(benchrun.BenchError):
        benchrun.plan(SPEC, ["schematic"], benches=("kickback",), setting="quick")
    with pytest.raises(kickback.KickbackError):
        kickback.setting_of({"setting": "quick"})


# =============================================================================================
# 2. the accuracy check: each tolerance just inside and just past, both senses
# =============================================================================================

TAPS = 16


def _kick_rec(corner="tt", supply=1.08, netlist="schematic", setting="fast", shift=None, times=None, c2c=None):
    """A kickback/c2c-like run record: DC taps, instants (cs, out, taps), event times, c2c figure."""
    rng = np.random.default_rng(7)
    dc = list(np.linspace(0.0, 0.2, TAPS))
    inst = {}
    for e in range(4):
        inst[f"win_e{e}"] = {"t_s": 1e-9 * (e + 1), "ch": e, "cs_v": list(0.1 + 1e-3 * rng.standard_normal(4)),
                             "out_v": list(0.1 + 1e-3 * rng.standard_normal(4)),
                             "taps_v": dc[1:-1]}
    ev = [{"e": e, "out_ns": 3.0 + e, "tap_ns": 1.0 + 0.1 * e, "out_left_lsb": 0.0, "tap_left_lsb": 0.0}
          for e in range(4)]
    r = {"name": f"kickback{'' if setting == 'fast' else '_' + setting}_{netlist}_{corner}_{supply:g}",
         "netlist": netlist, "corner": corner, "supply_v": supply, "sample": None, "status": "ok",
         "dc_taps_v": dc, "instants": inst, "event_recovery": ev, "figures": {"c2c_lsb": 0.01}}
    if shift:
        part, i, dv = shift
        if part == "dc":
            r["dc_taps_v"] = list(dc)
            r["dc_taps_v"][i] += dv
        else:
            r["instants"] = copy.deepcopy(inst)
            r["instants"]["win_e2"][part][i] += dv
    if times:
        r["event_recovery"] = copy.deepcopy(ev)
        e, term, factor = times
        r["event_recovery"][e][f"{term}_ns"] = (None if factor is None else r["event_recovery"][e][f"{term}_ns"] * factor)
    if c2c is not None:
        r["figures"] = {"c2c_lsb": c2c}
    return r


@pytest.mark.parametrize("part,i", [("dc", 5), ("cs_v", 2), ("taps_v", 7)])   # win_e2: channel 2's event
@pytest.mark.parametrize("sign", [1, -1])
def test_node_term_just_inside_and_just_past_20uV(part, i, sign):
    ref = _kick_rec(setting="reference")
    for dv, ok in ((19.9e-6, True), (20.1e-6, False)):
        fast = _kick_rec(shift=(part, i, sign * dv))
        t = accuracy.node_term(fast, ref)
        assert t["ok"] is ok, (part, i, sign, dv, t)
        assert t["worst_v"] == pytest.approx(dv, rel=1e-6)
        t2 = accuracy.node_term(ref, fast)            # the other order: the same worst
        assert t2["ok"] is ok and t2["worst_v"] == pytest.approx(dv, rel=1e-6)


@pytest.mark.parametrize("part,i", [("cs_v", 0), ("out_v", 2)])
def test_node_term_leaves_out_what_no_row_reads(part, i):
    """At win_e2 (channel 2's event) channel 0's capacitor and the OUTc nodes are not measured."""
    ref = _kick_rec(setting="reference")
    t = accuracy.node_term(_kick_rec(shift=(part, i, 1e-3)), ref)
    assert t["ok"] is True and t["worst_v"] == 0.0


def test_node_term_refuses_instants_without_their_channel():
    ref = _kick_rec(setting="reference")
    fast = _kick_rec()
    del fast["instants"]["win_e1"]["ch"]
    with pytest.raises(accuracy.AccuracyError):
        accuracy.node_term(fast, ref)
    fast = _kick_rec()
    fast["instants"]["win_e1"]["ch"] = 3
    with pytest.raises(accuracy.AccuracyError):
        accuracy.node_term(fast, ref)


def test_node_term_takes_the_largest_difference_not_the_first_or_the_smallest():
    ref = _kick_rec(setting="reference")
    fast = _kick_rec(shift=("cs_v", 2, 5e-6))
    fast["instants"]["win_e3"]["taps_v"][2] -= 25e-6
    fast["dc_taps_v"][3] += 1e-6
    t = accuracy.node_term(fast, ref)
    assert t["worst_v"] == pytest.approx(25e-6, rel=1e-6) and not t["ok"] and "win_e3 taps_v[2]" in t["at"]


@pytest.mark.parametrize("term", ["out", "tap"])
@pytest.mark.parametrize("factor,ok", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_time_term_just_inside_and_just_past_2_percent(term, factor, ok):
    ref = _kick_rec(setting="reference")
    fast = _kick_rec(times=(2, term, factor))
    t = accuracy.time_term(fast, ref)
    assert t["ok"] is ok, t
    assert t["worst_rel"] == pytest.approx(abs(factor - 1), rel=1e-6)


def test_time_term_a_time_against_none_fails_both_ways_and_none_none_compares_the_deviation():
    ref = _kick_rec(setting="reference")
    fast = _kick_rec(times=(1, "out", None))
    assert not accuracy.time_term(fast, ref)["ok"] and not accuracy.time_term(ref, fast)["ok"]
    a, b = _kick_rec(times=(1, "out", None)), _kick_rec(times=(1, "out", None), setting="reference")
    a["event_recovery"][1]["out_left_lsb"], b["event_recovery"][1]["out_left_lsb"] = 1.0, 1.01
    assert accuracy.time_term(a, b)["ok"]
    a["event_recovery"][1]["out_left_lsb"] = 1.04
    assert not accuracy.time_term(a, b)["ok"]


@pytest.mark.parametrize("fast,ref,ok", [
    (0.0119, 0.0100, True),       # 0.0019 LSB apart (19 % but within 0.002 LSB)
    (0.0121, 0.0100, False),      # 0.0021 LSB and 21 %
    (0.0079, 0.0100, False),      # the other sense
    (0.2039, 0.2000, True),       # 1.95 %, 0.0039 LSB
    (0.2041, 0.2000, False),      # 2.05 %, 0.0041 LSB
    (0.1959, 0.2000, False),
])
def test_c2c_term_within_2_percent_or_0p002_lsb(fast, ref, ok):
    assert accuracy.c2c_term(_kick_rec(c2c=fast), _kick_rec(c2c=ref))["ok"] is ok


def _stair_rec(corner="tt", supply=1.08, netlist="schematic", setting="fast", dv=0.0, at=(2, 9)):
    lev = {f"OUT{c}": list(np.linspace(0.0, 0.2, TAPS)) for c in range(NCH)}
    lev[f"OUT{at[0]}"][at[1]] += dv
    return {"name": f"tapdc{'' if setting == 'fast' else '_' + setting}_{netlist}_{corner}_{supply:g}",
            "netlist": netlist, "corner": corner, "supply_v": supply, "sample": None, "status": "ok",
            "taps_v": lev}


@pytest.mark.parametrize("dv,ok", [(4.9e-6, True), (-4.9e-6, True), (5.1e-6, False), (-5.1e-6, False)])
def test_stair_term_5uV_of_the_sweep(dv, ok):
    t = accuracy.stair_term(_stair_rec(dv=dv), _stair_rec(setting="reference"))
    assert t["ok"] is ok and t["worst_v"] == pytest.approx(abs(dv), rel=1e-6) and t["at"] == "OUT2 address 9"


def _write(folder, name, runs, extra=None):
    (folder / "results").mkdir(parents=True, exist_ok=True)
    (folder / "results" / name).write_text(json.dumps(dict({"runs": runs}, **(extra or {}))))


CORNERS = [("tt", 1.08), ("ss", 1.08), ("ff", 1.08), ("tt", 1.32), ("ss", 1.32), ("ff", 1.32)]


def _tree(tmp_path, bad=None, drop_ref=None):
    """results of every bench at every corner/supply/netlist; `bad` = (bench, corner, supply,
    netlist) whose fast run is just past its tolerance."""
    out = tmp_path / "ladder16"
    for bench, mk, name in (("kickback", _kick_rec, "kickback"), ("c2c", _kick_rec, "c2c"),
                            ("tapdc", _stair_rec, "bench")):
        fast, ref = [], []
        for nl in ("schematic", "extracted"):
            for c, s in CORNERS:
                key = (bench, c, s, nl)
                if bench == "tapdc":
                    f = mk(c, s, nl, dv=5.1e-6 if key == bad else 4.0e-6)
                elif bench == "c2c" and key == bad:
                    f = mk(c, s, nl, c2c=0.0125)
                elif key == bad:
                    f = mk(c, s, nl, shift=("cs_v", 2, 20.1e-6))
                else:
                    f = mk(c, s, nl, shift=("cs_v", 2, 19.0e-6))
                fast.append(f)
                if (bench, c, s, nl) != drop_ref:
                    ref.append(mk(c, s, nl, setting="reference"))
        if bench == "tapdc":   # a Monte Carlo sample runs with the fast setting only
            fast.append(dict(_stair_rec("tt", 1.08), name="tapdc_schematic_tt_1.08_s0", sample=0))
        _write(out, f"{name}.json", fast)
        _write(out, f"{name}_reference.json", ref)
    return out


def test_judge_passes_every_pair_inside_and_lists_the_samples_as_not_compared(tmp_path):
    res = accuracy.judge(_tree(tmp_path), accuracy.BENCHES)
    assert res["ok"] is True and len(res["pairs"]) == 3 * 12 and not res["errors"]
    assert [x["name"] for x in res["not_compared"]] == ["tapdc_schematic_tt_1.08_s0"]


@pytest.mark.parametrize("bench", ["kickback", "c2c", "tapdc"])
@pytest.mark.parametrize("corner,supply,netlist", [("ss", 1.32, "extracted"), ("ff", 1.08, "schematic")])
def test_one_corner_past_its_tolerance_fails_while_the_rest_pass(tmp_path, bench, corner, supply, netlist):
    res = accuracy.judge(_tree(tmp_path, bad=(bench, corner, supply, netlist)), accuracy.BENCHES)
    assert res["ok"] is False
    bad = [p for p in res["pairs"] if not p["ok"]]
    assert [(p["bench"], p["corner"], p["supply_v"], p["netlist"]) for p in bad] == [(bench, corner, supply, netlist)]


def test_a_run_without_its_reference_twin_fails(tmp_path):
    res = accuracy.judge(_tree(tmp_path, drop_ref=("c2c", "tt", 1.32, "schematic")), accuracy.BENCHES)
    assert res["ok"] is False
    assert any(x["name"] == "kickback_schematic_tt_1.32".replace("kickback", "kickback") or "no twin" in x["reason"]
               for x in res["not_compared"])


def test_a_failed_run_is_never_a_pass(tmp_path):
    out = _tree(tmp_path)
    p = out / "results" / "kickback.json"
    d = json.loads(p.read_text())
    d["runs"][3]["status"] = "fail"
    p.write_text(json.dumps(d))
    res = accuracy.judge(out, accuracy.BENCHES)
    assert res["ok"] is False and sum(not x["ok"] for x in res["pairs"]) == 1


@pytest.mark.parametrize("how", ["missing", "garbled", "no_runs", "no_instants", "short_taps"])
def test_missing_or_garbled_inputs_fail(tmp_path, how):
    out = _tree(tmp_path)
    p = out / "results" / "kickback_reference.json"
    if how == "missing":
        p.unlink()
    elif how == "garbled":
        p.write_text(p.read_text()[:200])
    elif how == "no_runs":
        p.write_text(json.dumps({"ok": True}))
    else:
        d = json.loads(p.read_text())
        if how == "no_instants":
            del d["runs"][0]["instants"]
        else:
            d["runs"][0]["dc_taps_v"] = d["runs"][0]["dc_taps_v"][:-1]
        p.write_text(json.dumps(d))
    rc = accuracy.main(["--out", str(out), "--json", str(tmp_path / "acc.json")])
    res = json.loads((tmp_path / "acc.json").read_text())
    assert res["ok"] is False
    assert rc == (2 if how in ("missing", "garbled", "no_runs") else 1)


def test_cli_exit_codes(tmp_path):
    assert accuracy.main(["--out", str(_tree(tmp_path)), "--json", str(tmp_path / "a.json")]) == 0
    assert accuracy.main(["--out", str(_tree(tmp_path / "b", bad=("c2c", "tt", 1.08, "schematic"))),
                          "--json", str(tmp_path / "b.json")]) == 1


# =============================================================================================
# 3. the staircase: sources, reader, second reader
# =============================================================================================

@pytest.mark.parametrize("taps", [4, 16, 64])
def test_staircase_walks_every_address_once_per_channel_one_bit_a_step(taps):
    for c in range(NCH):
        seq = [benchrun.stair_address(c, i, taps) for i in range(taps)]
        assert sorted(seq) == list(range(taps))
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(seq, seq[1:]))
    assert [benchrun.stair_address(c, 0, taps) for c in range(NCH)] == [0, 0, taps - 1, taps - 1]


def _pwl_value(line, t):
    body = line[line.index("PWL(") + 4:line.rindex(")")].split()
    ts, vs = [float(x) for x in body[0::2]], [float(x) for x in body[1::2]]
    return float(np.interp(t, ts, vs))


def test_staircase_sources_hold_each_address_to_the_end_of_its_hold():
    taps, hold, edge = 16, 10e-9, 50e-12
    lines = benchrun.stair_sources(taps, 1.08, hold, edge).splitlines()
    src = {ln.split()[0]: ln for ln in lines}
    assert len(src) == NCH * 4
    for c in range(NCH):
        for i in range(taps):
            for t in (i * hold + 2 * edge, (i + 1) * hold):       # after the edge and at the read
                a = sum(int(_pwl_value(src[f"VA{c}_{b}"], t) > 0.54) << b for b in range(4))
                assert a == benchrun.stair_address(c, i, taps), (c, i, t)


def _stair_wave(taps, hold, level, settle=None, drop_tail=False):
    """A staircase waveform: channel c at address stair_address(c, i) holds level(c, address);
    `settle` adds an exponential tail (amplitude, tau) after each step."""
    rows = []
    for i in range(taps):
        for f in (0.0, 0.05, 0.25, 0.5, 0.75, 1.0):
            t = (i + f) * hold + (1e-12 if f == 0.0 and i else 0.0)    # the next step after its edge starts
            vals = []
            for c in range(NCH):
                v = level(c, benchrun.stair_address(c, i, taps))
                if settle:
                    v += settle[0] * np.exp(-(t - i * hold) / settle[1])
                vals.append(v)
            rows.append((t, *vals, 1e-4))
    if drop_tail:
        rows = rows[:-3]
    return "# stair\n" + "\n".join(" ".join(f"{x:.15e}" for x in r) for r in rows) + "\n"


def test_parse_stair_maps_positions_to_each_channels_address():
    taps, hold = 16, 7e-9
    text = _stair_wave(taps, hold, lambda c, a: 0.01 * a + 1e-4 * c)
    vc, i_a, settle = benchrun.parse_stair(text, taps, hold)
    for c in range(NCH):
        assert np.allclose(vc[c], 0.01 * np.arange(taps) + 1e-4 * c, atol=1e-12)
    assert np.allclose(i_a, 1e-4) and np.max(np.abs(settle)) < 1e-12


def test_parse_stair_refusals():
    taps, hold = 16, 7e-9
    good = _stair_wave(taps, hold, lambda c, a: 0.01 * a)
    with pytest.raises(benchrun.BenchError, match="does not cover"):
        benchrun.parse_stair(_stair_wave(taps, hold, lambda c, a: 0.01 * a, drop_tail=True), taps, hold)
    with pytest.raises(benchrun.BenchError, match="unparsable"):
        benchrun.parse_stair(good.replace("e-04", "e-04x", 1), taps, hold)
    lines = good.splitlines()
    with pytest.raises(benchrun.BenchError, match="does not increase"):
        benchrun.parse_stair("\n".join(lines[:5] + [lines[3]] + lines[5:]), taps, hold)
    with pytest.raises(benchrun.BenchError, match="values, expected"):
        benchrun.parse_stair("\n".join(lines[:4] + [lines[4] + " 0.1"] + lines[5:]), taps, hold)
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_stair("", taps, hold)


def test_parse_stair_sees_a_step_that_has_not_settled():
    taps, hold = 16, 7e-9
    text = _stair_wave(taps, hold, lambda c, a: 0.01 * a, settle=(1e-3, 1.5e-9))
    vc, _i, settle = benchrun.parse_stair(text, taps, hold)
    left = 1e-3 * np.exp(-hold / 1.5e-9)
    assert np.allclose(vc[0], 0.01 * np.arange(taps) + left, atol=1e-9)
    assert measure.worst_abs(settle) > 1e-6


def _levels(taps, dv=0.0, at=(1, 5)):
    vc = np.tile(np.linspace(0.0, 0.2, taps), (NCH, 1))
    vc[at] += dv
    return vc


@pytest.mark.parametrize("at", [(1, 5), (3, 0), (0, 15), (2, 15)])
@pytest.mark.parametrize("sign", [1, -1])
def test_stair_second_reader_0p01_lsb_each_address_and_end(at, sign):
    taps = 16
    q = 0.2 / (taps - 1)
    taps_dc = np.linspace(0.0, 0.2, taps)
    out_dc = [0.0, 0.0, 0.2, 0.2]               # channels 0, 1 on tap 0, 2, 3 on tap N-1
    for frac, ok in ((0.0099, True), (0.0101, False)):
        vc = _levels(taps, sign * frac * q, at)
        r = benchrun.stair_second_reader(vc, taps_dc, out_dc)
        assert r["ok"] is ok, (at, sign, frac, r)
        if not ok:
            assert (r["at"]["channel"], r["at"]["address"]) == at


def test_stair_second_reader_takes_the_ends_from_the_channels_sitting_on_them():
    taps = 16
    taps_dc = np.linspace(0.0, 0.2, taps)
    taps_dc[-1] += 1e-3            # the port behind the rail's wiring: never read for the end
    vc = _levels(taps)
    assert benchrun.stair_second_reader(vc, taps_dc, [0.0, 0.0, 0.2, 0.2])["ok"]
    assert not benchrun.stair_second_reader(vc, taps_dc, [0.0, 0.0, 0.2 + 1e-3, 0.2 + 1e-3])["ok"]


# =============================================================================================
# 4. the hold: choice rule, the committed measurements and the table the benches use
# =============================================================================================

def test_choose_takes_the_shortest_hold_within_budget_in_every_case():
    b = 7.8e-6
    cases = [("schematic", "tt"), ("schematic", "ss")]
    res = {("schematic", "tt", 5.0): 1e-6, ("schematic", "ss", 5.0): 8e-6,
           ("schematic", "tt", 7.0): 1e-6, ("schematic", "ss", 7.0): 7e-6,
           ("schematic", "tt", 10.0): 1e-6, ("schematic", "ss", 10.0): 1e-6}
    assert stairhold.choose(res, b, [10.0, 5.0, 7.0], cases) == 7.0
    res2 = dict(res)
    del res2[("schematic", "ss", 7.0)]                       # a case with no error: not chosen
    assert stairhold.choose(res2, b, [5.0, 7.0, 10.0], cases) == 10.0
    assert stairhold.choose({k: 1e-3 for k in res}, b, [5.0, 7.0, 10.0], cases) is None


@pytest.mark.parametrize("arch,taps", sorted(benchrun.STAIR_HOLD_S))
def test_each_hold_the_benches_use_is_its_committed_measurements_choice(arch, taps):
    p = Path(ROOT) / "reports" / f"stair_hold_{arch}_{taps}.json"
    rec = json.loads(need(str(p)) and p.read_text())
    assert rec["taps"] == taps and (rec["arch"] or "binary") == arch
    assert rec["ok"] is True and rec["budget_v"] == benchrun.STAIR_BUDGET_V
    assert rec["chosen_hold_ns"] == pytest.approx(benchrun.STAIR_HOLD_S[(arch, taps)] * 1e9)
    assert set(rec["corners"]) == set(SPEC["corners"])
    chosen = [r for r in rec["runs"] if r["hold_ns"] == rec["chosen_hold_ns"]]
    assert chosen and all(r["error_v"] is not None and r["error_v"] <= benchrun.STAIR_BUDGET_V for r in chosen)
    shorter = [r for r in rec["runs"] if r["hold_ns"] < rec["chosen_hold_ns"]]
    # a shorter hold measured is over the budget in some case (else it would have been chosen)
    for h in sorted({r["hold_ns"] for r in shorter}):
        assert any(r["error_v"] is None or r["error_v"] > benchrun.STAIR_BUDGET_V
                   for r in shorter if r["hold_ns"] == h), h


def test_a_design_without_a_measured_hold_is_refused(monkeypatch):
    # the binary design at 64 taps has no measured hold (README: `make TAPS=64` stops at the bench)
    with pytest.raises(benchrun.BenchError, match="no staircase hold"):
        benchrun.stair_setting(design.build(64))
    # and a measured design whose entry is taken out of the table is refused too
    d = design.build(16)
    assert benchrun.stair_setting(d)["hold_s"] == benchrun.STAIR_HOLD_S[("binary", 16)]
    monkeypatch.delitem(benchrun.STAIR_HOLD_S, ("binary", 16))
    with pytest.raises(benchrun.BenchError, match="no staircase hold"):
        benchrun.stair_setting(d)


def test_benchmark_levers_are_never_a_setting_of_the_flow():
    with pytest.raises(benchrun.BenchError):
        benchrun.plan(SPEC, ["schematic"], benches=("kickback",), setting="lever_klu")
    assert set(kickback.LEVERS).isdisjoint(kickback.SETTINGS)
    assert kickback.setting_of({"setting": "lever_klu"})[1]["klu"] is True


# =============================================================================================
# 5. the one-sample command's rows
# =============================================================================================

def _bench_json(folder, name, fig, status="ok"):
    (folder / "results").mkdir(parents=True, exist_ok=True)
    (folder / "results" / f"{name}.json").write_text(json.dumps({"runs": [
        {"name": name, "status": status, "figures": fig, "reason": "x"}]}))


def _sample_tree(tmp_path, recovery=5.0, recovered=True, dnl=0.01, area=0.04):
    w = tmp_path / "w"
    _bench_json(w, "bench", {"dnl_lsb": dnl, "inl_lsb": 0.02, "current_ua": 170.0})
    _bench_json(w, "kickback", {"recovery_ns": recovery, "recovered": recovered})
    _bench_json(w, "c2c", {"c2c_lsb": 0.01})
    a = tmp_path / "area.json"
    a.write_text(json.dumps({"area_mm2": area}))
    return w, a


def test_sample_rows_pass_fail_and_not_run(tmp_path):
    w, a = _sample_tree(tmp_path)
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, a)}
    assert [rows[k]["verdict"] for k in sample.ROWS] == ["PASS"] * 6
    w, a = _sample_tree(tmp_path, recovery=8.01, dnl=0.2501, area=0.0501)
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, a)}
    assert rows["recovery"]["verdict"] == rows["dnl"]["verdict"] == rows["area"]["verdict"] == "FAIL"
    w, a = _sample_tree(tmp_path, recovery=11.76, recovered=False)
    assert {r["row"]: r for r in sample.rows_of(w, SPEC, a)}["recovery"]["verdict"] == "FAIL"
    w, a = _sample_tree(tmp_path)
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, tmp_path / "nothing.json")}
    assert rows["area"]["verdict"] == "NOT RUN" and rows["area"]["value"] is None
    (w / "results" / "c2c.json").unlink()
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, a)}
    assert rows["c2c"]["verdict"] == "NOT RUN"
    _bench_json(w, "bench", {"dnl_lsb": 0.01}, status="fail")
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, a)}
    assert rows["dnl"]["verdict"] == rows["inl"]["verdict"] == rows["current"]["verdict"] == "FAIL"
    # a failed run whose reason holds the words "no such" or "missing" is still FAIL, never NOT RUN
    (w / "results" / "bench.json").write_text(json.dumps({"runs": [
        {"name": "bench", "status": "fail", "reason": "ngspice printed: no such file, netlist missing"}]}))
    rows = {r["row"]: r for r in sample.rows_of(w, SPEC, a)}
    assert rows["dnl"]["verdict"] == "FAIL"
    _bench_json(w, "bench", {"inl_lsb": 0.02, "current_ua": 170.0})          # an ok run without its DNL
    assert {r["row"]: r for r in sample.rows_of(w, SPEC, a)}["dnl"]["verdict"] == "FAIL"
    a.write_text("{garbled")
    assert {r["row"]: r for r in sample.rows_of(w, SPEC, a)}["area"]["verdict"] == "FAIL"


def test_tapdc_record_needs_every_corner_ok(tmp_path):
    out = tmp_path / "ladder256"
    runs = [{"name": f"tapdc_schematic_{c}_1.08", "corner": c, "sample": None, "netlist": "schematic",
             "supply_v": 1.08, "status": "ok", "seconds": 600.0, "figures": {},
             "second_reader": {"ok": True, "worst_diff_v": 1e-6, "tolerance_v": 7.8e-6},
             "staircase": {"hold_s": 7e-9}} for c in SPEC["corners"]]
    _write(out, "bench.json", runs, {"taps": 256})
    assert sample.tapdc_record(out, SPEC, 1.08)["ok"] is True
    for i in range(3):
        bad = copy.deepcopy(runs)
        bad[i]["second_reader"]["ok"] = False
        _write(out, "bench.json", bad)
        assert sample.tapdc_record(out, SPEC, 1.08)["ok"] is False
    _write(out, "bench.json", runs[:2])
    assert sample.tapdc_record(out, SPEC, 1.08)["ok"] is False


# =============================================================================================
# 6. ngspice: the flow's 16-tap accuracy checks, the staircase against the sweep at 64 taps,
#    and a hold that is too short
# =============================================================================================

def test_flow_16_tap_accuracy_checks_cover_every_corner_supply_and_netlist():
    res = json.loads(open(need(os.path.join(BUILD16, "results", "accuracy.json"))).read())
    assert res["ok"] is True, [p for p in res["pairs"] if not p["ok"]][:3]
    want = {(nl, c, float(s)) for nl in ("schematic", "extracted") for c in SPEC["corners"] for s in SPEC["supplies_v"]}
    for bench in accuracy.BENCHES:
        got = {(p["netlist"], p["corner"], p["supply_v"]) for p in res["pairs"] if p["bench"] == bench}
        assert got == want, bench


def _compile64(tmp_path, src=ROOT):
    out = tmp_path / "ladder64"
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "64", "--arch", "tree2", "--no-layout",
                        "--out", str(out)], cwd=src, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return out


def _tapdc(out, setting, src=ROOT, jobs=2):
    return subprocess.run([sys.executable, "-m", "ladder.benchrun", "--out", str(out), "--netlist", "schematic",
                           "--bench", "tapdc", "--corners", "tt", "--supplies", "1.08", "--no-mc", "--setting",
                           setting, "--jobs", str(jobs), "--timeout", "1800"], cwd=src, capture_output=True, text=True)


def test_staircase_matches_the_dc_sweep_at_every_address_at_64_taps(tmp_path):
    out = _compile64(tmp_path)
    for setting in ("fast", "reference"):
        p = _tapdc(out, setting)
        assert p.returncode == 0, p.stdout[-1500:] + p.stderr[-1500:]
    res = accuracy.judge(out, ["tapdc"])
    assert len(res["pairs"]) == 1 and res["ok"], res
    t = res["pairs"][0]["terms"]["levels"]
    assert t["worst_v"] <= accuracy.STAIR_TOL_V


def test_a_hold_too_short_fails_the_staircase(tmp_path):
    """A copy with the chosen design's 64-tap hold cut to a tenth (tests/patches/stair_hold_short.patch):
    its staircase must fail the second reader (a step not settled)."""
    import test_faults
    src = test_faults.source_copy(tmp_path, "stair_hold_short.patch")
    out = _compile64(tmp_path, src)
    p = _tapdc(out, "fast", src)
    assert p.returncode == 1, p.stdout[-1500:] + p.stderr[-1500:]
    r = json.loads((out / "results" / "bench.json").read_text())["runs"][0]
    assert r["status"] == "fail" and "not settled" in r["reason"], r.get("reason")
    assert r["staircase"]["hold_s"] < benchrun.STAIR_HOLD_S[("tree2", 64)]


# =============================================================================================
# 7. the committed 256-tap records
# =============================================================================================

def test_256_tap_accuracy_record_holds_every_corner_and_supply():
    rec = json.loads(open(need(os.path.join(ROOT, "reports", "accuracy_256.json"))).read())
    assert rec["ok"] is True and not rec["errors"]
    want = {("schematic", c, float(s)) for c in SPEC["corners"] for s in SPEC["supplies_v"]}
    for bench in ("kickback", "c2c"):
        assert {(p["netlist"], p["corner"], p["supply_v"]) for p in rec["pairs"] if p["bench"] == bench} == want


def test_256_tap_record_holds_the_rows_from_the_delivered_levels_at_every_corner():
    t = json.loads(open(need(os.path.join(ROOT, "reports", "tapdc256.json"))).read())
    assert t["ok"] is True and t["taps"] == 256 and set(t["corners"]) == set(SPEC["corners"])
    rows = json.loads(open(os.path.join(ROOT, "reports", "tree2_256_rows.json")).read())["rows"]
    for c in SPEC["corners"]:
        assert rows[c]["dnl_inl_source"].startswith("tapdc staircase"), rows[c]["dnl_inl_source"]
        f = t["corners"][c]["figures"]
        assert rows[c]["dnl_lsb"] == f["dnl_lsb"] and rows[c]["current_ua"] == f["current_ua"]
    rec = json.loads(open(os.path.join(ROOT, "reports", "ladder256_rows.json")).read())
    for row in ("dnl", "inl", "current"):
        r = next(x for x in rec["rows"] if x["row"] == row)
        assert r["worst"] is not None and r["failed"] == 0, r


# =============================================================================================
# 8. worst values on unequal inputs, both orders; the staircase deck's corners from the spec
# =============================================================================================

@pytest.mark.parametrize("first,second", [(1.015, 1.03), (1.03, 1.015)])
def test_time_term_worst_is_the_largest_relative_difference_in_either_order(first, second):
    ref = _kick_rec(setting="reference")
    fast = _kick_rec(times=(0, "out", first))
    fast["event_recovery"][3]["tap_ns"] *= second
    t = accuracy.time_term(fast, ref)
    assert t["worst_rel"] == pytest.approx(max(first, second) - 1, rel=1e-6)
    assert t["at"] == ("e0 out" if first > second else "e3 tap")
    assert t["ok"] is False


@pytest.mark.parametrize("a,b", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_stair_second_reader_worst_is_the_largest_in_either_order(a, b):
    taps = 16
    vc = _levels(taps)
    vc[0, 4] += a
    vc[3, 9] -= b
    r = benchrun.stair_second_reader(vc, np.linspace(0.0, 0.2, taps), [0.0, 0.0, 0.2, 0.2])
    assert r["worst_diff_v"] == pytest.approx(max(a, b), rel=1e-6)
    assert (r["at"]["channel"], r["at"]["address"]) == ((0, 4) if a > b else (3, 9))


@pytest.mark.parametrize("a,b", [(3e-6, 4.5e-6), (4.5e-6, 3e-6)])
def test_stair_term_worst_is_the_largest_in_either_order(a, b):
    f = _stair_rec(dv=a, at=(0, 3))
    f["taps_v"]["OUT1"][7] -= b
    t = accuracy.stair_term(f, _stair_rec(setting="reference"))
    assert t["worst_v"] == pytest.approx(max(a, b), rel=1e-6)
    assert t["at"] == ("OUT0 address 3" if a > b else "OUT1 address 7")


@pytest.mark.parametrize("corner", sorted(SPEC["corners"]))
@pytest.mark.parametrize("supply", SPEC["supplies_v"])
def test_staircase_deck_takes_corner_pair_supply_span_and_temperature_from_the_spec(corner, supply):
    d = design.build(16)
    run = benchrun.plan(SPEC, ["schematic"], benches=("tapdc",), corners=[corner], supplies=[supply],
                        mc_on=False)[0]
    deck = benchrun.fill((Path(ROOT) / "benches" / "tapdc_stair.spice").read_text(),
                         benchrun.stair_values(run, d, "x.spice", ""))
    lines = deck.splitlines()
    c = SPEC["corners"][corner]
    assert f".lib cornerMOSlv.lib {c['mos']}" in lines and f".lib cornerRES.lib {c['res']}" in lines
    assert f".temp {SPEC['temperature_c']:g}" in lines
    assert f"VDD   vdd   0 {supply:g}" in lines
    vn, vp = benchrun.reference(SPEC, supply)
    assert f"VREFP vrefp 0 {vp:.9g}" in lines and f"VREFN vrefn 0 {vn:.9g}" in lines
    hold = benchrun.STAIR_HOLD_S[("binary", 16)]
    tran = [ln for ln in lines if ln.startswith("tran ")][0].split()
    assert float(tran[2]) == pytest.approx(16 * hold) and float(tran[4]) == pytest.approx(benchrun.STAIR["tmax_s"])
    assert ".options klu method=gear trtol=50" in lines


def test_benchmark_record_ratios_and_report():
    """reports/bench_speed.json (make bench-speed): each ratio is reference / fast (a swap would
    put it under 1 here), the sample is the sum of the three benches, the estimate of the sweep is
    its measured addresses scaled to N-1, and the committed report is this record rendered."""
    from ladder import benchspeed
    rec = json.loads(open(need(os.path.join(ROOT, "reports", "bench_speed.json"))).read())
    t = rec["table"]
    for b in ("tapdc", "kickback", "c2c", "sample"):
        assert t[b]["ratio"] == pytest.approx(t[b]["reference_s"] / t[b]["fast_s"]) and t[b]["ratio"] > 1, b
    for side in ("reference_s", "fast_s"):
        assert t["sample"][side] == pytest.approx(sum(t[b][side] for b in ("tapdc", "kickback", "c2c")))
    sw = next(r for r in rec["runs"] if r["bench"] == "tapdc" and r["setting"] == "reference")
    assert sw["status"] == "ok" and sw["addresses"] == rec["sweep_addresses"]
    assert t["tapdc"]["reference_s"] == pytest.approx(sw["seconds"] / sw["addresses"] * (rec["taps"] - 1))
    assert all(r["status"] == "ok" for r in rec["runs"])
    fast = next(r for r in rec["runs"] if r["bench"] == "kickback" and r["setting"] == "fast")
    assert fast["against_reference"]["worst_node_v"] <= accuracy.NODE_TOL_V
    assert open(os.path.join(ROOT, "reports", "bench_speed.md")).read() == benchspeed.render(rec)
