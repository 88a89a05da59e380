"""Gates of ladder.benchrun (ports, template, Monte Carlo check, a run that cannot run),
ladder.pex's DC comparison (judge_dc) and ladder.unmet's command line (exit status, sign-off
results, sections, review items): each limit just inside and just past, each worst pick on
unequal inputs in both orders."""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
import yaml

from conftest import ROOT
from ladder import benchrun, design, pex, unmet
from test_unmet import tree   # a copy of spec/ and an empty build/ to plant results in

# ==== benchrun =================================================================================

D16 = design.build(16)


def subckt(ports, cell="ladder16"):
    """A .subckt with its ports over continuation lines, and one body line."""
    head = [f".subckt {cell} " + " ".join(ports[:5])] + ["+ " + " ".join(ports[i:i + 5])
                                                          for i in range(5, len(ports), 5)]
    return "\n".join(["* test netlist"] + head + ["R1 VREFP VREFN 1k", f".ends {cell}"]) + "\n"


def test_check_ports_accepts_the_designs_ports():
    benchrun.check_ports(subckt(D16.ports), D16, "t")        # no error


def test_check_ports_refuses_a_netlist_without_the_subckt():
    with pytest.raises(benchrun.BenchError, match=r"no \.subckt ladder16"):
        benchrun.check_ports(subckt(D16.ports, cell="other"), D16, "t")
    with pytest.raises(benchrun.BenchError, match=r"no \.subckt ladder16"):
        benchrun.check_ports("* nothing here\n", D16, "t")


@pytest.mark.parametrize("how", ["reversed", "swap_two", "one_missing", "one_extra"])
def test_check_ports_refuses_other_ports(how):
    p = list(D16.ports)
    if how == "reversed":
        p = p[::-1]
    elif how == "swap_two":
        p[2], p[3] = p[3], p[2]
    elif how == "one_missing":
        p = p[:-1]
    else:
        p = p + ["EXTRA"]
    with pytest.raises(benchrun.BenchError, match="differ from the design"):
        benchrun.check_ports(subckt(p), D16, "t")


def test_fill_refuses_a_placeholder_without_a_value_and_a_value_without_a_placeholder():
    tpl = "a {{FOO}} b {{BAR_X}}\n"
    assert benchrun.fill(tpl, {"FOO": 1, "BAR_X": "z"}) == "a 1 b z\n"
    with pytest.raises(benchrun.BenchError, match="BAR_X"):
        benchrun.fill(tpl, {"FOO": 1})
    with pytest.raises(benchrun.BenchError, match="BAZ"):
        benchrun.fill(tpl, {"FOO": 1, "BAR_X": 2, "BAZ": 3})


SPEC = benchrun.load_spec()
MC = SPEC["monte_carlo"]["ci"]
BASE = np.tile(np.linspace(0.0, 1.08, 16), (benchrun.NCH, 1))


def taps(changes=()):
    """BASE with {(channel, tap): +volts} added."""
    a = BASE.copy()
    for (c, k), dv in dict(changes).items():
        a[c, k] += dv
    return a


def rec(arr, sample=None, status="ok", netlist=None):
    return dict(netlist=netlist or ("sample" if sample is not None else MC["netlist"]), sample=sample,
                corner=MC["corner"], supply_v=float(MC["supply_v"]), status=status,
                taps_v={f"OUT{c}": arr[c].tolist() for c in range(benchrun.NCH)})


NOMINAL = taps({(3, 12): 50e-6})


def test_mc_identical_samples_fail():
    s = taps({(0, 3): 10e-6})
    chk = benchrun.mc_check([rec(NOMINAL), rec(s, 0), rec(s.copy(), 1)], SPEC)
    assert chk["run"] is True and chk["pass"] is False
    assert chk["max_abs_dv_v"]["s0-s1"] == 0.0


def test_mc_a_sample_equal_to_the_nominal_run_fails():
    # the samples differ from each other; s0 is the nominal run itself (no mismatch applied)
    chk = benchrun.mc_check([rec(NOMINAL), rec(NOMINAL.copy(), 0), rec(taps({(1, 4): 10e-6}), 1)], SPEC)
    assert chk["max_abs_dv_v"]["s0-s1"] > 1e-6
    assert chk["max_abs_dv_v"]["s0-nominal"] == 0.0
    assert chk["pass"] is False


def test_mc_differing_samples_pass():
    recs = [rec(NOMINAL), rec(taps({(0, 3): 10e-6}), 0), rec(taps({(2, 5): -10e-6}), 1)]
    chk = benchrun.mc_check(recs, SPEC)
    assert chk["run"] is True and chk["pass"] is True
    assert set(chk["max_abs_dv_v"]) == {"s0-s1", "s0-nominal", "s1-nominal"}


@pytest.mark.parametrize("delta,ok", [(1.001e-6, True), (0.999e-6, False), (-1.001e-6, True), (-0.999e-6, False)])
def test_mc_threshold_just_inside_and_past_between_samples(delta, ok):
    recs = [rec(NOMINAL), rec(BASE, 0), rec(taps({(2, 7): delta}), 1)]
    assert benchrun.mc_check(recs, SPEC)["pass"] is ok


@pytest.mark.parametrize("delta,ok", [(1.001e-6, True), (0.999e-6, False), (-1.001e-6, True), (-0.999e-6, False)])
def test_mc_threshold_just_inside_and_past_against_the_nominal(delta, ok):
    nom = taps({(1, 9): delta})          # s0 = BASE; s1 far from both
    recs = [rec(nom), rec(BASE, 0), rec(taps({(0, 1): 30e-6}), 1)]
    assert benchrun.mc_check(recs, SPEC)["pass"] is ok


@pytest.mark.parametrize("a_first", [True, False])
@pytest.mark.parametrize("recs_reversed", [False, True])
def test_mc_max_abs_dv_is_the_greatest_difference_in_both_orders(a_first, recs_reversed):
    a = BASE
    b = taps({(0, 2): 3e-6, (1, 9): -7e-6})
    s0, s1 = (a, b) if a_first else (b, a)
    recs = [rec(NOMINAL), rec(s0, 0), rec(s1, 1)]
    if recs_reversed:
        recs = recs[::-1]
    chk = benchrun.mc_check(recs, SPEC)
    assert chk["max_abs_dv_v"]["s0-s1"] == pytest.approx(7e-6, abs=1e-12)
    assert chk["max_abs_dv_v"]["s0-nominal"] == pytest.approx(float(np.max(np.abs(s0 - NOMINAL))), abs=1e-12)
    assert chk["max_abs_dv_v"]["s0-nominal"] == pytest.approx(50e-6, abs=1e-12)


def test_mc_a_failed_sample_fails():
    recs = [rec(NOMINAL), rec(taps({(0, 3): 10e-6}), 0), rec(BASE, 1, status="fail")]
    chk = benchrun.mc_check(recs, SPEC)
    assert chk["pass"] is False


def test_mc_without_a_nominal_run_fails():
    # the sample-vs-nominal comparison cannot be made: the check fails, never skips it
    for nom in ([], [rec(NOMINAL, status="fail")]):
        chk = benchrun.mc_check(nom + [rec(taps({(0, 3): 10e-6}), 0), rec(taps({(2, 5): -10e-6}), 1)], SPEC)
        assert chk["pass"] is False, chk


def test_benchrun_missing_extracted_netlist_is_not_run_and_fails(tmp_path):
    out = tmp_path / "ladder16"
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--out", str(out), "--no-layout"],
                       cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr[-2000:]
    assert (out / "ladder16.sim.spice").is_file() and not (out / "pex").exists()
    p = subprocess.run([sys.executable, "-m", "ladder.benchrun", "--out", str(out), "--netlist", "extracted",
                        "--jobs", "1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert p.returncode == 1, (p.returncode, p.stdout[-2000:], p.stderr[-2000:])
    assert "NOT RUN" in p.stderr
    b = json.load(open(out / "results" / "bench.json"))
    assert b["ok"] is False and b["failed"] == []
    runs = b["runs"]
    assert len(runs) == len(SPEC["corners"]) * len(SPEC["supplies_v"])
    missing = os.path.join("pex", "ladder16.pex.spice")
    for r in runs:
        assert r["status"] == "not run", r
        assert "missing" in r["reason"] and missing in r["reason"], r
        assert "figures" not in r
    assert sorted(b["not_run"]) == sorted(r["name"] for r in runs)
    assert b["netlists"]["extracted"]["status"] == "not run"


# ==== pex: the DC comparison's judgement ======================================================

def judge(dv=None, di=None, tol_mv=5.0, tol_pct=2.0, i_ref=1e-4):
    """judge_dc on voltages {node: V difference} around 0.5 V and currents {source: relative
    difference} around i_ref (signed)."""
    s, e = {}, {}
    for n, d in (dv or {}).items():
        s[("V", n)], e[("V", n)] = 0.5, 0.5 + d
    for n, r in (di or {}).items():
        ref = i_ref[n] if isinstance(i_ref, dict) else i_ref
        s[("I", n)], e[("I", n)] = ref, ref * (1.0 + r)
    return pex.judge_dc(s, e, tol_mv, tol_pct)


@pytest.mark.parametrize("mv,ok", [(4.999, True), (5.001, False), (-4.999, True), (-5.001, False)])
def test_dc_voltage_just_inside_and_past(mv, ok):
    out, bad = judge({"i0_out0": mv * 1e-3, "i0_out1": 0.0})
    assert (bad == []) is ok, bad
    assert out["max_abs_dv_mv"] == pytest.approx(abs(mv), abs=1e-6)
    assert out["worst_v_node"] == "i0_out0"
    if not ok:
        assert bad == [f"DC: i0_out0 differs by {mv:.3f} mV (limit 5.0 mV)"]


@pytest.mark.parametrize("iref", [1e-4, -1e-4])
@pytest.mark.parametrize("pct,ok", [(1.999, True), (2.001, False), (-1.999, True), (-2.001, False)])
def test_dc_current_just_inside_and_past(pct, ok, iref):
    out, bad = judge({"i0_out0": 0.0}, {"v0_vrefp": pct / 100}, i_ref=iref)
    assert (bad == []) is ok, bad
    assert out["max_abs_di_pct"] == pytest.approx(abs(pct), abs=1e-6)
    if not ok:
        assert bad == [f"DC: current of v0_vrefp differs by {pct:.3f} % (limit 2.0 %)"]


@pytest.mark.parametrize("ref,counted", [(0.999e-6, False), (-0.999e-6, False), (1e-6, True), (-1e-6, True)])
def test_dc_currents_below_1ua_are_left_out_of_the_percent_check(ref, counted):
    # a 50 % change: fails if the current is counted, ignored (leakage) if it is below 1 uA
    out, bad = judge({"i0_out0": 0.0}, {"v0_sel0_0": 0.5}, i_ref=ref)
    assert out["n_currents"] == (1 if counted else 0)
    assert out["worst_i_source"] == ("v0_sel0_0" if counted else None)
    assert (bad != []) is counted, bad


def test_dc_one_node_failing_among_passing_ones_is_caught():
    dv = {f"i{k}_out{c}": 1e-3 * (1 if (k + c) % 2 else -1) for k in range(4) for c in range(4)}
    dv["i2_out3"] = -6e-3
    di = {f"v{k}_vrefp": 0.005 for k in range(4)}
    di["v1_vrefn"] = -0.025
    out, bad = judge(dv, di)
    assert out["worst_v_node"] == "i2_out3" and out["worst_i_source"] == "v1_vrefn"
    assert len(bad) == 2 and "i2_out3" in bad[0] and "v1_vrefn" in bad[1]
    assert out["n_voltages"] == 16 and out["n_currents"] == 5


def test_dc_nothing_measured_fails():
    with pytest.raises(pex.PexError):
        pex.judge_dc({}, {}, 5.0, 2.0)
    # only leakage currents (below 1 uA) and no voltage: nothing was compared
    out, bad = judge(None, {"v0_sel0_0": 0.0}, i_ref=1e-9)
    assert bad == ["DC: nothing measured"]


def test_dc_different_measured_sets_raise():
    s = {("V", "a"): 0.5, ("V", "b"): 0.6}
    with pytest.raises(pex.PexError, match="different things"):
        pex.judge_dc(s, {("V", "a"): 0.5}, 5.0, 2.0)
    with pytest.raises(pex.PexError, match="different things"):
        pex.judge_dc(s, {("V", "a"): 0.5, ("V", "c"): 0.6}, 5.0, 2.0)
    with pytest.raises(pex.PexError, match="different things"):
        pex.judge_dc(s, {("V", "a"): 0.5, ("I", "b"): 0.6}, 5.0, 2.0)


@pytest.mark.parametrize("bad_value", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("kind", ["V", "I"])
@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_dc_non_finite_value_fails(bad_value, kind, side):
    s = {("V", "a"): 0.5, ("V", "b"): 0.6, ("I", "v0_vrefp"): 1e-4}
    e = dict(s)
    k = ("V", "b") if kind == "V" else ("I", "v0_vrefp")
    (s if side == "schematic" else e)[k] = bad_value
    with pytest.raises(pex.PexError, match="non-finite"):
        pex.judge_dc(s, e, 5.0, 2.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_dc_worst_voltage_node_in_both_orders(order):
    vals = {"a": 1e-3, "b": -3e-3}
    out, bad = judge({n: vals[n] for n in order})
    assert out["worst_v_node"] == "b" and out["max_abs_dv_mv"] == pytest.approx(3.0)
    assert bad == []
    vals = {"a": 1e-3, "b": -6e-3}      # the failure names the worst node, with its sign
    out, bad = judge({n: vals[n] for n in order})
    assert bad == ["DC: b differs by -6.000 mV (limit 5.0 mV)"]


@pytest.mark.parametrize("order", [("x", "y"), ("y", "x")])
def test_dc_worst_current_source_in_both_orders(order):
    vals = {"x": 0.005, "y": -0.015}
    out, bad = judge({"n": 0.0}, {n: vals[n] for n in order})
    assert out["worst_i_source"] == "y" and out["max_abs_di_pct"] == pytest.approx(1.5)
    assert bad == []
    vals = {"x": 0.005, "y": -0.025}
    out, bad = judge({"n": 0.0}, {n: vals[n] for n in order})
    assert bad == ["DC: current of y differs by -2.500 % (limit 2.0 %)"]


def test_dc_figures_and_fields_kept():
    out, _ = judge({"a": 1e-3}, {"v": 0.001})
    assert set(out) == {"n_voltages", "n_currents", "max_abs_dv_mv", "worst_v_node", "max_abs_di_pct",
                        "worst_i_source", "tol_mv", "tol_pct", "values"}
    assert out["values"] == [dict(kind="I", name="v", schematic=1e-4, extracted=1e-4 * 1.001),
                             dict(kind="V", name="a", schematic=0.5, extracted=0.501)]


# ==== unmet: command line, sign-off results, sections ==========================================

GOOD = {"drc": {"violations": 0}, "drc_wrap": {"violations": 0}, "lvs": {"match": True},
        "lvs_wrap": {"match": True}, "lef_check": {"ok": True, "pins": {"ok": True}}, "pex": {"ok": True}, "bench": {"ok": True},
        "kickback": {"ok": True}, "c2c": {"ok": True}, "accuracy": {"ok": True},
        "speccheck": {"ok": True, "entries": []}}
BAD = {"drc": ({"violations": 1}, "drc: 1 violations"),
       "drc_wrap": ({"violations": 1}, "drc_wrap: 1 violations"),
       "lvs": ({"match": False}, "lvs: no match"),
       "lvs_wrap": ({"match": False}, "lvs_wrap: no match"),
       "lef_check": ({"ok": False}, "lef_check: not ok"),
       "pex": ({"ok": False}, "pex: not ok"),
       "bench": ({"ok": False}, "bench: not ok"),
       "kickback": ({"ok": False}, "kickback: not ok"),
       "c2c": ({"ok": False}, "c2c: not ok"),
       "accuracy": ({"ok": False}, "accuracy: not ok"),
       "speccheck": ({"ok": False, "entries": []}, "speccheck: not ok")}


def results(root, files, taps=16):
    d = root / "build" / f"ladder{taps}" / "results"
    d.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (d / f"{name}.json").write_text(data if isinstance(data, str) else json.dumps(data))
    return d


def run_main(monkeypatch, capsys, root, build=None):
    monkeypatch.setattr(unmet, "ROOT", str(root))
    rc = unmet.main(["--build", str(build or root / "build")])
    o = capsys.readouterr()
    return rc, o.out, o.err


def items(out):
    """{id: (kind, text)} from the printed `  [kind] id: text` lines."""
    d = {}
    for ln in out.splitlines():
        if ln.startswith("  [") and "] " in ln:
            kind, rest = ln[3:].split("] ", 1)
            rid, txt = rest.split(": ", 1)
            d[rid] = (kind, txt)
    return d


def test_main_lists_unmet_items_and_exits_0(tmp_path, monkeypatch, capsys):
    root = tree(tmp_path, met={})
    rc, out, err = run_main(monkeypatch, capsys, root)
    assert rc == 0, err
    first = out.splitlines()[0]
    n = len([ln for ln in out.splitlines() if ln.startswith("  [")])
    assert first == f"== Unmet figures ({n}) ==" and n > 0
    it = items(out)
    assert it["dnl"][0] == "binding row" and it["size16"][0] == "size"
    assert "REGRESSION" not in out + err


def test_main_met_row_missed_is_a_regression_exit_1(tmp_path, monkeypatch, capsys):
    root = tree(tmp_path, met={"dnl": "make TAPS=256, seed 20261217"})
    rc, out, _ = run_main(monkeypatch, capsys, root)
    assert rc == 1 and "REGRESSION: binding row dnl" in out
    # just inside: the same met row, met now -> no regression, exit 0
    results(root, {"speccheck": {"ok": True, "entries": [
        dict(row="dnl", value=0.01, verdict="PASS", corner=c, netlist="schematic", supply=1.08, taps=256)
        for c in ("tt", "ss", "ff")]}}, taps=256)
    rc, out, _ = run_main(monkeypatch, capsys, root)
    assert rc == 0 and "REGRESSION" not in out and "dnl" not in items(out)


@pytest.mark.parametrize("name", ["ladder.yaml", "manifest.yaml", "met.yaml"])
def test_main_missing_spec_file_cannot_be_computed(tmp_path, monkeypatch, capsys, name):
    root = tree(tmp_path)
    (root / "spec" / name).unlink()
    rc, out, err = run_main(monkeypatch, capsys, root)
    assert rc == 1 and "CANNOT BE COMPUTED" in err and name in err
    assert "== Unmet figures" not in out


def test_main_unknown_check_kind_cannot_be_computed(tmp_path, monkeypatch, capsys):
    root = tree(tmp_path)
    man = yaml.safe_load((root / "spec" / "manifest.yaml").read_text())
    man["views"].append({"id": "odd", "what": "a view judged by no known check", "check": "nokind"})
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))
    rc, out, err = run_main(monkeypatch, capsys, root)
    assert rc == 1 and "CANNOT BE COMPUTED" in err and "nokind" in err
    assert "== Unmet figures" not in out


def test_main_unknown_manifest_section_cannot_be_computed(tmp_path, monkeypatch, capsys):
    # a misspelt section would drop its items from the list without a word: refused
    root = tree(tmp_path)
    man = yaml.safe_load((root / "spec" / "manifest.yaml").read_text())
    man["reviews"] = [{"id": "r1", "what": "x", "check": "review"}]
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))
    rc, _, err = run_main(monkeypatch, capsys, root)
    assert rc == 1 and "CANNOT BE COMPUTED" in err and "reviews" in err


def test_signoff_all_good_leaves_the_size_off_the_list(tmp_path, monkeypatch, capsys):
    root = tree(tmp_path)
    results(root, GOOD)
    u, _ = unmet.collect(str(root), str(root / "build"))
    assert "size16" not in [r for _, r, _ in u]
    rc, out, _ = run_main(monkeypatch, capsys, root)
    assert rc == 0 and "size16" not in items(out) and "size64" in items(out)


@pytest.mark.parametrize("name", list(BAD))
def test_signoff_one_result_failing_lists_the_size_with_its_reason(tmp_path, monkeypatch, capsys, name):
    root = tree(tmp_path)
    data, why = BAD[name]
    results(root, dict(GOOD, **{name: data}))
    u, _ = unmet.collect(str(root), str(root / "build"))
    got = {r: (k, t) for k, r, t in u}
    assert got["size16"][0] == "size" and got["size16"][1].endswith(": " + why), got["size16"]
    rc, out, _ = run_main(monkeypatch, capsys, root)
    assert rc == 0 and items(out)["size16"] == ("size", got["size16"][1])


@pytest.mark.parametrize("name", list(GOOD))
@pytest.mark.parametrize("how", ["missing", "garbled"])
def test_signoff_one_result_missing_or_garbled_lists_the_size(tmp_path, name, how):
    root = tree(tmp_path)
    files = dict(GOOD)
    if how == "missing":
        del files[name]
    else:
        files[name] = '{"ok": tr'
    results(root, files)
    u, _ = unmet.collect(str(root), str(root / "build"))
    t = {r: t for _, r, t in u}["size16"]
    assert t.endswith(f": no {name} result"), t


@pytest.mark.parametrize("name,data", [("drc", {"violations": None}), ("drc", {}), ("drc_wrap", {"violations": "0"}),
                                       ("lvs", {"match": "true"}), ("lvs_wrap", {}), ("lef_check", {"ok": 1}),
                                       ("pex", {"ok": 1}),
                                       ("bench", {}), ("kickback", {"ok": "true"}), ("c2c", {}),
                                       ("accuracy", {"ok": 1}), ("speccheck", {"ok": "yes"})])
def test_signoff_result_not_plainly_clean_fails(tmp_path, name, data):
    root = tree(tmp_path)
    results(root, dict(GOOD, **{name: data}))
    ok, why = unmet.signoff_ok(str(root / "build"), 16)
    assert ok is False and why.startswith(name + ":"), why


def test_review_items_listed_in_their_own_section_last(tmp_path, monkeypatch, capsys):
    root = tree(tmp_path)
    man = yaml.safe_load((root / "spec" / "manifest.yaml").read_text())
    man["review"] = [{"id": "rv_layout", "what": "layout reviewed by a second engineer", "check": "review"}]
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))
    u, reg = unmet.collect(str(root), str(root / "build"))
    assert ("review", "rv_layout", "layout reviewed by a second engineer: open (review)") in u
    assert reg == []
    rc, out, _ = run_main(monkeypatch, capsys, root)
    assert rc == 0
    lines = out.splitlines()
    n = len([ln for ln in lines if ln.startswith("  [")])
    assert lines[0] == f"== Unmet figures ({n}) =="
    assert "  [review] rv_layout: layout reviewed by a second engineer: open (review)" in lines
    heads = [ln for ln in lines if ln.startswith("-- ")]
    assert [h.split(" (")[0] for h in heads] == ["-- binding rows", "-- parts not built",
                                                 "-- faults not run here", "-- review"]
    # every item under its own heading, and each heading's count is its items'
    group = {"binding rows": {"binding row"}, "parts not built": {"size", "bench", "view", "cell", "stretch rows"},
             "faults not caught": {"fault"}, "faults not run here": {"fault not run"}, "review": {"review"}}
    cur, counts = None, {}
    for ln in lines[1:]:
        if ln.startswith("-- "):
            cur = ln[3:].split(" (")[0]
            counts[cur] = (int(ln.split("(")[1].split(")")[0]), 0)
        elif ln.startswith("  ["):
            kind = ln[3:].split("]")[0]
            assert kind in group[cur], (cur, ln)
            counts[cur] = (counts[cur][0], counts[cur][1] + 1)
    assert all(want == got for want, got in counts.values()), counts
    assert lines.index("-- review (1) --") == len(lines) - 2


def test_review_items_listed_in_manifest_order(tmp_path):
    root = tree(tmp_path)
    man = yaml.safe_load((root / "spec" / "manifest.yaml").read_text())
    man["review"] = [{"id": "rv1", "what": "first", "check": "review"},
                     {"id": "rv2", "what": "second", "check": "review"}]
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))
    u, _ = unmet.collect(str(root), str(root / "build"))
    assert [(k, r) for k, r, _ in u if k == "review"] == [("review", "rv1"), ("review", "rv2")]


def bentry(value, verdict, corner):
    e = dict(row="dnl", verdict=verdict, corner=corner, netlist="schematic", supply=1.08, taps=256)
    if value is not None:
        e["value"] = value
    return e


@pytest.mark.parametrize("rev", [False, True])
def test_binding_row_worst_is_a_measured_value_in_both_orders(tmp_path, rev):
    # speccheck leaves `value` out of an entry that measured nothing; the worst reported must be
    # the measured one whatever the order, and the row stays unmet
    root = tree(tmp_path)
    ent = [bentry(0.3, "FAIL", "ss"), bentry(0.1, "PASS", "tt"), bentry(None, "NOT RUN", "ff")]
    results(root, {"speccheck": {"ok": False, "entries": ent[::-1] if rev else ent}}, taps=256)
    u, _ = unmet.collect(str(root), str(root / "build"))
    t = {r: t for k, r, t in u if k == "binding row"}["dnl"]
    # FAIL and NOT RUN lines counted apart (a line not run is not a failure, nor a pass)
    assert "worst 0.3 (ss, schematic)" in t and "of 3 lines 1 fail, 1 not run" in t, t


@pytest.mark.parametrize("rev", [False, True])
def test_worst_entry_skips_unmeasured_in_both_orders_and_senses(rev):
    a, b, n = {"value": 0.1}, {"value": 0.3}, {"verdict": "NOT RUN"}
    es = [n, a, b] if not rev else [b, a, n]
    assert unmet.worst_entry(es, "max") is b
    assert unmet.worst_entry(es, "min") is a
    assert unmet.worst_entry([n], "max") is None


def test_binding_row_with_nothing_measured_says_so(tmp_path):
    root = tree(tmp_path)
    results(root, {"speccheck": {"ok": False, "entries": [bentry(None, "NOT RUN", c) for c in ("tt", "ss")]}},
            taps=256)
    u, _ = unmet.collect(str(root), str(root / "build"))
    t = {r: t for k, r, t in u if k == "binding row"}["dnl"]
    assert t.endswith("not measured (2 entries without a value)"), t


def repo_copy(tmp_path):
    """ladder/ and spec/ copied: the command runs on its own spec, not the checkout's."""
    root = tmp_path / "repo"
    shutil.copytree(os.path.join(ROOT, "ladder"), root / "ladder",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(os.path.join(ROOT, "spec"), root / "spec")
    (root / "spec" / "met.yaml").write_text(yaml.safe_dump({"met": {}}))
    (root / "build").mkdir()
    return root


def test_unmet_command_line_subprocess(tmp_path):
    root = repo_copy(tmp_path)
    cmd = [sys.executable, "-m", "ladder.unmet", "--build", str(root / "build")]
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    p = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("== Unmet figures (") and "  [binding row] dnl: " in p.stdout
    (root / "spec" / "met.yaml").write_text(yaml.safe_dump({"met": {"inl": "x"}}))
    p = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode == 1 and "REGRESSION: binding row inl" in p.stdout
    (root / "spec" / "manifest.yaml").unlink()
    p = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=120, env=env)
    assert p.returncode == 1 and "CANNOT BE COMPUTED" in p.stderr
