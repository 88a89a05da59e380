"""The string as drawn (issue 25): the sizing report's "as drawn" figures against Magic's extraction
of the drawn ladder, the wiring fit, the model's drawn string, and the case c-asdrawn."""
import json
import os
import re

import numpy as np
import pytest

from conftest import ROOT, need, shared_case
from ladder import sizing_rules as S
from ladder import string_drawn as SD

T2_16 = os.path.join(ROOT, "build", "tree2", "ladder16")
SIZING_JSON = os.path.join(ROOT, "reports", "sizing.json")


def sizing():
    return json.load(open(SIZING_JSON))


def meas(r):
    """string_ohm()-like corners from {corner: extracted ohm}."""
    return {k: {"extracted_ohm": v, "schematic_ohm": v / 1.4} for k, v in r.items()}


def drawn(r):
    return {k: {"r_string_ohm": v} for k, v in r.items()}


# ---- the judge: within 3 % at every corner ------------------------------------------------------

def test_tolerance_is_three_percent():
    assert SD.TOL == 0.03 and SD.CORNERS == ("tt", "ss", "ff")


@pytest.mark.parametrize("rel,ok", [(0.0, True), (0.0299, True), (-0.0299, True), (0.0301, False),
                                    (-0.0301, False), (0.4, False), (-0.3, False)])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_one_corner_off_while_the_others_agree(corner, rel, ok):
    ext = {"tt": 99.17, "ss": 103.68, "ff": 94.64}
    rep = {k: v * (1 + rel if k == corner else 1.0) for k, v in ext.items()}
    good, lines, reasons = SD.judge(meas(ext), drawn(rep))
    assert good is ok
    assert [x["ok"] for x in lines] == [ok if x["corner"] == corner else True for x in lines]
    assert len(reasons) == (0 if ok else 1) and (ok or reasons[0].startswith(corner))


def test_schematic_figure_as_drawn_fails():
    """The report's old "as drawn" (the schematic's string with a lone finger's contacts, 0.6 %
    more) against the extraction's 1.45 times: fails at every corner."""
    ext = {"tt": 99.17, "ss": 103.68, "ff": 94.64}
    rep = {"tt": 68.22 * 1.006, "ss": 72.66 * 1.006, "ff": 63.79 * 1.006}
    good, lines, reasons = SD.judge(meas(ext), drawn(rep))
    assert good is False and len(reasons) == 3


@pytest.mark.parametrize("how", ["no corner", "no entry", "garbled", "zero", "nan", "negative"])
def test_garbled_report_entry_is_an_input_error(how):
    ext = {"tt": 99.17, "ss": 103.68, "ff": 94.64}
    rep = drawn(ext)
    if how == "no corner":
        del rep["ss"]
    elif how == "no entry":
        rep["ss"] = {}
    elif how == "garbled":
        rep["ss"] = {"r_string_ohm": "x"}
    elif how == "zero":
        rep["ss"] = {"r_string_ohm": 0.0}
    elif how == "nan":
        rep["ss"] = {"r_string_ohm": float("nan")}
    else:
        rep["ss"] = {"r_string_ohm": -99.0}
    with pytest.raises(SD.DrawnError):
        SD.judge(meas(ext), rep)


def test_missing_extracted_corner_is_an_input_error():
    with pytest.raises(SD.DrawnError, match="ff"):
        SD.judge(meas({"tt": 99.17, "ss": 103.68}), drawn({"tt": 99.17, "ss": 103.68, "ff": 94.64}))


def _check(monkeypatch, tmp_path, ext, rep, taps=16):
    """ladder.string_drawn check's main() on a synthetic extraction (string_ohm replaced) and a
    sizing report holding `rep` for the size; returns (exit code, result json)."""
    monkeypatch.setattr(SD, "string_ohm", lambda d, spec: {"taps": taps, "corners": meas(ext)})
    sj = tmp_path / "sizing.json"
    sj.write_text(json.dumps({"as_drawn": {str(taps): drawn(rep)}}) if rep is not None else "{")
    out = tmp_path / "r" / "string_drawn.json"
    rc = SD.main(["check", "--dir", str(tmp_path), "--sizing", str(sj), "--json", str(out)])
    return rc, json.loads(out.read_text())


def test_check_command_line_exit_codes(monkeypatch, tmp_path):
    ext = {"tt": 99.17, "ss": 103.68, "ff": 94.64}
    rc, r = _check(monkeypatch, tmp_path, ext, ext)
    assert rc == 0 and r["ok"] is True
    rc, r = _check(monkeypatch, tmp_path, ext, dict(ext, ff=94.64 * 1.035))
    assert rc == 1 and r["ok"] is False and r["reasons"][0].startswith("ff")
    rc, r = _check(monkeypatch, tmp_path, ext, None)           # garbled report
    assert rc == 2 and r["ok"] is False and "as_drawn" in r["error"]
    monkeypatch.setattr(SD, "string_ohm", lambda d, spec: {"taps": 32, "corners": meas(ext)})
    sj = tmp_path / "s2.json"
    sj.write_text(json.dumps({"as_drawn": {"16": drawn(ext)}}))
    rc = SD.main(["check", "--dir", str(tmp_path), "--sizing", str(sj), "--json", str(tmp_path / "o.json")])
    assert rc == 2                                              # no entry for the size


def test_check_without_an_extraction_is_an_input_error(tmp_path):
    """A folder with no extraction result (ladder.pex not run) or whose Magic run failed: exit 2."""
    d = tmp_path / "ladder16"
    (d / "results").mkdir(parents=True)
    (d / "ladder16.sim.spice").write_text(".subckt ladder16 VREFN VREFP\n.ends\n")
    out = tmp_path / "o.json"
    assert SD.main(["check", "--dir", str(d), "--sizing", SIZING_JSON, "--json", str(out)]) == 2
    assert "pex.json" in json.loads(out.read_text())["error"]
    (d / "results" / "pex.json").write_text(json.dumps({"checks": {"magic": False, "netlist": True}}))
    assert SD.main(["check", "--dir", str(d), "--sizing", SIZING_JSON, "--json", str(out)]) == 2
    (d / "results" / "pex.json").write_text(json.dumps({"checks": {"magic": True, "netlist": True}}))
    assert SD.main(["check", "--dir", str(d), "--sizing", SIZING_JSON, "--json", str(out)]) == 2
    assert "no extracted netlist" in json.loads(out.read_text())["error"]


# ---- the fit and the drawn string in the model ------------------------------------------------

def _rec(taps, sch_seg, r_seg, r_ends, corners=("tt", "ss", "ff"), scale=(1.0, 1.06, 0.94)):
    out = {}
    for k, f in zip(corners, scale):
        sch = (taps - 1) * sch_seg * f
        out[k] = {"schematic_ohm": sch, "extracted_ohm": sch + (taps - 1) * r_seg + r_ends}
    return {"taps": taps, "corners": out}


def test_fit_recovers_the_wiring_of_synthetic_extractions():
    recs = [_rec(64, 4.55, 1.8, 3.7), _rec(256, 4.55, 1.8, 3.7)]
    r_seg, r_ends, res = SD.fit(recs)
    assert r_seg == pytest.approx(1.8, rel=1e-9) and r_ends == pytest.approx(3.7, rel=1e-6)
    assert max(abs(x) for *_, x in res) < 1e-9
    # a factor 2 in the wiring of one size shows as a residual
    recs[0]["corners"]["tt"]["extracted_ohm"] += 63 * 1.8
    assert max(abs(x) for *_, x in SD.fit(recs)[2]) > 0.1
    with pytest.raises(SD.DrawnError, match="two sizes"):
        SD.fit([_rec(64, 4.55, 1.8, 3.7)])


@pytest.mark.parametrize("how", ["missing", "truncated", "no fit", "negative", "no made_by"])
def test_wiring_file_missing_or_garbled_fails(tmp_path, how):
    p = tmp_path / "w.json"
    good = {"made_by": "make string-drawn (test)", "fit": {"r_seg_wiring_ohm": 1.8, "r_ends_ohm": 3.7}}
    if how == "truncated":
        p.write_text(json.dumps(good)[:30])
    elif how == "no fit":
        p.write_text(json.dumps({"made_by": "x"}))
    elif how == "negative":
        p.write_text(json.dumps(dict(good, fit={"r_seg_wiring_ohm": -1.8, "r_ends_ohm": 3.7})))
    elif how == "no made_by":
        p.write_text(json.dumps(dict(good, made_by=" ")))
    with pytest.raises(S.SizingError):
        S.load_wiring(p)
    p.write_text(json.dumps(good))
    assert S.load_wiring(p)["r_seg_wiring_ohm"] == 1.8


def _cand(taps=256):
    c = dict(sizing()["chosen"])
    c["taps"] = taps
    c["span"] = tuple(c["span"])
    return S.Cand(**{**c, "notes": []})


@pytest.fixture(scope="module")
def ch():
    return S.Char()


def test_drawn_string_adds_the_wiring_to_each_segment_and_the_ends(ch):
    c = _cand(256)
    w = {"r_seg_wiring_ohm": 1.8, "r_ends_ohm": 3.7}
    sch, dr = S.string(ch, c, "ss"), S.string(ch, c, "ss", wiring=w)
    assert dr["r_total"] == pytest.approx(sch["r_total"] + 255 * 1.8 + 3.7, rel=1e-12)
    assert dr["i_a"] == pytest.approx(0.2 / dr["r_total"], rel=1e-12)
    assert dr["r_seg"] == pytest.approx(sch["r_seg"] + 1.8, rel=1e-12)
    # the Thevenin resistance: symmetric, largest mid-string, the ends' share at the end taps
    assert dr["r_th"][0] == pytest.approx(1.85 * (dr["r_total"] - 1.85) / dr["r_total"], rel=1e-9)
    assert np.allclose(dr["r_th"], dr["r_th"][::-1], rtol=1e-9)
    assert dr["r_th"].max() == pytest.approx(dr["r_total"] / 4, rel=1e-3)
    assert dr["v"][0] > 0.0 and dr["v"][-1] < 0.2 and np.all(np.diff(dr["v"]) > 0)
    # no wiring: the schematic's string exactly
    zero = S.string(ch, c, "ss", wiring={"r_seg_wiring_ohm": 0.0, "r_ends_ohm": 0.0})
    assert zero["r_total"] == pytest.approx(sch["r_total"], rel=1e-12)
    assert np.allclose(zero["r_th"], sch["r_th"]) and np.allclose(zero["v"], sch["v"])
    with pytest.raises(S.SizingError):
        S.string(ch, c, "ss", drawn=True, wiring=w)


# ---- the committed measurement, the report and the extraction CI makes --------------------------

def test_committed_wiring_fit_reproduces_from_its_records():
    d = json.load(open(S.WIRING))
    assert "make string-drawn" in d["made_by"]
    assert sorted(r["taps"] for r in d["records"]) == [64, 256]       # the 16-tap ladder stays out
    for r in d["records"]:
        assert set(r["corners"]) == {"tt", "ss", "ff"}
        for k, x in r["corners"].items():
            vn, vp = r["span_v"]
            assert x["extracted_ohm"] == pytest.approx((vp - vn) / (x["i_extracted_ua"] * 1e-6), rel=1e-9)
            assert 1.2 < x["ratio"] < 1.8
    r_seg, r_ends, res = SD.fit(d["records"])
    assert r_seg == pytest.approx(d["fit"]["r_seg_wiring_ohm"], rel=1e-9)
    assert r_ends == pytest.approx(d["fit"]["r_ends_ohm"], rel=1e-6, abs=1e-9)
    assert max(abs(x) for *_, x in res) < SD.TOL


def test_report_as_drawn_is_what_the_model_gives_now(ch):
    """reports/sizing.json as_drawn is the model's drawn string of the chosen design with the
    committed wiring (not a stale figure), and reports/sizing.md prints it."""
    js = sizing()
    fig = js["as_drawn"]
    w = S.load_wiring()
    assert fig["wiring"]["r_seg_wiring_ohm"] == pytest.approx(w["r_seg_wiring_ohm"], rel=1e-12)
    for n in S.AS_DRAWN_TAPS:
        c = _cand(n)
        for k in S.CORNERS:
            st = S.string(ch, c, k, wiring=w)
            assert fig[str(n)][k]["r_string_ohm"] == pytest.approx(st["r_total"], rel=1e-9)
            assert fig[str(n)][k]["current_ua"] == pytest.approx(st["i_a"] * 1e6, rel=1e-9)
    md = open(os.path.join(ROOT, "reports", "sizing.md")).read()
    assert "### As drawn: the string with its wiring as Magic extracts it" in md
    cur = " | ".join([f"{fig['256']['tt']['current_ua']:.1f}", f"{fig['256']['tt']['r_th_max_ohm']:.1f}"])
    assert cur in md


def test_ci_extraction_holds_the_report_at_16_taps():
    """The result `make tree2-pex16` wrote: every corner of the 16-tap extraction within 3 % of the
    report's as-drawn string, and the extracted R there agrees with ladder.pex's own DC
    comparison (its I(VREFP) at a 1.08 V span, tt), an independent run of the same netlist."""
    r = json.load(open(need(os.path.join(T2_16, "results", "string_drawn.json"))))
    assert r["ok"] is True and r["taps"] == 16 and len(r["lines"]) == 3, r.get("reasons") or r.get("error")
    rep = sizing()["as_drawn"]["16"]
    for x in r["lines"]:
        assert x["report_ohm"] == pytest.approx(rep[x["corner"]]["r_string_ohm"], rel=1e-12)
        assert abs(x["report_ohm"] / x["extracted_ohm"] - 1) <= SD.TOL
        assert 1.3 < x["extracted_ohm"] / x["schematic_ohm"] < 1.6       # the drawn string is not the schematic's
    p = json.load(open(need(os.path.join(T2_16, "results", "pex.json"))))
    vals = {v["name"]: v for v in p["compare"]["values"]}
    i_ext = -vals["v0_vrefp"]["extracted"]
    tt = next(x for x in r["lines"] if x["corner"] == "tt")
    assert 1.08 / i_ext == pytest.approx(tt["extracted_ohm"], rel=0.01)
    i_sch = -vals["v0_vrefp"]["schematic"]
    assert 1.08 / i_sch == pytest.approx(tt["schematic_ohm"], rel=0.01)


def _case_rows():
    """(taps, corner, schematic uA, extracted uA) from the case c-asdrawn's table."""
    text = open(shared_case("c-asdrawn", "CASE.md")).read()
    rows = []
    for ln in text.splitlines():
        m = re.match(r"^\|\s*(\d+)\s*\|\s*(tt|ss|ff)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|", ln)
        if m:
            rows.append((int(m.group(1)), m.group(2), float(m.group(3)), float(m.group(4))))
    assert len(rows) == 4, rows
    return rows


def test_case_asdrawn_the_report_agrees_with_the_extracted_currents():
    """Case c-asdrawn: the extracted I(VREFP) measured apart (256 taps tt/ss/ff, 16 taps tt, the
    span 0..0.2 V) against the report's as-drawn current: within 3 %; the schematic's current
    against the report's schematic figure too; the old as-drawn figure (0.6 % over the
    schematic) would fail every line."""
    fig = sizing()["as_drawn"]
    for taps, corner, sch_ua, ext_ua in _case_rows():
        q = fig[str(taps)][corner]
        assert q["current_ua"] == pytest.approx(ext_ua, rel=SD.TOL), (taps, corner)
        assert q["schematic_current_ua"] == pytest.approx(sch_ua, rel=0.005), (taps, corner)
        assert abs(sch_ua / 1.006 / ext_ua - 1) > SD.TOL


def test_false_sentences_are_gone():
    readme = open(os.path.join(ROOT, "README.md")).read()
    md = open(os.path.join(ROOT, "reports", "sizing.md")).read()
    for bad in ("27.8 mohm more a segment", "adds 28 mOhm to a 4.5 ohm", "The layout of the chosen design is the next issue's"):
        assert bad not in readme and bad not in md, bad
