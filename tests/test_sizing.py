"""Sizing as code (ladder/sizing_rules.py): the sizes ladder/sizing.py holds are the rule's
choice, the rule's gates each fail just past their limit, the model's parts agree with
independent computations, and the model agrees with ngspice (ladder/sizing_check.py: the run
`make sizing-check` leaves in build/sizing_check/ladder64, and the 256-tap record of
`make tree2-256`)."""
import copy
import json
import math
import os

import numpy as np
import pytest
import yaml

from conftest import ROOT
from ladder import sizing, sizing_rules as S, sizing_check as K, measure, design, benchrun

SPEC = S.load_spec()
CHECK64 = os.path.join(ROOT, "build", "sizing_check", "ladder64", "check.json")
REC256 = os.path.join(ROOT, "reports", "tree2_256_rows.json")


@pytest.fixture(scope="module")
def ch():
    return S.Char()


@pytest.fixture(scope="module")
def foot():
    return S.load_footprints()


def chosen_family():
    c = sizing.TREE2_CHOSEN
    return ("near VSS 0.2 V", tuple(c["SPAN_V"]), "tree2", True, 0.0)


# ---- the sizes are the code's --------------------------------------------------------------

def test_sizing_py_holds_the_rules_choice(ch, foot):
    """Rerun the rule on the chosen family: the point it picks is the generated block's."""
    entries, th = S.search(ch, SPEC, foot, families=[chosen_family()])
    e = entries[0]
    assert e["why"] == [], e["why"]
    want = S.sizes_of(ch, e["cand"], th)
    got = dict(sizing.TREE2_CHOSEN)
    assert set(got) == set(want)
    for k, v in want.items():
        assert got[k] == pytest.approx(v) if not isinstance(v, tuple) else tuple(got[k]) == v, k


def test_report_names_the_chosen_design_and_its_command():
    text = open(os.path.join(ROOT, "reports", "sizing.md")).read()
    assert S.MADE_BY in text
    assert "**chosen**" in text
    js = json.load(open(os.path.join(ROOT, "reports", "sizing.json")))
    c = js["chosen"]
    t = sizing.TREE2_CHOSEN
    assert (c["rppd_w"], c["rppd_l"], c["rppd_m"], c["sw_w"]) == (t["RPPD_W"], t["RPPD_L"], t["RPPD_M"], t["SW1_W"])
    assert tuple(c["span"]) == tuple(t["SPAN_V"])
    # one line a family, at least four spans, three tree forms, both n/p rules, a decap family
    fams = [tuple(e["family"][:5]) if isinstance(e["family"], list) else e["family"] for e in js["entries"]]
    assert len({f[0] for f in fams}) >= 4
    assert {f[2] for f in fams} == {"binary", "tree2", "tree4"}
    assert {f[3] for f in fams} == {True, False}
    assert any(f[4] > 0 for f in fams)


def test_spec_span_is_the_chosen_span_at_every_supply():
    refs = benchrun.references(SPEC)
    for sup in SPEC["supplies_v"]:
        assert refs[float(sup)] == pytest.approx(tuple(sizing.TREE2_CHOSEN["SPAN_V"]))


def test_tree2_netlist_carries_the_sizes():
    d = design.build(256, arch="tree2")
    t = sizing.TREE2_CHOSEN
    rs = [x for x in d.devices if x.leaf == "rppd_segment"]
    assert len(rs) == 255 and all((x.w, x.l, x.m) == (t["RPPD_W"], t["RPPD_L"], t["RPPD_M"]) for x in rs)
    n1 = [x for x in d.devices if x.name.startswith("MTN1_")]
    p1 = [x for x in d.devices if x.name.startswith("MTP1_")]
    assert {x.w for x in n1} == {t["SW1_W"]} and {x.w for x in p1} == {t["SW_WMIN"]}   # all taps below 0.5 V


# ---- the rule: each gate just past its limit, a single corner failing ----------------------

def _pred(**over):
    q = dict(current_ua=120.0, r_seg=6.0, r_th_max=400.0, c2c_lsb=0.01, tdec_ns=0.06,
             recovery=dict(recovery_ns=5.0, recovered=True, left_lsb=0.0, event=0, term="out"))
    p = dict(cand="x", area_mm2=0.04, corners={k: copy.deepcopy(q) for k in S.CORNERS},
             mismatch=dict(inl_worst_500=0.1, dnl_worst_500=0.02))
    for path, v in over.items():
        node = p
        keys = path.split(".")
        for k in keys[:-1]:
            node = node[k]
        node[keys[-1]] = v
    return p


A = S.MODEL_ALLOWANCE


@pytest.mark.parametrize("path,bad,good", [
    ("corners.ss.recovery.recovery_ns", 6.4 / A + 0.01, 6.4 / A - 0.01),
    ("corners.tt.recovery.recovery_ns", 8.0 / A + 0.01, 8.0 / A - 0.01),
    ("corners.ff.recovery.recovery_ns", 8.0 / A + 0.01, 8.0 / A - 0.01),
    ("corners.ss.c2c_lsb", 0.0801, 0.0799),
    ("corners.tt.c2c_lsb", 0.0801, 0.0799),
    ("corners.ff.current_ua", 400.1, 399.9),
    ("corners.ss.current_ua", 400.1, 399.9),
    ("mismatch.inl_worst_500", 0.2501, 0.2499),
    ("mismatch.dnl_worst_500", 0.1251, 0.1249),
    ("area_mm2", 0.04501, 0.04499),
])
def test_rule_fails_just_past_each_limit_on_one_item(path, bad, good):
    assert S.check_rows(_pred(), SPEC) == []
    assert S.check_rows(_pred(**{path: good}), SPEC) == []
    why = S.check_rows(_pred(**{path: bad}), SPEC)
    assert len(why) == 1, why


def test_rule_fails_a_recovery_not_back():
    why = S.check_rows(_pred(**{"corners.tt.recovery.recovered": False, "corners.tt.recovery.left_lsb": 0.6}), SPEC)
    assert len(why) == 1 and "not back" in why[0]


def test_rule_garbled_prediction_fails():
    p = _pred()
    del p["corners"]["ss"]["c2c_lsb"]
    with pytest.raises(KeyError):
        S.check_rows(p, SPEC)


def test_choose_takes_the_least_cost_in_either_order():
    a = dict(why=[], cost=1.2, label="a")
    b = dict(why=[], cost=1.5, label="b")
    f = dict(why=["x"], cost=0.1, label="f")
    assert S.choose([a, b, f])["label"] == "a"
    assert S.choose([b, a, f])["label"] == "a"
    assert S.choose([f]) is None


def test_cost_takes_the_worst_corner_current():
    p = _pred(**{"corners.ff.current_ua": 300.0})
    lim = S.limits(SPEC)
    assert S.cost(p, SPEC) == pytest.approx(0.04 / lim["area"] + 300.0 / lim["current"])
    p = _pred(**{"corners.tt.current_ua": 300.0, "corners.ff.current_ua": 100.0})
    assert S.cost(p, SPEC) == pytest.approx(0.04 / lim["area"] + 300.0 / lim["current"])


# ---- the model's parts against independent computations -------------------------------------

def test_string_current_against_the_kit_formula(ch):
    c = K.cand_of(sizing.TREE2_CHOSEN, 256)
    d = design.build(256, arch="tree2")
    for corner, res in (("tt", "res_typ"), ("ss", "res_wcs"), ("ff", "res_bcs")):
        st = S.string(ch, c, corner)
        ref = measure.expected_current_ua(d, 0.2, res)
        assert st["i_a"] * 1e6 == pytest.approx(ref, rel=2e-3), corner


def test_thevenin_against_a_resistor_network():
    """R_th of tap k from the nodal matrix of N-1 resistors with both ends on sources."""
    class C1:
        def rppd(self, corner, w, l):
            return 7.0
    c = S.Cand(16, (0.0, 0.2), "tree2", 2.0, True, 16.0, 0.5)
    st = S.string(C1(), c, "tt")
    n = 16
    G = np.zeros((n - 2, n - 2))
    for j in range(n - 2):
        G[j, j] = 2 / 7.0
        if j:
            G[j, j - 1] = G[j - 1, j] = -1 / 7.0
    Z = np.linalg.inv(G)
    for k in range(1, n - 1):
        assert st["r_th"][k] == pytest.approx(Z[k - 1, k - 1], rel=1e-9)


def test_interval_solution_is_the_rc_exponential():
    """One node, R to a source, C: v(t) = V (1 - exp(-t/RC)); a factor of 2 in R or C shows."""
    R, C, V = 1e3, 0.5e-12, 0.2
    t = np.array([0.0, 0.5e-9, 1e-9, 3e-9])
    v = S.solve_interval(np.array([[1 / R]]), np.array([V / R]), [C], np.array([0.0]), t)[0]
    assert v == pytest.approx(V * (1 - np.exp(-t / (R * C))), rel=1e-9, abs=1e-15)
    v2 = V * (1 - np.exp(-t / (2 * R * C)))
    assert not np.allclose(v[1:], v2[1:], rtol=0.05)


def test_mismatch_sigma_against_the_sampled_spread():
    m = S.mismatch_stats(0.01, 64, draws=4000, seed=1)
    rng = np.random.default_rng(2)
    r = 1 + 0.01 * rng.standard_normal((4000, 63))
    v = np.concatenate([np.zeros((4000, 1)), np.cumsum(r, axis=1)], axis=1)
    inl = v / (v[:, -1:] / 63) - np.arange(64)
    assert inl[:, 32].std() == pytest.approx(m["sigma_inl_mid"], rel=0.06)
    assert m["inl_worst_500"] > m["inl_worst_40"] > m["inl_median_1"]
    assert m["dnl_worst_500"] > m["dnl_worst_40"]


def test_expected_worst_is_the_largest_order_statistic_not_the_least():
    """A sample of 500 ladders: the expected worst sits near the top of the single-ladder
    distribution, well above its median (min and max swapped would put it below)."""
    m = S.mismatch_stats(0.005, 256, draws=4000, seed=3)
    assert m["inl_worst_500"] > 1.5 * m["inl_median_1"]


def test_sigma_segment_follows_the_kit_mismatch_formula(ch):
    c = S.Cand(256, (0.0, 0.2), "tree2", 2.0, True, 2.0, 2.0)
    sig = S.sigma_segment(ch, c, "tt", drawn=False)
    # kit-facts: a pair at 2x2 um 1.13 % (sigma of the difference) -> one device / sqrt 2
    assert sig == pytest.approx(0.0113 / math.sqrt(2), rel=0.08)
    c2 = S.Cand(256, (0.0, 0.2), "tree2", 2.0, True, 2.0, 2.0, rppd_m=4)
    assert S.sigma_segment(ch, c2, "tt", drawn=False) == pytest.approx(sig / 2, rel=1e-9)


def test_tg_ron_is_the_parallel_of_the_devices(ch):
    for v in (0.05, 0.5, 1.0):
        rn, rp = ch.ron("nmos", "ss", 1.08, 2.0, v), ch.ron("pmos", "ss", 1.08, 2.0, v)
        assert S.r_gate(ch, "ss", 1.08, 2.0, 2.0, v) == pytest.approx(rn * rp / (rn + rp), rel=1e-12)
    # sense: near VSS the nmos carries (the smaller), near VDD the pmos
    assert ch.ron("nmos", "ss", 1.08, 2.0, 0.05) < ch.ron("pmos", "ss", 1.08, 2.0, 0.05)
    assert ch.ron("pmos", "ss", 1.08, 2.0, 1.05) < ch.ron("nmos", "ss", 1.08, 2.0, 1.05)


def test_region_widths_both_orders():
    c = S.Cand(256, (0.0, 0.2), "tree2", 2.0, True, 16.0, 0.5)
    th = (0.5, 0.6)
    assert S.widths(c, 0.1, 0.2, th) == (2.0, S.W_MIN)
    assert S.widths(c, 0.8, 1.0, th) == (S.W_MIN, 2.0)
    assert S.widths(c, 0.4, 0.7, th) == (2.0, 2.0)
    c.regions = False
    assert S.widths(c, 0.1, 0.2, th) == (2.0, 2.0)


def test_area_grows_with_the_string_and_the_switch(foot):
    th = (0.5, 0.6)
    a = S.area(S.Cand(256, (0.0, 0.2), "tree2", 2.0, True, 16.0, 0.5, rppd_m=2), foot, th)["total"]
    b = S.area(S.Cand(256, (0.0, 0.2), "tree2", 2.0, True, 24.0, 0.5, rppd_m=2), foot, th)["total"]
    c = S.area(S.Cand(256, (0.0, 0.2), "tree2", 4.0, True, 16.0, 0.5, rppd_m=2), foot, th)["total"]
    assert b > a and c > a


def test_area_model_near_todays_drawn_layout(foot):
    """Today's binary design as the model's folded floorplan against its drawn 16-tap row layout
    (the CI build's area.json): within 0.75..1.33 (a factor of 2 falls outside)."""
    from conftest import BUILD16, need
    drawn = json.load(open(need(os.path.join(BUILD16, "results", "area.json"))))
    assert drawn["taps"] == 16 and "gds" in drawn["source"]
    s = sizing.sizes()
    a = S.area(S.Cand(16, (0.0, 1.08), "binary", s["TG_WN"], False, s["RPPD_W"], s["RPPD_L"]), foot,
               (0.5, 0.6))["total"] * 1e-6
    assert 0.75 < a / drawn["area_mm2"] < 1.33, (a, drawn)


# ---- the model against ngspice (make sizing-check, in CI) ------------------------------------

def _check64():
    if not os.path.isfile(CHECK64):
        pytest.fail(f"{CHECK64} missing: `make sizing-check` did not run")
    return json.load(open(CHECK64))


def test_model_against_ngspice_64_taps_no_misses():
    r = _check64()
    names = [d["name"] for d in r["designs"]]
    assert names == ["chosen", "half_switch"]
    assert K.verdict(r) == [], K.verdict(r)
    for d in r["designs"]:
        assert set(d["dc"]) == set(K.CORNERS) and set(d["recovery"]) == set(K.CORNERS)
    assert r["designs"][0]["mc"]["samples"] == K.MC_SAMPLES


def test_check_verdict_catches_one_miss_each_kind():
    r = _check64()
    for key in ("current", "r_th", "r_path"):
        x = copy.deepcopy(r)
        x["designs"][1]["dc"]["ff"][0][key]["ok"] = False
        assert len(K.verdict(x)) == 1
    x = copy.deepcopy(r)
    x["designs"][0]["recovery"]["ss"]["ok"] = False
    assert len(K.verdict(x)) == 1
    x = copy.deepcopy(r)
    x["designs"][0]["mc"] = None
    assert len(K.verdict(x)) == 1
    x = copy.deepcopy(r)
    del x["designs"][0]["recovery"]["tt"]
    assert len(K.verdict(x)) == 1


@pytest.mark.parametrize("model,meas,ok", [(1.0, 1.0, True), (1.29, 1.0, True), (1.31, 1.0, False),
                                           (0.69, 1.0, False), (0.71, 1.0, True), (2.0, 1.0, False), (0.5, 1.0, False)])
def test_recovery_tolerance_both_sides(model, meas, ok):
    f = lambda x: dict(recovery_ns=x, recovered=True, left_lsb=0.0)
    assert K.compare_recovery(f(model), f(meas))["ok"] is ok


def test_recovery_back_against_not_back_is_a_miss():
    back = dict(recovery_ns=5.0, recovered=True, left_lsb=0.0)
    nb = dict(recovery_ns=11.76, recovered=False, left_lsb=3.0)
    assert K.compare_recovery(back, nb)["ok"] is False
    assert K.compare_recovery(nb, back)["ok"] is False
    assert K.compare_recovery(nb, nb)["ok"] is True


def test_parse_dc_refuses_missing_or_garbled(tmp_path):
    ks = K.probes(64)
    good = "\n".join(f" 0 0.1{n} 0.1 0.0005" for n in range(2 * len(ks)))
    rows = K.parse_dc(good, 64)
    assert set(rows) == set(ks) and rows[ks[0]]["1"][0] == pytest.approx(0.11)
    for bad in (good.rsplit("\n", 1)[0], good.replace("0.10", "x", 1), good + "\n 0 1 2 3",
                good.replace("0.0005", "nan", 1), good.replace(" 0.1 0.0005", " 0.1", 1)):
        with pytest.raises((K.CheckError, ValueError)):
            K.parse_dc(bad, 64)


def test_parse_mc_refuses_a_short_or_garbled_file():
    row = " ".join(["0"] + ["0.1"] * 64)
    good = "\n".join([row] * K.MC_SAMPLES)
    assert K.parse_mc(good, 64).shape == (K.MC_SAMPLES, 64)
    for bad in ("\n".join([row] * (K.MC_SAMPLES - 1)), good.replace("0.1", "x", 1), good.replace("0.1", "nan", 1)):
        with pytest.raises(K.CheckError):
            K.parse_mc(bad, 64)


def test_mc_bound_catches_a_factor_of_two():
    lo, hi = K.MC_BOUND
    assert lo < 1 < hi and 2 > hi and 0.5 < lo


# ---- the chosen design at 256 taps (make tree2-256, recorded) --------------------------------

def test_256_record_model_within_tolerance():
    if not os.path.isfile(REC256):
        pytest.fail(f"{REC256} missing: `make tree2-256` not run")
    r = json.load(open(REC256))
    assert r["taps"] == 256 and r["arch"] == "tree2" and r["made_by"]
    assert set(r["rows"]) == set(K.CORNERS)
    for corner, q in r["rows"].items():
        assert q["model_current"]["ok"], (corner, q["model_current"])
        assert q["model_recovery"]["ok"], (corner, q["model_recovery"])


def test_compile_refuses_sizes_for_another_span(tmp_path):
    from ladder import compile as C
    d = design.build(16, arch="tree2")
    C.check_span(d)                                   # the spec's span: accepted
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
    for i in range(len(spec["reference"])):           # one supply's span moved, the other right
        s2 = copy.deepcopy(spec)
        s2["reference"][i]["vrefp_v"] = 0.3
        p = tmp_path / f"spec{i}.yaml"
        p.write_text(yaml.safe_dump(s2))
        with pytest.raises(C.CompileError, match="rerun `make sizing`"):
            C.check_span(d, str(p))
    C.check_span(design.build(16))                    # binary: no span in its sizes


# ---- the Monte Carlo sets and their rows ----------------------------------------------------

def test_plan_mc40_set_only_and_ranges():
    runs = benchrun.plan(SPEC, ["schematic"], ("kickback",), mc_set="mc40", mc_only=True)
    mc = SPEC["monte_carlo"]["mc40"]
    assert [r["sample"] for r in runs] == list(range(mc["samples"])) == list(range(40))
    assert [r["seed"] for r in runs] == [mc["seed"] + i for i in range(40)]
    assert {(r["corner"], r["supply_v"], r["mos"], r["res"]) for r in runs} == {("tt", 1.08, "mos_tt_mismatch", "res_typ_mismatch")}
    part = benchrun.plan(SPEC, ["schematic"], ("c2c",), mc_set="mc40", mc_only=True, mc_range=(5, 10))
    assert [(r["sample"], r["seed"]) for r in part] == [(i, mc["seed"] + i) for i in range(5, 10)]
    for bad in ((0, 41), (10, 5), (-1, 3)):
        with pytest.raises(benchrun.BenchError):
            benchrun.plan(SPEC, ["schematic"], ("c2c",), mc_set="mc40", mc_only=True, mc_range=bad)
    with pytest.raises(benchrun.BenchError):
        benchrun.plan(SPEC, ["schematic"], ("c2c",), mc_set="nokit40", mc_only=True)
    full = benchrun.plan(SPEC, ["schematic"], ("c2c",))          # the CI set: corners and 4 samples
    assert sum(r["sample"] is not None for r in full) == SPEC["monte_carlo"]["ci"]["samples"]


def _mc_folder(tmp_path, name, bench, samples, rec=5.0, c2c=0.01, bad=None):
    d = tmp_path / name
    (d / "results").mkdir(parents=True)
    runs = []
    for i in samples:
        r = dict(sample=i, status="ok", i_vrefp_a=170e-6)
        if bench == "kickback":
            r["figures"] = dict(recovery_ns=rec, recovered=True, left_lsb=0.0)
        else:
            r["figures"] = dict(c2c_lsb=c2c)
        if bad and bad[0] == i:
            r["figures"].update(bad[1])
        runs.append(r)
    (d / "results" / f"{bench}.json").write_text(json.dumps({"runs": runs}))
    return d


def _mc_dc(tmp_path, n=40, step=None):
    d = tmp_path / "dc" / "mc_tt"
    d.mkdir(parents=True)
    v = np.linspace(0, 0.2, 256)
    rows = []
    for i in range(n):
        w = v.copy()
        if step is not None and step[0] == i:
            w[100:255] += step[1] * (0.2 / 255)
        rows.append(" ".join(["0"] + [f"{x:.9g}" for x in w]))
    (d / "mc.txt").write_text("\n".join(rows) + "\n")
    return tmp_path / "dc"


def test_mc_rows_ok_and_each_row_failing_in_one_sample(tmp_path):
    k = _mc_folder(tmp_path, "k", "kickback", range(40))
    c1 = _mc_folder(tmp_path, "c1", "c2c", range(20))
    c2 = _mc_folder(tmp_path, "c2", "c2c", range(20, 40))
    r = K.mc_rows(k, _mc_dc(tmp_path), SPEC, c2c_outs=[c1, c2])
    assert r["ok"] and not r["missing"] and not r["fails"]
    for sub, over, what in (("k2", dict(recovery_ns=8.01), "recovery"), ("k3", dict(recovered=False), "recovery")):
        kk = _mc_folder(tmp_path, sub, "kickback", range(40), bad=(7, over))
        r = K.mc_rows(kk, _mc_dc(tmp_path / sub), SPEC, c2c_outs=[c1, c2])
        assert not r["ok"] and r["fails"] == [f"sample 7 {what} " + r["fails"][0].split()[-1]]
    cc = _mc_folder(tmp_path, "c3", "c2c", range(20, 40), bad=(33, dict(c2c_lsb=0.1001)))
    r = K.mc_rows(k, _mc_dc(tmp_path / "c3d"), SPEC, c2c_outs=[c1, cc])
    assert not r["ok"] and len(r["fails"]) == 1 and r["fails"][0].startswith("sample 33 c2c")
    r = K.mc_rows(k, _mc_dc(tmp_path / "dnl", step=(12, 0.26)), SPEC, c2c_outs=[c1, c2])
    assert not r["ok"] and any(f.startswith("sample 12 dnl") for f in r["fails"])


def test_mc_rows_missing_samples_are_not_ok(tmp_path):
    k = _mc_folder(tmp_path, "k", "kickback", range(39))
    c = _mc_folder(tmp_path, "c", "c2c", range(40))
    r = K.mc_rows(k, _mc_dc(tmp_path), SPEC, c2c_outs=[c])
    assert not r["ok"] and r["missing"] == ["kickback sample 39"]
    r = K.mc_rows(_mc_folder(tmp_path, "k2", "kickback", range(40)), tmp_path / "nowhere", SPEC, c2c_outs=[c])
    assert not r["ok"] and len(r["missing"]) == 40


@pytest.mark.parametrize("order", [False, True])
def test_mc_rows_worst_is_the_largest_both_orders(tmp_path, order):
    k = tmp_path / "k"
    (k / "results").mkdir(parents=True)
    recs = [5.0, 7.5] if order else [7.5, 5.0]
    runs = [dict(sample=i, status="ok", i_vrefp_a=(170e-6 if i else 190e-6), figures=dict(recovery_ns=recs[i % 2],
            recovered=True, left_lsb=0.0)) for i in range(40)]
    (k / "results" / "kickback.json").write_text(json.dumps({"runs": runs}))
    c = _mc_folder(tmp_path, "c", "c2c", range(40))
    r = K.mc_rows(k, _mc_dc(tmp_path), SPEC, c2c_outs=[c])
    assert r["worst"]["recovery_ns"] == 7.5 and r["worst"]["current_ua"] == pytest.approx(190.0)


@pytest.mark.parametrize("key", ["current", "r_th", "r_path"])
def test_dc_tolerances_just_past_both_sides(key):
    tol = K.TOL[key]
    assert K.within(1.0 + 0.99 * tol, 1.0, tol)["ok"] and K.within(1.0 - 0.99 * tol, 1.0, tol)["ok"]
    assert not K.within(1.0 + 1.01 * tol, 1.0, tol)["ok"] and not K.within(1.0 - 1.01 * tol, 1.0, tol)["ok"]
    assert not K.within(2.0, 1.0, tol)["ok"] and not K.within(0.5, 1.0, tol)["ok"]


def test_compare_mc_fails_outside_the_bound_either_side(ch):
    """Samples whose INL spread is the model's times a factor just outside the chi-square bound
    (either side) fail; inside passes. Synthetic samples built with an exact spread."""
    c = K.cand_of(sizing.TREE2_CHOSEN, 64)
    sig = S.sigma_segment(ch, c, "tt", drawn=False)
    rng = np.random.default_rng(7)
    base = rng.standard_normal((K.MC_SAMPLES, 63))
    base = (base - base.mean(axis=0)) / base.std(axis=0, ddof=1)          # unit spread per segment

    def samples(f):
        r = 1 + f * sig * base
        v = np.concatenate([np.zeros((K.MC_SAMPLES, 1)), np.cumsum(r, axis=1)], axis=1) * (0.2 / 63)
        return v

    lo, hi = K.MC_BOUND
    assert K.compare_mc(samples(1.0), c, ch)["ok"]
    for f in (lo * 0.9, hi * 1.1, 2.0, 0.5):
        assert not K.compare_mc(samples(f), c, ch)["ok"], f


def test_footprints_garbled_or_missing_refused(tmp_path):
    f = json.load(open(S.FOOT))
    for key in ("rppd", "tg", "inverter", "rules"):
        g = dict(f)
        del g[key]
        p = tmp_path / f"no_{key}.json"
        p.write_text(json.dumps(g))
        with pytest.raises(S.SizingError):
            S.load_footprints(p)
    p = tmp_path / "cut.json"
    p.write_text(open(S.FOOT).read()[:200])
    with pytest.raises(ValueError):
        S.load_footprints(p)
    with pytest.raises(OSError):
        S.load_footprints(tmp_path / "none.json")
