"""The device characterisation table (tests/cases/switch_char.json, ladder.switchchar).

  (i)   the committed fixture loads, and its made_by is the command that makes it;
  (ii)  a rerun of the whole bench (6 decks, about 10 s of one core; here jobs 2 in a tmp
        run folder) reproduces every number of the fixture within 1e-6 relative;
  (iii) physical sense: checks that catch a swapped device, corner or a factor of 2;
  (iv)  load() refuses a damaged table; the runner refuses a run whose log misses its DONE
        line or whose result file holds a garbled line (small texts and copies of a real
        run folder, all in tmp_path).
"""
import copy
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder import switchchar as sc  # noqa: E402

FIXTURE = ROOT / "tests" / "cases" / "switch_char.json"
COMMAND = "python -m ladder.switchchar --out tests/cases/switch_char.json"
REL_TOL = 1e-6


@pytest.fixture(scope="module")
def table():
    return sc.load(FIXTURE)


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    """The whole bench again, in a fresh run folder: (table, run folder)."""
    run_dir = tmp_path_factory.mktemp("switch_char_runs")
    t = sc.build_table(sc.load_spec(), run_dir, jobs=2, made_by="test rerun", log=lambda *_: None)
    return t, run_dir


def corners_supplies(t):
    return [(c, sc.supply_key(s)) for c in t["sections"] for s in t["supplies_v"]]


# ---- (i) the fixture ---------------------------------------------------------------------------

def test_fixture_loads_and_names_its_command(table):
    assert table["made_by"] == COMMAND
    assert table["ngspice"].startswith("ngspice-")
    spec = sc.load_spec()
    assert table["sections"] == {c: {"mos": v["mos"], "res": v["res"]} for c, v in spec["corners"].items()}
    assert table["supplies_v"] == [float(s) for s in spec["supplies_v"]]
    assert table["temperature_c"] == spec["temperature_c"]
    assert table["l_um"] == 0.13


def test_grids(table):
    for c, s in corners_supplies(table):
        g = table["ron"]["nmos"][c][s]
        assert g["v"][0] == 0 and g["v"][-1] == float(s)
        assert np.allclose(np.diff(g["v"][:-1]), 0.025)
        assert g["w_um"] == [0.15, 0.3, 0.5, 1, 2, 3, 4, 6, 8]
        cg = table["c_off"]["pmos"][c][s]
        assert cg["v"][0] == 0 and cg["v"][-1] == float(s) and np.allclose(np.diff(cg["v"][:-1]), 0.1)
        tg = table["tg"][c][s]
        assert list(zip(tg["wn_um"], tg["wp_um"])) == [(1, 1), (2, 0.15), (0.15, 2), (4, 4)]


# ---- (ii) a rerun reproduces the fixture ------------------------------------------------------

def _compare(a, b, path, bad):
    if isinstance(a, dict):
        if not isinstance(b, dict) or set(a) != set(b):
            bad.append(f"{path}: keys {sorted(a) if isinstance(a, dict) else a} vs "
                       f"{sorted(b) if isinstance(b, dict) else b}")
            return
        for k in a:
            _compare(a[k], b[k], f"{path}.{k}", bad)
    elif isinstance(a, list):
        if not isinstance(b, list) or len(a) != len(b):
            bad.append(f"{path}: lengths differ")
            return
        for i, (x, y) in enumerate(zip(a, b)):
            _compare(x, y, f"{path}[{i}]", bad)
    elif isinstance(a, (int, float)) and not isinstance(a, bool):
        if not (isinstance(b, (int, float)) and math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0)):
            bad.append(f"{path}: {a!r} vs {b!r}")
    elif a != b:
        bad.append(f"{path}: {a!r} vs {b!r}")


def test_rerun_reproduces_fixture(table, rerun):
    new, _ = rerun
    ref = {k: v for k, v in table.items() if k != "made_by"}
    got = {k: v for k, v in new.items() if k != "made_by"}
    bad = []
    _compare(ref, got, "table", bad)
    assert not bad, f"{len(bad)} differences, first: {bad[:5]}"


# ---- (iii) physical sense ----------------------------------------------------------------------

def test_nmos_passes_low_pmos_passes_high(table):
    for c, s in corners_supplies(table):
        n = np.array(table["ron"]["nmos"][c][s]["ohm"])
        p = np.array(table["ron"]["pmos"][c][s]["ohm"])
        assert (n[:, 0] < p[:, 0]).all(), f"{c} {s}: nmos Ron at v=0 not below pmos"
        assert (p[:, -1] < n[:, -1]).all(), f"{c} {s}: pmos Ron at v=supply not below nmos"
        # and each in its own rail region by orders of magnitude
        assert (n[:, 0] < 1e4).all() and (p[:, -1] < 3e4).all()
        assert (p[:, 0] > 1e8).all() and (n[:, -1] > 1e8).all()


def test_ron_scales_with_width(table):
    r1 = sc.ron(table, "nmos", "tt", 1.08, 1, 0.1)
    r2 = sc.ron(table, "nmos", "tt", 1.08, 2, 0.1)
    assert 0.4 <= r2 / r1 <= 0.6, r2 / r1
    # the kit facts' 2 um nmos at ss, 1.08 V: 472 / 541 / 769 / 1,273 ohm at 0.05 / 0.1 / 0.2 / 0.3 V
    for v, want in ((0.05, 472), (0.1, 541), (0.2, 769), (0.3, 1273)):
        got = sc.ron(table, "nmos", "ss", 1.08, 2, v)
        assert abs(got / want - 1) < 0.03, (v, got, want)


def test_ss_above_ff(table):
    for d in sc.DEVS:
        for s in map(sc.supply_key, table["supplies_v"]):
            ss = np.array(table["ron"][d]["ss"][s]["ohm"])
            ff = np.array(table["ron"][d]["ff"][s]["ohm"])
            if s == "1.08":
                assert (ss > ff).all(), f"{d} {s}: ss Ron not above ff Ron everywhere"
            else:
                # at 1.32 V the wide nmos near v = 0 (full overdrive) has ss and ff within 1 %
                # (ff up to 0.98 % above ss at W >= 6 um, v <= 0.025 V); elsewhere ss is above
                assert (ss > 0.98 * ff).all(), f"{d} {s}"
                assert (ss > ff).mean() > 0.99, f"{d} {s}"
            # and clearly above in the middle of the range (0.3 V nmos, supply - 0.3 V pmos)
            v = np.array(table["ron"][d]["ss"][s]["v"])
            j = int(np.argmin(abs(v - (0.3 if d == "nmos" else float(s) - 0.3))))
            assert (ss[:, j] > 1.1 * ff[:, j]).all(), f"{d} {s} at {v[j]} V"


def test_tg_is_parallel_of_single_devices(table):
    worst = 0.0
    for c, s in corners_supplies(table):
        g = table["tg"][c][s]
        for k, (wn, wp) in enumerate(zip(g["wn_um"], g["wp_um"])):
            for j, v in enumerate(g["v"]):
                par = sc.tg_ron(table, c, s, wn, wp, v)
                worst = max(worst, abs(g["ohm"][k][j] / par - 1))
    assert worst < 0.05, worst


def test_rppd_corners_and_formula(table):
    wcs = np.array(table["rppd"]["ss"]["ohm"])
    typ = np.array(table["rppd"]["tt"]["ohm"])
    bcs = np.array(table["rppd"]["ff"]["ohm"])
    assert table["sections"]["ss"]["res"] == "res_wcs" and table["sections"]["ff"]["res"] == "res_bcs"
    assert (wcs > typ).all() and (typ > bcs).all()
    g = table["rppd"]["tt"]
    r = g["ohm"][g["w_um"].index(1)][g["l_um"].index(2)]
    want = 260 * 2 / 1.012 + 70 / 1
    assert abs(r / want - 1) < 0.02, (r, want)
    # the fit the reader uses meets every measured geometry and the kit facts' sheet values
    for c, rsh in (("tt", 260), ("ss", 286), ("ff", 234)):
        f = sc.rppd_fit(table, c)
        assert f["max_rel_err"] < 1e-3
        assert abs(f["rsh_ohm_sq"] / rsh - 1) < 0.01 and abs(f["rhead_ohm_um"] / 70 - 1) < 0.02
        gg = table["rppd"][c]
        for i, w in enumerate(gg["w_um"]):
            for j, l in enumerate(gg["l_um"]):
                assert abs(sc.rppd_ohm(table, c, w, l) / gg["ohm"][i][j] - 1) < 1e-3


def test_rppd_capacitance(table):
    # the kit's rppd subcircuit (resistors_mod.lib): two areas 0.5*(L + 0.86)*W at 90 aF/um^2
    # and two perimeters (L + 0.86 + W) at 25 aF/um
    for c in table["sections"]:
        cb = table["rppd"][c]["c_bulk"]
        for w, l, f in zip(cb["w_um"], cb["l_um"], cb["f"]):
            want = 2 * 0.5 * (l + 0.86) * w * 90e-18 + 2 * (l + 0.86 + w) * 25e-18
            assert abs(f / want - 1) < 0.01, (c, w, l, f, want)


def test_capacitances_in_range(table):
    # kit facts: an off transmission gate loads a bus with 1.6..1.74 fF per um of W (n + p)
    for v in (0.1, 0.5, 0.9):
        both = sum(sc.c_off_per_um(table, d, "tt", 1.08, v, w=1) for d in sc.DEVS)
        assert 1.5e-15 < both < 1.85e-15, (v, both)
    # nmos gate: 12.6 fF/um^2 in inversion -> 1.64 fF/um at L = 0.13 um, plus overlaps
    cg = sc.c_gate_per_um(table, "nmos", "tt", 1.08, 0.0, w=4)
    assert 1.64e-15 < cg < 2.6e-15, cg
    # the on device adds its channel: more at one terminal than the off device, where it conducts
    for d, v in (("nmos", 0.1), ("pmos", 0.98)):
        assert sc.c_on_per_um(table, d, "tt", 1.08, v, w=1) > 1.15 * sc.c_off_per_um(table, d, "tt", 1.08, v, w=1)


def test_readers(table):
    g = table["ron"]["nmos"]["tt"]["1.08"]
    # measured points come back exactly; interpolation lies between neighbours
    assert sc.ron(table, "nmos", "tt", 1.08, 2, 0.1) == pytest.approx(g["ohm"][4][4], rel=1e-12)
    mid = sc.ron(table, "nmos", "tt", 1.08, 1.5, 0.1)
    assert g["ohm"][4][4] < mid < g["ohm"][3][4]
    with pytest.raises(ValueError):
        sc.ron(table, "nmos", "tt", 1.08, 0.1, 0.1)        # below the kit minimum width
    with pytest.raises(ValueError):
        sc.ron(table, "nmos", "tt", 1.08, 10, 0.1)         # above the measured range
    with pytest.raises(ValueError):
        sc.ron(table, "nmos", "tt", 1.08, 1, 1.2)          # above the supply
    with pytest.raises(ValueError):
        sc.ron(table, "nmos", "tt", 1.2, 1, 0.1)           # a supply not measured
    per = [sc.c_off_per_um(table, "pmos", "ss", 1.32, 0.3, w=w) for w in (0.15, 1, 4)]
    assert sc.c_off_per_um(table, "pmos", "ss", 1.32, 0.3) == max(per)
    with pytest.raises(ValueError):
        sc.rppd_ohm(table, "tt", 0.3, 2)


# ---- (iv) damaged inputs fail ------------------------------------------------------------------

def _write(tmp_path, t, name="t.json"):
    p = tmp_path / name
    p.write_text(json.dumps(t))
    return p


@pytest.mark.parametrize("section", ["ron", "tg", "c_off", "c_on", "c_gate", "rppd", "made_by"])
def test_load_refuses_missing_section(table, tmp_path, section):
    t = copy.deepcopy(table)
    del t[section]
    with pytest.raises(ValueError, match=section):
        sc.load(_write(tmp_path, t))


def test_load_refuses_missing_corner_supply(table, tmp_path):
    t = copy.deepcopy(table)
    del t["c_gate"]["pmos"]["ff"]["1.32"]
    with pytest.raises(ValueError, match="c_gate.pmos.ff"):
        sc.load(_write(tmp_path, t))


def test_load_refuses_nan(table, tmp_path):
    t = copy.deepcopy(table)
    t["ron"]["pmos"]["ss"]["1.08"]["ohm"][3][7] = float("nan")
    with pytest.raises(ValueError, match=r"ron\.pmos\.ss\.1\.08\.ohm\[3\]\[7\].*finite"):
        sc.load(_write(tmp_path, t))


def test_load_refuses_zero(table, tmp_path):
    t = copy.deepcopy(table)
    t["c_off"]["nmos"]["tt"]["1.08"]["f_per_um"][1][2] = 0.0
    with pytest.raises(ValueError, match="positive"):
        sc.load(_write(tmp_path, t))
    t = copy.deepcopy(table)
    t["rppd"]["ff"]["ohm"][0][0] = -1.0
    with pytest.raises(ValueError, match="positive"):
        sc.load(_write(tmp_path, t))


def test_load_refuses_truncated_file(tmp_path):
    text = FIXTURE.read_text()
    p = tmp_path / "cut.json"
    p.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match="JSON"):
        sc.load(p)


LOG_OK = """Circuit: * switch_char
No. of Data Rows : 1
SWITCH_CHAR_DONE
Note: Simulation executed from .control section
"""
BLOCK_OK = """ v-sweep  vpass  i_a  i_b
 0.0e+00  0.0e+00  1.0e-06  2.0e-06
 1.0e+00  2.5e-02  1.1e-06  2.1e-06
"""
EXPECT = [("x", "v-sweep", ["vpass", "i_a", "i_b"], 2)]


def test_check_log_small_texts():
    sc.check_log(LOG_OK)
    with pytest.raises(sc.CharError, match="SWITCH_CHAR_DONE"):
        sc.check_log(LOG_OK.replace("SWITCH_CHAR_DONE\n", ""))
    with pytest.raises(sc.CharError, match="printed"):
        sc.check_log("Error: unknown subckt: xm1\n" + LOG_OK)


def test_parse_blocks_small_texts():
    got = sc.parse_blocks(BLOCK_OK, EXPECT, "t")
    assert got["x"].shape == (2, 3)
    for bad, why in ((BLOCK_OK.replace("1.1e-06", "1.1e-0x6"), "unparsable"),
                     (BLOCK_OK.replace(" 2.1e-06", ""), "fields"),
                     (BLOCK_OK.replace("1.1e-06", "nan"), "non-finite"),
                     (BLOCK_OK.replace("i_b", "i_c"), "header"),
                     ("\n".join(BLOCK_OK.splitlines()[:2]), "rows"),
                     (BLOCK_OK + " 2.0 0.05 1 2\n", "after the last block"),
                     ("", "missing")):
        with pytest.raises(sc.CharError, match=why):
            sc.parse_blocks(bad, EXPECT, "t")


def _copy_run(run_dir, tmp_path):
    run = next(r for r in sc.plan(sc.load_spec()) if r["name"] == "tt_1.08")
    folder = tmp_path / run["name"]
    shutil.copytree(Path(run_dir) / run["name"], folder)
    return run, folder, sc.deck(run)[1]


def test_runner_reads_a_real_run(rerun, tmp_path):
    run, folder, blocks = _copy_run(rerun[1], tmp_path)
    res = sc.read_results(folder, blocks, run)
    assert res["ron"]["nmos"]["ohm"] == rerun[0]["ron"]["nmos"]["tt"]["1.08"]["ohm"]


def test_runner_fails_without_done_line(rerun, tmp_path):
    run, folder, blocks = _copy_run(rerun[1], tmp_path)
    log = folder / "ngspice.log"
    log.write_text(log.read_text().replace(sc.DONE, ""))
    with pytest.raises(sc.CharError, match=sc.DONE):
        sc.read_results(folder, blocks, run)


def test_runner_fails_on_garbled_result_line(rerun, tmp_path):
    run, folder, blocks = _copy_run(rerun[1], tmp_path)
    p = folder / sc.DCFILE
    lines = p.read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2] + "#?" + lines[5][len(lines[5]) // 2 + 2:]
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(sc.CharError, match=sc.DCFILE):
        sc.read_results(folder, blocks, run)


def test_runner_fails_on_missing_result_file(rerun, tmp_path):
    run, folder, blocks = _copy_run(rerun[1], tmp_path)
    (folder / sc.ACFILE).unlink()
    with pytest.raises(sc.CharError, match="missing"):
        sc.read_results(folder, blocks, run)


def test_runner_fails_on_non_positive_current(rerun, tmp_path):
    run, folder, blocks = _copy_run(rerun[1], tmp_path)
    p = folder / sc.OPFILE
    lines = p.read_text().splitlines()
    f = lines[3].split()
    f[2] = "0.000000000000e+00"
    lines[3] = " " + "  ".join(f)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(sc.CharError, match="not a positive number"):
        sc.read_results(folder, blocks, run)


def test_plan_follows_the_spec():
    spec = sc.load_spec()
    spec = copy.deepcopy(spec)
    spec["corners"] = {"xx": {"mos": "mos_ff", "res": "res_typ"}}
    spec["supplies_v"] = [1.2]
    runs = sc.plan(spec)
    assert [(r["name"], r["mos"], r["res"], r["supply_v"]) for r in runs] == [("xx_1.2", "mos_ff", "res_typ", 1.2)]
    vals, _ = sc.deck(runs[0])
    deck = sc.benchrun.fill((ROOT / "benches" / "switch_char.spice").read_text(), vals)
    assert ".lib cornerMOSlv.lib mos_ff" in deck and ".lib cornerRES.lib res_typ" in deck
    assert "VDD vdd 0 1.2\n" in deck and ".temp 27" in deck
    with pytest.raises(sc.CharError):
        sc.plan(spec, corners=["tt"])
