"""ladder.area: the GDS bounding box against the LEF SIZE, results/area.json and the sum of the
leaf footprints, on the 16-tap build (conftest BUILD16) and on edited copies of it; and, for arch
tree2, on a 16-tap tree2 compile made here (`python -m ladder compile --taps 16 --arch tree2`
into a tmp folder) and on edited copies of that.

Every failing case is built so that the check under test is the one that catches it (the other
views are made consistent with the edit), and the reason is asserted, not only the exit code."""
import json
import math
import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import BUILD16, ROOT, need
from ladder import area as A
from ladder import design as D
from ladder import sizing
from ladder.views import lef as L

CELL = "ladder16"


@pytest.fixture
def b16(tmp_path):
    """A copy of the 16-tap build's inputs of the area check."""
    for f in ("design.json", f"{CELL}.gds", f"{CELL}.lef", os.path.join("results", "area.json")):
        need(os.path.join(BUILD16, f))
    out = tmp_path / CELL
    (out / "results").mkdir(parents=True)
    for f in ("design.json", f"{CELL}.gds", f"{CELL}.lef", os.path.join("results", "area.json")):
        shutil.copy(os.path.join(BUILD16, f), out / f)
    return out


def run(out, tmp_path, foot=A.FOOTPRINTS):
    js = tmp_path / "area_check.json"
    rc = A.main(["--out", str(out), "--json", str(js), "--footprints", str(foot)])
    rec = json.loads(js.read_text()) if js.exists() else None
    return rc, rec


def failed(rec):
    return sorted(c["name"] for c in rec["checks"] if not c["ok"])


def bbox(out):
    x0, y0, x1, y1 = A.gds_bbox(str(out / f"{CELL}.gds"), CELL)
    return x1 - x0, y1 - y0


def set_lef_size(out, w, h):
    p = out / f"{CELL}.lef"
    txt, n = re.subn(r"^(\s*SIZE\s+)[\d.]+(\s+BY\s+)[\d.]+(\s*;)", lambda m: f"{m.group(1)}{w!r}{m.group(2)}{h!r}{m.group(3)}",
                     p.read_text(), flags=re.M)
    assert n == 1
    p.write_text(txt)


def set_area_json(out, area_um2, taps=16):
    (out / "results" / "area.json").write_text(json.dumps({"taps": taps, "area_mm2": area_um2 * 1e-6, "source": "test"}))


def views_follow_gds(out):
    """LEF SIZE and area.json rewritten from the (edited) GDS, so only the footprint ratio can
    tell the edit."""
    w, h = bbox(out)
    set_lef_size(out, w, h)
    set_area_json(out, w * h)


def magnify_gds(out, s):
    """The top cell replaced by a reference of itself magnified s times (area s**2)."""
    p = str(out / f"{CELL}.gds")
    lib = gdstk.read_gds(p)
    top = next(c for c in lib.top_level() if c.name == CELL)
    top.name = CELL + "_core"
    new = gdstk.Cell(CELL)
    new.add(gdstk.Reference(top, magnification=s))
    lib.add(new)
    lib.write_gds(p)


def foot_scaled(tmp_path, s, rppd_sizes=()):
    """A copy of the footprint table with every leaf's length along the string scaled s times.
    rppd_sizes: (W, L) the design takes by the formula (pitch = L + const, which a scaled table
    no longer bears out), first written into the table as rows of their formula values."""
    f = json.load(open(A.FOOTPRINTS))
    rows = A.load_footprints(A.FOOTPRINTS)
    for w, l in rppd_sizes:
        width, pitch, src = A.rppd_fp(rows, w, l)
        assert src.startswith("formula")
        f["rppd"].append({"w": w, "l": l, "width": width, "pitch_cc": pitch})
    for r in f["rppd"]:
        r["pitch_cc"] *= s
    for r in f["tg"]:
        r["height"] *= s
    f["inverter"]["height"] *= s
    for r in f.get("dec_cell", []):
        r["height"] *= s
    p = tmp_path / "foot.json"
    p.write_text(json.dumps(f))
    return p


# ---- the real build passes -------------------------------------------------------------------

def test_real_16_tap_build_passes(b16, tmp_path):
    rc, rec = run(b16, tmp_path)
    assert rc == 0 and rec["verdict"] == "pass", rec["reasons"]
    assert rec["taps"] == 16 and rec["arch"] == "binary"
    assert failed(rec) == []
    lo, hi = A.RATIO_BAND["binary"]
    assert lo <= rec["ratio"] <= hi
    # 17 rppd, 120 transmission gates, 16 inverters; every size from the table
    counts = {p["leaf"]: p["count"] for p in rec["footprint"]["parts"]}
    assert counts == {"rppd_segment": 15, "dummy_segment": 2, "tap_switch": 120, "inverter": 16}
    assert {p["source"] for p in rec["footprint"]["parts"]} == {"table"}
    assert rec["footprint"]["sum_um2"] < rec["gds"]["area_um2"]
    assert abs(rec["gds"]["area_um2"] - rec["lef"]["area_um2"]) <= 1e-6 * rec["gds"]["area_um2"]


def test_cli_exit_codes(b16, tmp_path):
    js = tmp_path / "r.json"
    cmd = [sys.executable, "-m", "ladder.area", "--out", str(b16), "--json", str(js)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "PASS" in p.stdout and js.exists(), p.stdout + p.stderr
    magnify_gds(b16, 1 / math.sqrt(2))
    views_follow_gds(b16)
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "FAIL" in p.stdout
    (b16 / "design.json").unlink()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "design.json missing" in p.stderr
    assert not js.exists()                     # the earlier result was removed


# ---- a factor of 2 in the bounding box -------------------------------------------------------

def test_halved_bbox_fails_on_the_ratio(b16, tmp_path):
    magnify_gds(b16, 1 / math.sqrt(2))
    views_follow_gds(b16)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and failed(rec) == ["ratio_ge_k_lo"], rec["reasons"]
    assert rec["ratio"] < A.RATIO_BAND["binary"][0]


def test_doubled_bbox_fails_on_the_ratio(b16, tmp_path):
    magnify_gds(b16, math.sqrt(2))
    views_follow_gds(b16)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and failed(rec) == ["ratio_le_k_hi"], rec["reasons"]
    assert rec["ratio"] > A.RATIO_BAND["binary"][1]


def test_stray_shape_doubling_the_width_fails(b16, tmp_path):
    """A Metal1 square one block width beyond the right edge: the bbox doubles, the LEF (rewritten
    by the project's own LEF writer) and area.json follow it, the ratio catches it."""
    p = str(b16 / f"{CELL}.gds")
    lib = gdstk.read_gds(p)
    top = next(c for c in lib.top_level() if c.name == CELL)
    (x0, y0), (x1, y1) = top.bounding_box()
    top.add(gdstk.rectangle((2 * x1 - x0 - 1.0, y0), (2 * x1 - x0, y0 + 1.0), layer=8, datatype=0))
    lib.write_gds(p)
    d = json.load(open(b16 / "design.json"))
    a = L.write(p, CELL, d["ports"], str(b16 / f"{CELL}.lef"))
    set_area_json(b16, a)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and failed(rec) == ["ratio_le_k_hi"], rec["reasons"]
    assert abs(rec["gds"]["width_um"] - 2 * (x1 - x0)) < 1e-6


def test_gds_changed_alone_fails_on_lef_and_area_json(b16, tmp_path):
    magnify_gds(b16, math.sqrt(2))
    rc, rec = run(b16, tmp_path)
    assert rc == 1
    assert {"gds_vs_lef_area", "gds_vs_lef_width", "gds_vs_lef_height", "gds_vs_area_json"} <= set(failed(rec))


# ---- LEF SIZE and area.json off by a factor of 2 -------------------------------------------

@pytest.mark.parametrize("fw,fh", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_lef_size_off_by_2_fails(b16, tmp_path, fw, fh):
    w, h = bbox(b16)
    set_lef_size(b16, w * fw, h * fh)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and "gds_vs_lef_area" in failed(rec)
    assert ("gds_vs_lef_width" in failed(rec)) == (fw != 1)
    assert ("gds_vs_lef_height" in failed(rec)) == (fh != 1)


def test_lef_size_transposed_fails(b16, tmp_path):
    w, h = bbox(b16)
    assert abs(w - h) > 1
    set_lef_size(b16, h, w)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and failed(rec) == ["gds_vs_lef_height", "gds_vs_lef_width"]


@pytest.mark.parametrize("f", [2, 0.5])
def test_area_json_off_by_2_fails(b16, tmp_path, f):
    w, h = bbox(b16)
    set_area_json(b16, w * h * f)
    rc, rec = run(b16, tmp_path)
    assert rc == 1 and failed(rec) == ["gds_vs_area_json"]


# ---- a factor of 2 in the footprint sum ------------------------------------------------------

def test_footprints_doubled_fail_on_the_ratio(b16, tmp_path):
    rc, rec = run(b16, tmp_path, foot=foot_scaled(tmp_path, 2))
    assert rc == 1 and failed(rec) == ["ratio_ge_k_lo"], rec["reasons"]


def test_footprints_halved_fail_on_the_ratio(b16, tmp_path):
    rc, rec = run(b16, tmp_path, foot=foot_scaled(tmp_path, 0.5))
    assert rc == 1 and failed(rec) == ["ratio_le_k_hi"], rec["reasons"]


def test_footprints_larger_than_the_bbox_fail(b16, tmp_path):
    rc, rec = run(b16, tmp_path, foot=foot_scaled(tmp_path, 4))
    assert rc == 1 and {"footprint_le_gds", "ratio_ge_k_lo"} <= set(failed(rec))


# ---- missing and garbled inputs: exit 2, no result written -----------------------------------

def _bad(b16, tmp_path, foot=A.FOOTPRINTS, want=""):
    js = tmp_path / "area_check.json"
    js.write_text('{"verdict": "pass"}')       # a stale result must not survive
    rc = A.main(["--out", str(b16), "--json", str(js), "--footprints", str(foot)])
    assert rc == 2 and not js.exists()
    with pytest.raises(A.AreaInputError, match=want):
        A.check(str(b16), str(foot))


def test_footprint_table_missing(b16, tmp_path):
    _bad(b16, tmp_path, foot=tmp_path / "nofoot.json", want="footprint table missing")


def test_footprint_table_garbled(b16, tmp_path):
    p = tmp_path / "foot.json"
    p.write_text(open(A.FOOTPRINTS).read()[:500])
    _bad(b16, tmp_path, foot=p, want="garbled")


@pytest.mark.parametrize("edit,want", [
    (lambda f: f.pop("tg"), "no tg section"),
    (lambda f: f["rppd"].clear(), "no rppd section"),
    (lambda f: f["tg"][3].update(height="2.36"), "not a finite number"),
    (lambda f: f["inverter"].update(width=float("nan")), "not a finite number"),
    (lambda f: f["rppd"][0].update(pitch_cc=-1.0), "not positive"),
    (lambda f: f["rppd"][0].pop("pitch_cc"), "row without"),
])
def test_footprint_table_sections_garbled(b16, tmp_path, edit, want):
    f = json.load(open(A.FOOTPRINTS))
    edit(f)
    p = tmp_path / "foot.json"
    p.write_text(json.dumps(f))
    _bad(b16, tmp_path, foot=p, want=want)


def test_design_json_missing(b16, tmp_path):
    (b16 / "design.json").unlink()
    _bad(b16, tmp_path, want="design.json missing")


@pytest.mark.parametrize("text,want", [("{", "garbled"), ("[]", "not an object"),
                                       ('{"taps": 16, "cell": "ladder16", "arch": "binary"}', "no devices"),
                                       ('{"taps": 16, "cell": "ladder16", "arch": "binary", "devices": []}', "no devices")])
def test_design_json_garbled(b16, tmp_path, text, want):
    (b16 / "design.json").write_text(text)
    _bad(b16, tmp_path, want=want)


def _edit_design(b16, fn):
    d = json.load(open(b16 / "design.json"))
    fn(d)
    (b16 / "design.json").write_text(json.dumps(d))


def test_unknown_leaf_is_refused(b16, tmp_path):
    _edit_design(b16, lambda d: d["devices"].append(dict(name="MDNL0_0_0", model="sg13_lv_nmos",
                                                           terms=["a", "b", "VSS", "VSS"], w=1.0, l=0.13,
                                                           leaf="onehot_decoder", where={})))
    _bad(b16, tmp_path, want="leaf 'onehot_decoder' has no footprint")


def test_unpaired_switch_is_refused(b16, tmp_path):
    _edit_design(b16, lambda d: d["devices"].remove(next(x for x in d["devices"] if x["name"].startswith("MTP"))))
    _bad(b16, tmp_path, want="needs MTN")


def test_device_model_not_its_leafs_is_refused(b16, tmp_path):
    _edit_design(b16, lambda d: next(x for x in d["devices"] if x["leaf"] == "rppd_segment").update(model="sg13_lv_nmos"))
    _bad(b16, tmp_path, want="but model")


def test_device_size_garbled_is_refused(b16, tmp_path):
    _edit_design(b16, lambda d: d["devices"][5].update(w=None))
    _bad(b16, tmp_path, want="not a finite number")


def test_arch_without_a_band_is_refused(b16, tmp_path):
    _edit_design(b16, lambda d: d.update(arch="tree4"))
    _bad(b16, tmp_path, want="no measured GDS / footprint band")


def test_binary_devices_under_tree2_are_refused(b16, tmp_path):
    """tree2 draws every inverter as an address inverter cell (where level "addr"): the binary
    design's inverters, relabelled tree2, cannot be placed and are refused, not counted."""
    _edit_design(b16, lambda d: d.update(arch="tree2"))
    _bad(b16, tmp_path, want="draws it as a decoder cell of level addr")


def test_binary_needs_no_decoder_rows(b16, tmp_path):
    """A table without the dec_cell section (the binary arch draws no decoder cell) still serves
    the binary build, with the same figures."""
    rc0, rec0 = run(b16, tmp_path)
    f = json.load(open(A.FOOTPRINTS))
    f.pop("dec_cell")
    p = tmp_path / "foot_nodec.json"
    p.write_text(json.dumps(f))
    rc, rec = run(b16, tmp_path, foot=p)
    assert rc == rc0 == 0 and rec["ratio"] == rec0["ratio"] and rec["footprint"]["parts"] == rec0["footprint"]["parts"]


@pytest.mark.parametrize("name", [f"{CELL}.gds", f"{CELL}.lef", os.path.join("results", "area.json")])
def test_view_missing(b16, tmp_path, name):
    (b16 / name).unlink()
    _bad(b16, tmp_path, want="missing")


def test_gds_garbled(b16, tmp_path):
    p = b16 / f"{CELL}.gds"
    p.write_bytes(p.read_bytes()[:300])
    _bad(b16, tmp_path, want="GDS")


def test_gds_without_the_top_cell(b16, tmp_path):
    p = str(b16 / f"{CELL}.gds")
    lib = gdstk.read_gds(p)
    next(c for c in lib.top_level() if c.name == CELL).name = "other"
    lib.write_gds(p)
    _bad(b16, tmp_path, want=f"no top cell {CELL}")


def test_lef_without_size(b16, tmp_path):
    p = b16 / f"{CELL}.lef"
    p.write_text(re.sub(r"^\s*SIZE.*$", "", p.read_text(), flags=re.M))
    _bad(b16, tmp_path, want="no SIZE line")


@pytest.mark.parametrize("text,want", [('{"taps": 64, "area_mm2": 0.0025}', "for 64 taps"),
                                       ('{"taps": 16}', "no 'area_mm2'"),
                                       ('{"taps": 16, "area_mm2": "0.0025"}', "not a finite number"),
                                       ("nonsense", "garbled")])
def test_area_json_garbled(b16, tmp_path, text, want):
    (b16 / "results" / "area.json").write_text(text)
    _bad(b16, tmp_path, want=want)


# ---- the judge: every compared pair in both orders -------------------------------------------

def test_rel_diff_is_symmetric():
    for a, b in ((1.0, 2.0), (3.0, 1.5), (1.0, 1.0 + 3e-6)):
        assert A.rel_diff(a, b) == A.rel_diff(b, a)
    assert A.rel_diff(1.0, 2.0) == 0.5


BAND = (2.0, 4.5)


def _judge(gds=(10.0, 30.0), lef=(10.0, 30.0), aj=300.0, fp=100.0):
    checks, reasons = A.judge(gds, lef, aj, fp, BAND)
    return sorted(c["name"] for c in checks if not c["ok"]), reasons


@pytest.mark.parametrize("f", [1 + 2e-6, 1 / (1 + 2e-6)])
def test_judge_lef_width_just_past_either_side(f):
    bad, reasons = _judge(lef=(10.0 * f, 30.0))
    assert bad == ["gds_vs_lef_area", "gds_vs_lef_width"] and len(reasons) == 2
    bad, _ = _judge(gds=(10.0 * f, 30.0), aj=300.0 * f)      # the same pair, the GDS the other one
    assert bad == ["gds_vs_lef_area", "gds_vs_lef_width"]


@pytest.mark.parametrize("f", [1 + 0.5e-6, 1 / (1 + 0.5e-6)])
def test_judge_lef_just_inside_either_side(f):
    assert _judge(lef=(10.0, 30.0 * f))[0] == []
    assert _judge(gds=(10.0, 30.0 * f), aj=300.0 * f)[0] == []


@pytest.mark.parametrize("f", [1 + 2e-6, 1 / (1 + 2e-6)])
def test_judge_area_json_either_side(f):
    assert _judge(aj=300.0 * f)[0] == ["gds_vs_area_json"]
    assert _judge(aj=300.0 * (1 + (f - 1) / 4))[0] == []


def test_judge_ratio_band_both_ends():
    # gds / fp = 300 / fp: just below k_lo, just inside, just inside k_hi, just above
    assert _judge(fp=300.0 / 1.999)[0] == ["ratio_ge_k_lo"]
    assert _judge(fp=300.0 / 2.001)[0] == []
    assert _judge(fp=300.0 / 4.499)[0] == []
    assert _judge(fp=300.0 / 4.501)[0] == ["ratio_le_k_hi"]


def test_judge_footprint_against_gds_both_orders():
    # footprint larger than the bbox: the lower bound fails (and the ratio with it)
    bad, _ = _judge(fp=300.1)
    assert bad == ["footprint_le_gds", "ratio_ge_k_lo"]
    # the bbox larger: the lower bound holds (band set to 1 so the bound alone is seen)
    checks, _ = A.judge((10.0, 30.0), (10.0, 30.0), 300.0, 299.9, (1.0, 4.5))
    assert all(c["ok"] for c in checks)
    checks, _ = A.judge((10.0, 30.0), (10.0, 30.0), 300.0, 300.1, (0.5, 4.5))
    assert [c["name"] for c in checks if not c["ok"]] == ["footprint_le_gds"]


# ---- footprints: table, formula, refusals ----------------------------------------------------

def test_footprint_of_the_binary_16_design_by_hand():
    d = D.build(16).to_dict()
    total, parts = A.footprint_sum(d["devices"], A.load_footprints(A.FOOTPRINTS))
    # rppd 1 x 2: 1.4 x 2.56; tg 1/1: 2.55 x 2.36; inverter 0.5/1: 2.55 x 2.19
    want = 17 * 1.4 * 2.56 + 120 * 2.55 * 2.36 + 16 * 2.55 * 2.19
    assert abs(total - want) < 1e-6


def test_formula_sizes_and_its_refusals(tmp_path):
    rows = A.load_footprints(A.FOOTPRINTS)
    w, p, src = A.rppd_fp(rows, 14.65, 0.5)
    assert (round(w, 6), round(p, 6)) == (15.05, 1.06) and src.startswith("formula")
    # a 0.15 um pmos is a dog-bone: 0.06 um wider, its gate pad a track lower (0.10 um taller)
    w, h, src = A.core_fp(rows, "tg", 2.5, 0.15, 0.13)
    assert (round(w, 6), round(h, 6)) == (2.61, 3.96) and src.startswith("formula")
    w, h, src = A.core_fp(rows, "inverter", 4.0, 4.0, 0.13)
    assert (round(w, 6), round(h, 6)) == (2.55, 5.19) and src.startswith("formula")
    assert A.core_fp(rows, "tg", 1.0, 1.0, 0.13)[2] == "table"
    with pytest.raises(A.AreaInputError, match="L = 0.5"):
        A.core_fp(rows, "tg", 1.0, 1.0, 0.5)
    # a table that does not bear the rule out: sizes off the table are refused, the table's own kept
    rows["rppd"][3]["pitch_cc"] += 0.1
    with pytest.raises(A.AreaInputError, match="does not bear out"):
        A.rppd_fp(rows, 14.65, 0.5)
    assert A.rppd_fp(rows, 1.0, 2.0)[2] == "table"
    i = next(j for j, r in enumerate(rows["tg"]) if (r["wn"], r["wp"]) == (2.0, 0.15))
    rows["tg"][i]["height"] += 0.1
    with pytest.raises(A.AreaInputError, match="does not bear out"):
        A.core_fp(rows, "tg", 2.5, 0.15, 0.13)


def test_tree2_design_under_binary_rules_is_refused_on_its_decoder_leaf():
    d = D.build(16, "tree2").to_dict()
    rows = A.load_footprints(A.FOOTPRINTS)
    with pytest.raises(A.AreaInputError, match="onehot_decoder"):
        A.footprint_sum(d["devices"], rows)            # arch binary: no decoder cells


# ---- arch tree2 -----------------------------------------------------------------------------

def _dec_row(f, n, ptie, vdd="M3"):
    return next(r for r in f["dec_cell"] if (r["n"], r["ptie"], r["vdd_layer"]) == (n, ptie, vdd))


def test_tree2_16_footprint_by_hand():
    """The 16-tap tree2 design (no layout needed): 17 segments of 3 rppd fingers (formula), 80
    transmission gates 2.0/0.15 (table, the dog-bone pmos row), 16 low decoder lines (2-input
    NAND; side cells, both ties), 16 high lines and 16 address inverters in the foot's row of 32
    cells, 16 of them with a P+ tie: given to the address inverters, whose tie costs less."""
    d = D.build(16, "tree2").to_dict()
    f = json.load(open(A.FOOTPRINTS))
    total, parts = A.footprint_sum(d["devices"], A.load_footprints(A.FOOTPRINTS), "tree2")
    s = d["sizes"]
    seg = s["RPPD_M"] * (s["RPPD_W"] + 0.4) * (s["RPPD_L"] + 0.56)
    tg = next(r for r in f["tg"] if (r["wn"], r["wp"]) == (2.0, 0.15))
    assert (tg["width"], tg["height"]) == (2.61, 3.46)
    area = lambda r: r["width"] * r["height"]
    side, foot, addr = _dec_row(f, 2, True, "M2"), _dec_row(f, 2, False), _dec_row(f, 0, True)
    assert area(addr) - area(_dec_row(f, 0, False)) < area(_dec_row(f, 2, True)) - area(foot)
    want = 17 * seg + 80 * 2.61 * 3.46 + 16 * area(side) + 16 * area(foot) + 16 * area(addr)
    assert abs(total - want) < 1e-6
    assert abs(want - (17 * 3 * 15.05 * 1.06 + 80 * 2.61 * 3.46 + 16 * 6.99 * 5.77 + 16 * 6.45 * 5.77
                       + 16 * 4.62 * 5.29)) < 1e-6
    counts = {}
    for p in parts:
        counts[p["leaf"]] = counts.get(p["leaf"], 0) + p["count"]
    assert counts == {"rppd_segment": 15, "dummy_segment": 2, "tap_switch": 80, "onehot_decoder": 32,
                      "inverter": 16}
    assert {p["source"] for p in parts if p["leaf"] not in A.RPPD_LEAVES} == {"table"}


@pytest.mark.parametrize("taps,n", [(64, 3), (256, 4)])
def test_tree2_larger_designs_take_their_nand_rows(taps, n):
    d = D.build(taps, "tree2").to_dict()
    _, parts = A.footprint_sum(d["devices"], A.load_footprints(A.FOOTPRINTS), "tree2")
    assert {p["size"]["n"] for p in parts if p["leaf"] == "onehot_decoder"} == {n}
    # the foot's cells: ceil(N / 2) with a P+ tie
    foot = [p for p in parts if p["size"].get("place") == "foot"]
    n_foot = sum(p["count"] for p in foot)
    assert sum(p["count"] for p in foot if p["size"]["ptie"]) == (n_foot + 1) // 2


_T2 = sizing.tree2_sizes(16)
T2_RPPD = [(_T2["RPPD_W"], _T2["RPPD_L"])]    # the tree2 segment finger: a size the formula gives


@pytest.fixture(scope="module")
def t16_build(tmp_path_factory):
    """A real 16-tap tree2 compile (the command the flow runs), once for the module."""
    out = tmp_path_factory.mktemp("tree2") / "ladder16"
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--arch", "tree2",
                        "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return out


@pytest.fixture
def t16(t16_build, tmp_path):
    """A copy of the tree2 build's inputs of the area check (the tests edit it)."""
    out = tmp_path / CELL
    (out / "results").mkdir(parents=True)
    for f in ("design.json", f"{CELL}.gds", f"{CELL}.lef", os.path.join("results", "area.json")):
        shutil.copy(t16_build / f, out / f)
    return out


def test_tree2_real_16_tap_build_passes(t16, tmp_path):
    rc, rec = run(t16, tmp_path)
    assert rc == 0 and rec["verdict"] == "pass", rec["reasons"]
    assert rec["arch"] == "tree2" and rec["taps"] == 16 and failed(rec) == []
    lo, hi = A.RATIO_BAND["tree2"]
    assert (rec["band"]["k_lo"], rec["band"]["k_hi"]) == (lo, hi)
    assert lo <= rec["ratio"] <= hi
    total, _ = A.footprint_sum(json.load(open(t16 / "design.json"))["devices"],
                               A.load_footprints(A.FOOTPRINTS), "tree2")
    assert abs(rec["footprint"]["sum_um2"] - total) < 1e-9
    # the flow's command line
    js = tmp_path / "cli.json"
    p = subprocess.run([sys.executable, "-m", "ladder.area", "--out", str(t16), "--json", str(js)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and "PASS" in p.stdout and js.exists(), p.stdout + p.stderr


def test_tree2_side_cells_are_the_tables(t16_build):
    """The low decoder's cells are GDS sub-cells of their own: their boxes are the table's
    dec_cell rows (n = 2, VDD on Metal2, with the P+ tie) exactly."""
    f = json.load(open(A.FOOTPRINTS))
    r = _dec_row(f, 2, True, "M2")
    lib = gdstk.read_gds(str(t16_build / f"{CELL}.gds"), unit=1e-6)
    boxes = [c.bounding_box() for c in lib.cells if re.search(r"_dec_L\d+_\d+$", c.name)]
    assert len(boxes) == 16
    for (x0, y0), (x1, y1) in boxes:
        assert abs((x1 - x0) - r["width"]) < 1e-6 and abs((y1 - y0) - r["height"]) < 1e-6


@pytest.mark.parametrize("s,bad", [(1 / math.sqrt(2), "ratio_ge_k_lo"), (math.sqrt(2), "ratio_le_k_hi")])
def test_tree2_bbox_halved_or_doubled_fails(t16, tmp_path, s, bad):
    magnify_gds(t16, s)
    views_follow_gds(t16)
    rc, rec = run(t16, tmp_path)
    assert rc == 1 and failed(rec) == [bad], rec["reasons"]


@pytest.mark.parametrize("s,bad", [(2, "ratio_ge_k_lo"), (0.5, "ratio_le_k_hi")])
def test_tree2_footprints_doubled_or_halved_fail(t16, tmp_path, s, bad):
    rc0, rec0 = run(t16, tmp_path)
    rc, rec = run(t16, tmp_path, foot=foot_scaled(tmp_path, s, T2_RPPD))
    assert rc == 1 and failed(rec) == [bad], rec["reasons"]
    assert abs(rec["footprint"]["sum_um2"] - s * rec0["footprint"]["sum_um2"]) < 1e-6 * rec0["footprint"]["sum_um2"]


def _ratio_at(t16, tmp_path, target, how):
    """Move the real build's ratio to target: by the GDS box (LEF and area.json following it) or
    by the footprint table. Returns the failing checks."""
    rc0, rec0 = run(t16, tmp_path)
    r0 = rec0["ratio"]
    foot = A.FOOTPRINTS
    if how == "bbox":
        magnify_gds(t16, math.sqrt(target / r0))
        views_follow_gds(t16)
    else:
        foot = foot_scaled(tmp_path, r0 / target, T2_RPPD)
    rc, rec = run(t16, tmp_path, foot=foot)
    assert abs(rec["ratio"] / target - 1) < 1e-4
    return rc, failed(rec)


@pytest.mark.parametrize("how", ["bbox", "footprints"])
@pytest.mark.parametrize("end,f,want", [
    (0, 1 - 1e-3, ["ratio_ge_k_lo"]), (0, 1 + 1e-3, []),        # k_lo: just below fails, just above passes
    (1, 1 - 1e-3, []), (1, 1 + 1e-3, ["ratio_le_k_hi"]),        # k_hi: just below passes, just above fails
])
def test_tree2_band_limits_both_sides(t16, tmp_path, how, end, f, want):
    rc, bad = _ratio_at(t16, tmp_path, A.RATIO_BAND["tree2"][end] * f, how)
    assert bad == want and rc == (1 if want else 0)


def test_tree2_band_catches_a_factor_2_at_every_measured_size():
    """The band against the measured ratios (the comment at RATIO_BAND): each inside, each
    halved below k_lo, each doubled above k_hi, with some room."""
    lo, hi = A.RATIO_BAND["tree2"]
    for r in (3.485, 2.974, 2.552):
        assert lo * 1.15 < r < hi / 1.15
        assert r / 2 < lo / 1.15 and r * 2 > hi * 1.15


def _bad_t16(t16, tmp_path, foot=A.FOOTPRINTS, want=""):
    js = tmp_path / "area_check.json"
    js.write_text('{"verdict": "pass"}')
    rc = A.main(["--out", str(t16), "--json", str(js), "--footprints", str(foot)])
    assert rc == 2 and not js.exists()
    with pytest.raises(A.AreaInputError, match=want):
        A.check(str(t16), str(foot))


@pytest.mark.parametrize("drop", [
    lambda r: r["n"] == 2,                                        # no 2-input line at all
    lambda r: r["n"] == 2 and not r["ptie"] and r["vdd_layer"] == "M3",   # the foot's untied variant
    lambda r: r["n"] == 2 and r["vdd_layer"] == "M2",             # the side's variant
    lambda r: r["n"] == 0,                                        # no address inverter
])
def test_tree2_decoder_cell_missing_from_the_table_is_refused(t16, tmp_path, drop):
    f = json.load(open(A.FOOTPRINTS))
    f["dec_cell"] = [r for r in f["dec_cell"] if not drop(r)]
    p = tmp_path / "foot.json"
    p.write_text(json.dumps(f))
    _bad_t16(t16, tmp_path, foot=p, want="not in the footprint table's dec_cell rows")


def test_tree2_table_without_decoder_rows_is_refused(t16, tmp_path):
    f = json.load(open(A.FOOTPRINTS))
    f.pop("dec_cell")
    p = tmp_path / "foot.json"
    p.write_text(json.dumps(f))
    _bad_t16(t16, tmp_path, foot=p, want="not in the footprint table's dec_cell rows")


@pytest.mark.parametrize("edit", [
    lambda d: [x.update(w=5.0) for x in d["devices"] if x["name"].startswith("MDNH0_1_")],  # NAND nmos
    lambda d: [x.update(w=3.0) for x in d["devices"] if x["name"] == "MDIPL2_3"],           # line inverter
    lambda d: [x.update(w=2.0) for x in d["devices"] if x["name"] == "MIN1_2"],             # address inverter
    lambda d: [x.update(l=0.15) for x in d["devices"] if x["name"].startswith(("MDNL0_0_", "MDPL0_0_", "MDINL0_0", "MDIPL0_0"))],
])
def test_tree2_decoder_size_not_in_the_table_is_refused(t16, tmp_path, edit):
    _edit_design(t16, edit)
    _bad_t16(t16, tmp_path, want="not in the footprint table's dec_cell rows")


@pytest.mark.parametrize("edit,want", [
    (lambda d: d["devices"].remove(next(x for x in d["devices"] if x["name"] == "MDIPH1_2")),
     "needs an inverter nmos and pmos"),
    (lambda d: d["devices"].remove(next(x for x in d["devices"] if x["name"] == "MDPL0_3_1")),
     "not one NAND"),
    (lambda d: next(x for x in d["devices"] if x["name"] == "MDNL0_3_1").update(w=3.0),
     "NAND nmos of unequal W"),
    (lambda d: next(x for x in d["devices"] if x["name"] == "MIN0_0")["where"].pop("level"),
     "cannot place it"),
    (lambda d: next(x for x in d["devices"] if x["name"] == "MDINL0_0").update(name="MXINL0_0"),
     "not named MDIN"),
])
def test_tree2_decoder_line_garbled_is_refused(t16, tmp_path, edit, want):
    _edit_design(t16, edit)
    _bad_t16(t16, tmp_path, want=want)
