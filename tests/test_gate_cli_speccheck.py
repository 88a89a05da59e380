"""Gate tests of ladder.speccheck (its main and command line, row summaries, the area row) and of
ladder.measure's figures on unequal inputs. No ngspice, no flow build: every input is built
in tmp_path from Python (an ideal ladder is numpy's linspace; a run's stored figures come
from its own raw data through test_measure_speccheck._run). kickback.json and c2c.json (the
recovery and c2c rows, tested in test_gate_kickback_speccheck) are written passing by _main
unless a test says otherwise.

Every exit code is asserted together with its message and, where written, speccheck.json's
ok / exit_code / input_errors. Every worst value is checked on unequal inputs in both orders.
"""
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder import measure, speccheck
from test_measure_speccheck import SPEC, _bench, _del, _run, _set, ideal
from test_gate_kickback_speccheck import _c2c, _kick

ROOT = Path(__file__).resolve().parent.parent
ROWS = {r["id"]: r for r in SPEC["rows"]}
BIND = SPEC["binding"]["taps"]            # 256
BSUP = float(SPEC["binding"]["supply_v"])  # 1.08
I_NOM = 120e-6


# ---- helpers ----------------------------------------------------------------------------------

def _vc(taps=16, d=0.0, w=1, c=0.0, v=1.08):
    """(4, taps) tap voltages: steps 2..2+w-1 are (1+d) LSB and steps 9..9+w-1 (1-d) LSB (span
    and so the LSB unchanged): worst |DNL| = d, worst |INL| = d*w. Channel 2's tap 7 is moved
    by c LSB: c2c = |c|."""
    s = np.ones(taps - 1)
    s[2:2 + w] += d
    s[9:9 + w] -= d
    lsb = v / (taps - 1)
    one = np.concatenate([[0.0], np.cumsum(s)]) * lsb
    vc = np.tile(one, (4, 1))
    vc[2, 7] += c * lsb
    return vc


def _r(form="schematic", corner="tt", supply=1.08, taps=16, i_a=I_NOM, **kw):
    return _run(form, corner, supply, _vc(taps, **kw), np.full(taps, i_a))


def _area(taps, a=0.0025):
    return {"taps": taps, "area_mm2": a, "source": "test: made in tmp_path"}


def _write(out, bench=None, area=None, kick=None, c2c=None):
    """Write results/bench.json, area.json, kickback.json and c2c.json (a str is written as it
    stands; None: the file is not written)."""
    res = out / "results"
    res.mkdir(parents=True, exist_ok=True)
    for name, data in (("bench.json", bench), ("area.json", area), ("kickback.json", kick), ("c2c.json", c2c)):
        if data is not None:
            (res / name).write_text(data if isinstance(data, str) else json.dumps(data, indent=1))


DEFAULT = object()


def _main(tmp_path, capsys, bench, area, taps=16, kick=DEFAULT, c2c=DEFAULT):
    """speccheck.main on the files given; kickback.json and c2c.json default to passing ones."""
    out = tmp_path / f"ladder{taps}"
    _write(out, bench, area, _kick(taps) if kick is DEFAULT else kick, _c2c(taps) if c2c is DEFAULT else c2c)
    code = speccheck.main(["--out", str(out), "--taps", str(taps)])
    cap = capsys.readouterr()
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["exit_code"] == code and sc["ok"] is (code == 0) and sc["taps"] == taps
    assert cap.out.rstrip().endswith(f"exit {code}")
    return code, cap.out, cap.err, sc


def _expect_input_error(code, err, sc, *msgs):
    assert code == 2, err
    assert sc["ok"] is False and sc["exit_code"] == 2 and sc["input_errors"]
    for m in msgs:
        assert f"INPUT ERROR: " in err and m in err, (m, err)
        assert any(m in e for e in sc["input_errors"]), (m, sc["input_errors"])


def _line(sc_or_lines, row, **match):
    lines = sc_or_lines["lines"] if isinstance(sc_or_lines, dict) else sc_or_lines
    hits = [x for x in lines if x["row"] == row and all(x[k] == v for k, v in match.items())]
    assert len(hits) == 1, (row, match, len(hits))
    return hits[0]


def _summ(rows_or_lines, row, spec=SPEC):
    rows = rows_or_lines if rows_or_lines and "worst" in rows_or_lines[0] else \
        speccheck.summaries(spec, rows_or_lines)
    return next(s for s in rows if s["row"] == row)


def _find_run(b, form, corner, supply):
    return next(r for r in b["runs"] if r["netlist"] == form and r["corner"] == corner
                and r["supply_v"] == supply)


# ---- main: good inputs, missing inputs --------------------------------------------------------

def test_main_good_inputs_exit_0(tmp_path, capsys):
    code, out, err, sc = _main(tmp_path, capsys, _bench(16), _area(16))
    assert code == 0, err
    assert err == ""
    assert sc["input_errors"] == [] and sc["binding_not_passing"] == []
    assert "No binding row at 16 taps" in out
    for row in ("dnl", "inl", "recovery", "c2c", "current", "area"):
        assert _summ(sc["rows"], row)["verdict"] == "PASS"
    assert _line(sc, "area")["verdict"] == "PASS"
    assert _line(sc, "area")["value"] == pytest.approx(0.0025)
    # recovery is read from kickback.json and c2c from c2c.json: every line ran and passed
    assert sc["complete"] is True and sc["all_pass"] is True
    # the static DC spread of bench.json is reported on its own line, not as the c2c row
    assert sc["reported"] == {"c2c_static_lsb": 0.0, "c2c_static_runs": len(speccheck.expected_runs(SPEC))}


def test_main_missing_bench_exit_2(tmp_path, capsys):
    code, out, err, sc = _main(tmp_path, capsys, None, _area(16))
    _expect_input_error(code, err, sc, "bench.json missing", "run python3 -m ladder.benchrun first")
    assert len(sc["input_errors"]) == 1
    dn = [x for x in sc["lines"] if x["row"] == "dnl"]
    assert dn and all(x["verdict"] == "NOT RUN" and x["note"] == "bench.json missing" for x in dn)


def test_main_no_results_folder_exit_2(tmp_path, capsys):
    out = tmp_path / "ladder16"
    code = speccheck.main(["--out", str(out), "--taps", "16"])
    err = capsys.readouterr().err
    assert code == 2 and "bench.json missing" in err
    assert "kickback.json missing" in err and "c2c.json missing" in err
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["exit_code"] == 2 and sc["ok"] is False


def test_main_missing_area_is_not_run_never_a_pass(tmp_path, capsys):
    # a MISSING area.json is "not run" (the compiler's area step did not run), not an input
    # error: at 16 taps every row is stretch, so the exit is 0, but the row is NOT RUN, never PASS
    code, out, err, sc = _main(tmp_path, capsys, _bench(16), None)
    assert code == 0, err
    assert sc["input_errors"] == []
    a = _line(sc, "area")
    assert a["verdict"] == "NOT RUN" and a["value"] is None and "area.json missing" in a["note"]
    assert _summ(sc["rows"], "area")["verdict"] == "NOT RUN"
    assert sc["all_pass"] is False and sc["complete"] is False


def test_main_missing_area_at_256_fails_the_binding_area_row(tmp_path, capsys):
    code, out, err, sc = _main(tmp_path, capsys, _bench(BIND), None, taps=BIND)
    assert code == 1, err
    assert sc["input_errors"] == []
    assert sc["binding_not_passing"] == ["area"]
    assert "BINDING rows not passing: ['area']" in out
    assert _line(sc, "area")["verdict"] == "NOT RUN" and _line(sc, "area")["cls"] == "binding"


# ---- main: garbled bench.json -> exit 2 -------------------------------------------------------

BENCH_BAD = [
    ("not_json", "{not json", "bench.json: Expecting"),
    ("truncated_json", json.dumps(_bench(16))[:-40], "bench.json:"),
    ("empty_file", "", "bench.json: Expecting value"),
    ("not_an_object", "[1, 2]", "bench.json: not a JSON object"),
    ("wrong_taps", _set(("taps",), 64), "bench.json is for 64 taps, not 16"),
    ("taps_missing", _del("taps"), "bench.json is for None taps, not 16"),
    ("no_runs_list", _del("runs"), "bench.json: no runs list"),
    ("runs_not_a_list", _set(("runs",), {"a": 1}), "bench.json: no runs list"),
    ("mc_failed", _set(("checks", "mc_seeds_differ", "pass"), False), "Monte Carlo check failed"),
    ("mc_check_missing", _del("checks"), "no Monte Carlo check"),
    ("mc_check_garbled", _set(("checks", "mc_seeds_differ"), "yes"), "no Monte Carlo check"),
    ("mc_pass_none_samples_ran", _set(("checks", "mc_seeds_differ", "pass"), None),
     "Monte Carlo samples ran but their check did not pass"),
    ("run_no_corner", _del("runs", 0, "corner"), "garbled run entry ('corner')"),
    ("run_no_netlist", _del("runs", 0, "netlist"), "garbled run entry ('netlist')"),
    ("run_corner_not_a_name", _set(("runs", 0, "corner"), ["tt"]), "garbled run entry"),
    ("run_no_supply", _del("runs", 0, "supply_v"), "garbled run entry ('supply_v')"),
    ("supply_not_a_number", _set(("runs", 0, "supply_v"), "abc"), "supply_v: 'abc' is not a finite number"),
    ("supply_a_string_number", _set(("runs", 0, "supply_v"), "1.08"), "supply_v: '1.08' is not a finite number"),
    ("supply_none", _set(("runs", 0, "supply_v"), None), "supply_v: None is not a finite number"),
    ("supply_bool", _set(("runs", 0, "supply_v"), True), "supply_v: True is not a finite number"),
    ("supply_nan", _set(("runs", 0, "supply_v"), float("nan")), "supply_v: nan is not a finite number"),
    ("run_no_status", _del("runs", 0, "status"), "garbled run entry ('status')"),
    ("run_not_an_object", _set(("runs", 0), "schematic_tt_1.08"), "garbled run entry (str, not an object)"),
    ("unknown_status", _set(("runs", 0, "status"), "maybe"), "status 'maybe'"),
    ("status_pass", _set(("runs", 0, "status"), "pass"), "status 'pass'"),
    ("failed_run", lambda b: b["runs"][0].update(status="fail", reason="ngspice exit code 1"),
     "failed: ngspice exit code 1"),
    ("no_taps_v", _del("runs", 0, "taps_v"), "raw data missing or garbled ('taps_v')"),
    ("no_i_vrefp", _del("runs", 0, "i_vrefp_a"), "raw data missing or garbled ('i_vrefp_a')"),
    ("three_channels", _del("runs", 0, "taps_v", "OUT3"), "raw data missing or garbled ('OUT3')"),
    ("channel_short", lambda b: b["runs"][0]["taps_v"]["OUT1"].pop(), "raw data missing or garbled"),
    ("all_channels_short", lambda b: [b["runs"][0]["taps_v"][f"OUT{c}"].pop() for c in range(4)],
     "raw data shape (4, 15)/(16,), taps 16"),
    ("current_short", lambda b: b["runs"][0]["i_vrefp_a"].pop(), "raw data shape (4, 16)/(15,), taps 16"),
    ("current_2d", _set(("runs", 0, "i_vrefp_a"), [[I_NOM] * 16] * 2), "raw data shape (4, 16)/(2, 16)"),
    ("tap_not_a_number", _set(("runs", 0, "taps_v", "OUT2", 3), "x"), "raw data missing or garbled"),
    ("tap_null", _set(("runs", 0, "taps_v", "OUT2", 3), None), "non-finite value"),   # null -> nan
    ("tap_nan", _set(("runs", 0, "taps_v", "OUT2", 3), float("nan")), "non-finite value"),
    ("current_nan", _set(("runs", 0, "i_vrefp_a", 3), float("nan")), "current: non-finite value"),
    ("reversed_ladder", lambda b: b["runs"][0]["taps_v"].update(
        {k: v[::-1] for k, v in b["runs"][0]["taps_v"].items()}), "is not positive"),
    ("no_figures", _del("runs", 0, "figures"), "raw data missing or garbled ('figures')"),
    ("figures_null", _set(("runs", 0, "figures"), None), "figures is NoneType, not an object"),
    ("figures_a_list", _set(("runs", 0, "figures"), [0.0]), "figures is list, not an object"),
    ("figure_missing", _del("runs", 0, "figures", "c2c_lsb"), "figure c2c_lsb: None is not a finite number"),
    ("second_run_same_key", lambda b: b["runs"].append(
        _r("schematic", "tt", 1.08, d=0.0)), "a second run for ('schematic', 'tt', 1.08)"),
]


@pytest.mark.parametrize("case,mutate,msg", BENCH_BAD, ids=[c[0] for c in BENCH_BAD])
def test_main_garbled_bench_exit_2(tmp_path, capsys, case, mutate, msg):
    if isinstance(mutate, str):
        b = mutate
    else:
        b = _bench(16)
        assert b["runs"][0]["netlist"] == "schematic" and b["runs"][0]["corner"] == "tt"
        mutate(b)
    code, out, err, sc = _main(tmp_path, capsys, b, _area(16))
    _expect_input_error(code, err, sc, msg)


def test_second_run_cannot_hide_a_failing_one():
    # the same key twice: a failing run first, a passing one after must not replace it
    b = _bench(16)
    bad = _r("schematic", "tt", 1.08, d=0.3)
    b["runs"][0] = bad
    b["runs"].append(_r("schematic", "tt", 1.08))
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, b, None, errs)
    assert any("a second run" in e for e in errs)
    assert _line(lines, "dnl", netlist="schematic", corner="tt", supply_v=1.08)["verdict"] == "FAIL"


def test_mc_check_absent_samples_none_is_not_an_error():
    # pass None is benchrun's "no Monte Carlo samples planned": with no sample run ok this is
    # not an input error, and the sample lines are NOT RUN (never a pass)
    b = _bench(16)
    b["runs"] = [r for r in b["runs"] if r["netlist"] != "sample"]
    b["checks"]["mc_seeds_differ"] = {"run": False, "pass": None, "reason": "no Monte Carlo samples planned"}
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, b, None, errs)
    assert errs == []
    smp = [x for x in lines if x["row"] == "dnl" and x["netlist"].startswith("sample")]
    assert len(smp) == SPEC["monte_carlo"]["ci"]["samples"]
    assert all(x["verdict"] == "NOT RUN" for x in smp)
    assert _summ(lines, "dnl")["verdict"] == "INCOMPLETE"


# ---- main: garbled area.json -> exit 2 (a missing one is NOT RUN, above) ----------------------

AREA_BAD = [
    ("not_json", "area 0.002 mm2", "area.json: Expecting value"),
    ("empty", "", "area.json: Expecting value"),
    ("no_area_mm2", {"taps": 16, "source": "x"}, "area.json garbled: 'area_mm2'"),
    ("area_a_string", {"taps": 16, "area_mm2": "0.0025", "source": "x"}, "'0.0025' is not a finite number"),
    ("area_null", {"taps": 16, "area_mm2": None, "source": "x"}, "None is not a finite number"),
    ("area_bool", {"taps": 16, "area_mm2": True, "source": "x"}, "True is not a finite number"),
    ("area_nan", {"taps": 16, "area_mm2": float("nan"), "source": "x"}, "nan is not a finite number"),
    ("area_inf", {"taps": 16, "area_mm2": float("inf"), "source": "x"}, "inf is not a finite number"),
    ("no_source", {"taps": 16, "area_mm2": 0.0025}, "area.json garbled: 'source'"),
    ("no_taps", {"area_mm2": 0.0025, "source": "x"}, "area.json garbled: 'taps'"),
    ("other_taps", _area(64), "area.json is for 64 taps, not 16"),
    ("a_list", [0.0025], "area.json garbled"),
]


@pytest.mark.parametrize("case,area,msg", AREA_BAD, ids=[c[0] for c in AREA_BAD])
def test_main_garbled_area_exit_2(tmp_path, capsys, case, area, msg):
    code, out, err, sc = _main(tmp_path, capsys, _bench(16), area)
    _expect_input_error(code, err, sc, msg)
    a = _line(sc, "area")
    assert a["verdict"] == ("NOT RUN" if isinstance(area, str) else "FAIL")
    assert a["value"] is None
    assert _summ(sc["rows"], "area")["verdict"] != "PASS"


def test_main_16_tap_area_in_a_256_folder_is_an_input_error(tmp_path, capsys):
    # a small 16-tap area must not pass the binding 256-tap area row
    code, out, err, sc = _main(tmp_path, capsys, _bench(BIND), _area(16, 0.0025), taps=BIND)
    _expect_input_error(code, err, sc, "area.json is for 16 taps, not 256")
    assert _line(sc, "area")["verdict"] == "FAIL"


# ---- main: a stored figure that disagrees with its raw data -> exit 2 -------------------------

FIGS = ("dnl_lsb", "inl_lsb", "c2c_lsb", "current_ua")


def _fig_bench():
    b = _bench(16)
    b["runs"][0] = _r("schematic", "tt", 1.08, d=0.1, w=2, c=-0.04, i_a=150e-6)
    f = b["runs"][0]["figures"]
    assert f["dnl_lsb"] == pytest.approx(0.1, abs=1e-9)     # channel 2's 0.04 bump: DNL 0.04 only
    assert f["inl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert f["c2c_lsb"] == pytest.approx(0.04, abs=1e-9)
    assert f["current_ua"] == pytest.approx(150.0)
    return b


def _tol(v):
    return 1e-9 * max(1.0, abs(v))


@pytest.mark.parametrize("fig", FIGS)
@pytest.mark.parametrize("how", ["nan", "none", "lower", "higher", "lower_just_past", "higher_just_past",
                                 "string", "bool"])
def test_main_stored_figure_disagreeing_exit_2(tmp_path, capsys, fig, how):
    b = _fig_bench()
    f = b["runs"][0]["figures"]
    v = f[fig]
    f[fig] = {"nan": float("nan"), "none": None, "lower": v * 0.9, "higher": v * 1.1,
              "lower_just_past": v - 2 * _tol(v), "higher_just_past": v + 2 * _tol(v),
              "string": str(v), "bool": True}[how]
    code, out, err, sc = _main(tmp_path, capsys, b, _area(16))
    msg = "is not a finite number" if how in ("nan", "none", "string", "bool") else "disagrees with its raw data"
    _expect_input_error(code, err, sc, f"figure {fig}", msg)
    # the run's lines are FAIL (the run is treated as failed), never a pass
    assert _line(sc, "dnl", netlist="schematic", corner="tt", supply_v=1.08)["verdict"] == "FAIL"


@pytest.mark.parametrize("fig", FIGS)
@pytest.mark.parametrize("sign", [-1, 1])
def test_main_stored_figure_just_inside_tolerance_passes(tmp_path, capsys, fig, sign):
    b = _fig_bench()
    f = b["runs"][0]["figures"]
    f[fig] += sign * 0.5 * _tol(f[fig])
    code, out, err, sc = _main(tmp_path, capsys, b, _area(16))
    assert code == 0, err
    assert err == "" and sc["input_errors"] == []


# ---- the real command line --------------------------------------------------------------------

def _cli(*args):
    return subprocess.run([sys.executable, "-m", "ladder.speccheck", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_cli_good_exit_0_taps_from_folder(tmp_path):
    out = tmp_path / "ladder16"
    _write(out, _bench(16), _area(16), _kick(16), _c2c(16))
    p = _cli("--out", str(out))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr
    assert p.stderr == ""
    assert "No binding row at 16 taps" in p.stdout and p.stdout.rstrip().endswith("exit 0")
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["ok"] is True and sc["exit_code"] == 0 and sc["input_errors"] == []


def test_cli_missing_bench_exit_2(tmp_path):
    out = tmp_path / "ladder16"
    _write(out, None, _area(16), _kick(16), _c2c(16))
    p = _cli("--out", str(out), "--taps", "16")
    assert p.returncode == 2, p.stdout[-2000:] + p.stderr
    assert "INPUT ERROR:" in p.stderr and "bench.json missing" in p.stderr
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["ok"] is False and sc["exit_code"] == 2
    assert len(sc["input_errors"]) == 1 and "bench.json missing" in sc["input_errors"][0]


def test_cli_garbled_figure_exit_2(tmp_path):
    out = tmp_path / "ladder16"
    b = _fig_bench()
    b["runs"][0]["figures"]["dnl_lsb"] = float("nan")
    _write(out, b, _area(16), _kick(16), _c2c(16))
    p = _cli("--out", str(out), "--taps", "16")
    assert p.returncode == 2, p.stdout[-2000:] + p.stderr
    assert "figure dnl_lsb: nan is not a finite number" in p.stderr
    assert "Traceback" not in p.stderr
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["ok"] is False and sc["exit_code"] == 2


def test_cli_binding_area_fail_exit_1(tmp_path):
    out = tmp_path / "ladder256"
    _write(out, _bench(BIND), _area(BIND, 0.06), _kick(BIND), _c2c(BIND))
    p = _cli("--out", str(out))
    assert p.returncode == 1, p.stdout[-2000:] + p.stderr
    assert p.stderr == ""
    assert "BINDING rows not passing: ['area']" in p.stdout
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert sc["exit_code"] == 1 and sc["binding_not_passing"] == ["area"]


# ---- 256 taps: binding --------------------------------------------------------------------------

def test_256_all_runs_pass_exit_0(tmp_path, capsys):
    code, out, err, sc = _main(tmp_path, capsys, _bench(BIND), _area(BIND, 0.04), taps=BIND)
    assert code == 0, err
    assert err == "" and sc["input_errors"] == []
    assert sc["binding_not_passing"] == []
    assert "All binding rows pass." in out
    for row in ("dnl", "inl", "recovery", "c2c", "current", "area"):
        s = _summ(sc["rows"], row)
        assert s["verdict"] == "PASS" and s["cls"] == "binding", row
    a = _line(sc, "area")
    assert a["verdict"] == "PASS" and a["margin"] == pytest.approx(0.01) and a["cls"] == "binding"


def test_256_all_runs_pass_recovery_not_run_exit_2(tmp_path, capsys):
    # every other row passes; without kickback.json the binding recovery row is NOT RUN, never a
    # pass, and the missing file is an input error
    code, out, err, sc = _main(tmp_path, capsys, _bench(BIND), _area(BIND, 0.04), taps=BIND, kick=None)
    assert code == 2, err
    assert sc["input_errors"] == [f"{tmp_path / 'ladder256' / 'results' / 'kickback.json'} missing: "
                                  "run python3 -m ladder.benchrun --bench kickback first"]
    assert sc["binding_not_passing"] == ["recovery"]
    assert "BINDING rows not passing: ['recovery']" in out
    rec = _summ(sc["rows"], "recovery")
    assert rec["verdict"] == "NOT RUN" and rec["cls"] == "binding" and rec["worst"] is None
    for row in ("dnl", "inl", "c2c", "current", "area"):
        s = _summ(sc["rows"], row)
        assert s["verdict"] == "PASS" and s["cls"] == "binding", row


def test_256_one_binding_dnl_corner_fails_exit_1(tmp_path, capsys):
    b = _bench(BIND, bad=("schematic", "ss", BSUP))
    code, out, err, sc = _main(tmp_path, capsys, b, _area(BIND, 0.04), taps=BIND)
    assert code == 1, err
    assert err == "" and sc["input_errors"] == []
    assert sc["binding_not_passing"] == ["dnl"]
    assert "BINDING rows not passing: ['dnl']" in out
    dn = [x for x in sc["lines"] if x["row"] == "dnl"]
    bad = [x for x in dn if x["verdict"] == "FAIL"]
    assert len(bad) == 1
    assert (bad[0]["netlist"], bad[0]["corner"], bad[0]["supply_v"], bad[0]["cls"]) == \
        ("schematic", "ss", BSUP, "binding")
    assert bad[0]["value"] == pytest.approx(0.3) and bad[0]["margin"] == pytest.approx(-0.05)
    s = _summ(sc["rows"], "dnl")
    assert s["verdict"] == "FAIL" and s["worst"] == pytest.approx(0.3) and s["failed"] == 1


def test_256_stretch_supply_failing_gates_nothing(tmp_path, capsys):
    # the same failure at 1.32 V (a stretch line at 256 taps): the row prints FAIL, binding passes
    b = _bench(BIND, bad=("schematic", "ss", 1.32))
    code, out, err, sc = _main(tmp_path, capsys, b, _area(BIND, 0.04), taps=BIND)
    assert code == 0 and sc["binding_not_passing"] == [] and sc["input_errors"] == []
    assert _summ(sc["rows"], "dnl")["verdict"] == "FAIL"
    assert _line(sc, "dnl", netlist="schematic", corner="ss", supply_v=1.32)["cls"] == "stretch"


@pytest.mark.parametrize("a,verdict,in_binding_bad", [(0.06, "FAIL", True), (0.05 + 1e-9, "FAIL", True),
                                                       (0.05, "PASS", False), (0.05 - 1e-9, "PASS", False)])
def test_256_area_through_main(tmp_path, capsys, a, verdict, in_binding_bad):
    code, out, err, sc = _main(tmp_path, capsys, _bench(BIND), _area(BIND, a), taps=BIND)
    assert code == (1 if in_binding_bad else 0) and err == "" and sc["input_errors"] == []
    ln = _line(sc, "area")
    assert ln["verdict"] == verdict and ln["cls"] == "binding" and ln["value"] == a
    assert ("area" in sc["binding_not_passing"]) is in_binding_bad
    assert sc["binding_not_passing"] == (["area"] if in_binding_bad else [])
    s = _summ(sc["rows"], "area")
    assert s["verdict"] == verdict and s["worst"] == a
    e = [x for x in sc["entries"] if x["row"] == "area"]
    assert len(e) == len(SPEC["supplies_v"])
    assert all(x["verdict"] == verdict for x in e)


# ---- area row through area_lines ----------------------------------------------------------------

AREA_LIM = float(ROWS["area"]["limit"])


@pytest.mark.parametrize("a,verdict,sign", [(AREA_LIM + 1e-9, "FAIL", -1), (AREA_LIM - 1e-9, "PASS", 1),
                                            (AREA_LIM, "PASS", 0), (0.06, "FAIL", -1), (0.04, "PASS", 1)])
def test_area_lines_at_256_both_sides(a, verdict, sign):
    errs = []
    [ln] = speccheck.area_lines(SPEC, BIND, _area(BIND, a), None, errs)
    assert errs == []
    assert ln["verdict"] == verdict and ln["cls"] == "binding" and ln["value"] == a
    assert ln["margin"] == pytest.approx(AREA_LIM - a, abs=1e-15)
    assert (ln["margin"] > 0) - (ln["margin"] < 0) == sign
    s = _summ([ln], "area")
    assert s["verdict"] == verdict and s["worst"] == a and s["cls"] == "binding"


def test_area_lines_at_16_is_stretch():
    errs = []
    [ln] = speccheck.area_lines(SPEC, 16, _area(16, 0.06), None, errs)
    assert ln["verdict"] == "FAIL" and ln["cls"] == "stretch" and errs == []


def test_area_lines_absent_is_not_run():
    errs = []
    [ln] = speccheck.area_lines(SPEC, BIND, None, "area.json missing", errs)
    assert errs == [] and ln["verdict"] == "NOT RUN" and ln["value"] is None


# ---- summaries: worst and margin on unequal lines, both orders ----------------------------------

# row -> (keyword for _vc / _r giving the low value, the high value, low, high)
SUMM = {
    "dnl": (dict(d=0.1), dict(d=0.2), 0.1, 0.2),
    "inl": (dict(d=0.1, w=1), dict(d=0.1, w=3), 0.1, 0.3),
    "c2c": (dict(c=-0.03), dict(c=0.06), 0.03, 0.06),
    "current": (dict(i_a=150e-6), dict(i_a=300e-6), 150.0, 300.0),
}
RUN_A, RUN_B = ("schematic", "tt", 1.08), ("extracted", "ff", 1.32)


@pytest.mark.parametrize("row", sorted(SUMM))
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("rev", [False, True])
def test_summary_worst_and_margin_unequal_both_orders(row, swap, rev):
    lo_kw, hi_kw, lo, hi = SUMM[row]
    ka, kb = (hi_kw, lo_kw) if swap else (lo_kw, hi_kw)
    runs = [_r(*RUN_A, **ka), _r(*RUN_B, **kb)]
    b = {"taps": 16, "runs": runs[::-1] if rev else runs, "checks": {"mc_seeds_differ": {"pass": None}}}
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, b, None, errs)
    assert errs == []
    if row == "c2c":
        # bench.json's c2c is the static DC spread: no c2c row line (that row reads c2c.json), a
        # reported worst over runs; the c2c row's worst over runs: test_gate_kickback_speccheck
        assert not any(x["row"] == "c2c" for x in lines)
        assert speccheck.static_c2c(SPEC, 16, b) == (pytest.approx(hi), 2)
        return
    la = _line(lines, row, netlist=RUN_A[0], corner=RUN_A[1], supply_v=RUN_A[2])
    lb = _line(lines, row, netlist=RUN_B[0], corner=RUN_B[1], supply_v=RUN_B[2])
    assert (la["value"], lb["value"]) == (pytest.approx(hi if swap else lo), pytest.approx(lo if swap else hi))
    s = _summ(lines, row)
    lim = float(ROWS[row]["limit"])
    assert s["worst"] == pytest.approx(hi)
    assert s["margin"] == pytest.approx(lim - hi)
    assert s["verdict"] == "INCOMPLETE"   # two lines of many ran, both inside the limit


@pytest.mark.parametrize("vals", [(0.03, 0.045), (0.045, 0.03), (0.03, 0.06), (0.06, 0.03)])
def test_summary_area_worst_and_margin_both_orders(vals):
    errs = []
    lines = sum((speccheck.area_lines(SPEC, BIND, _area(BIND, v), None, errs) for v in vals), [])
    assert errs == []
    s = _summ(lines, "area")
    hi = max(vals)
    assert s["worst"] == hi
    assert s["margin"] == pytest.approx(AREA_LIM - hi)
    assert s["verdict"] == ("FAIL" if hi > AREA_LIM else "PASS")
    assert s["binding_lines"] == [("FAIL" if v > AREA_LIM else "PASS") for v in vals]


@pytest.mark.parametrize("vals", [(0.1, 0.2), (0.2, 0.1)])
def test_summary_min_sense_picks_the_smallest(vals):
    # a synthetic spec with a min-sense row: the worst is the smallest value
    spec = copy.deepcopy(SPEC)
    r = next(x for x in spec["rows"] if x["id"] == "dnl")
    r.update(sense="min", limit=0.15)
    lines = [dict(row="dnl", value=v, verdict=speccheck.verdict(v, 0.15, "min"), cls="stretch") for v in vals]
    s = _summ(lines, "dnl", spec)
    assert s["worst"] == pytest.approx(0.1)
    assert s["margin"] == pytest.approx(0.1 - 0.15)
    assert s["verdict"] == "FAIL"


def test_summary_recovery_not_run():
    # no kickback.json: one NOT RUN line per run of the matrix; at 256 taps the 1.08-V ones bind
    assert speccheck.other_lines(SPEC, BIND) == []
    errs = []
    lines = speccheck.kickback_lines(SPEC, BIND, None, "kickback.json missing", errs)
    assert errs == []
    keys = speccheck.expected_runs(SPEC)
    assert len(lines) == len(keys)
    assert all(x["verdict"] == "NOT RUN" and x["note"] == "kickback.json missing" for x in lines)
    s = _summ(lines, "recovery")
    assert s["verdict"] == "NOT RUN" and s["worst"] is None and s["margin"] is None
    assert s["cls"] == "binding" and s["binding_lines"] == ["NOT RUN"] * sum(k[2] == BSUP for k in keys)
    lines16 = speccheck.kickback_lines(SPEC, 16, None, "kickback.json missing", errs)
    assert _summ(lines16, "recovery")["cls"] == "stretch" and _summ(lines16, "recovery")["binding_lines"] == []


def test_summary_ignores_not_run_lines_but_not_their_verdict():
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, {"taps": 16, "runs": [_r(*RUN_A, d=0.1)],
                                             "checks": {"mc_seeds_differ": {"pass": None}}}, None, errs)
    s = _summ(lines, "dnl")
    assert s["worst"] == pytest.approx(0.1) and s["verdict"] == "INCOMPLETE"
    assert s["not_run"] == s["lines"] - 1


# ---- measure: worst over channels, c2c, current ------------------------------------------------

def _dnl_err_channel(n=16, e=0.3):
    v = ideal(n)
    q = measure.lsb(v)
    bad = v.copy()
    bad[5:] += e * q          # step 4 -> 5 is 1+e LSB
    bad[-1] = v[-1]           # last step 1-e LSB: span and LSB unchanged
    return v, bad


def test_worst_dnl_one_channel_differs_both_orders():
    v, bad = _dnl_err_channel()
    assert measure.worst_abs(measure.dnl(bad)) == pytest.approx(0.3)
    a = measure.worst_dnl([bad, v, v, v])
    b = measure.worst_dnl([v, v, v, bad])
    c = measure.worst_dnl([v, bad, v, v])
    assert a == pytest.approx(0.3) and a == b == c
    assert measure.worst_dnl([v, v, v, v]) < 1e-12


def test_worst_inl_one_channel_differs_both_orders():
    v = ideal()
    bad = v.copy()
    bad[7] += 0.2 * measure.lsb(v)
    assert measure.worst_inl([bad, v, v, v]) == pytest.approx(0.2)
    assert measure.worst_inl([v, v, v, bad]) == pytest.approx(0.2)
    lowbad = v.copy()
    lowbad[7] -= 0.2 * measure.lsb(v)
    assert measure.worst_inl([lowbad, v]) == pytest.approx(0.2)


@pytest.mark.parametrize("ch", [0, 2, 3])
def test_c2c_downward_equals_upward(ch):
    v = ideal()
    q = measure.lsb(v)
    up, down = np.tile(v, (4, 1)), np.tile(v, (4, 1))
    up[ch, 7] += 0.03 * q
    down[ch, 7] -= 0.03 * q
    assert measure.c2c(down) == pytest.approx(0.03, rel=1e-9)
    assert measure.c2c(down) > 0
    assert measure.c2c(down) == pytest.approx(measure.c2c(up), rel=1e-12)


def test_c2c_one_tap_worst_over_k():
    # the spread is 0 at every address but one: the worst over k must pick that one
    vc = _vc(c=0.05)
    assert measure.c2c(vc) == pytest.approx(0.05)
    vc = _vc(c=-0.05)
    assert measure.c2c(vc) == pytest.approx(0.05)


@pytest.mark.parametrize("where", [0, 1, 3])
def test_c2c_channels_with_different_lsb_uses_mean_lsb(where):
    # one channel's span scaled by 1.01 (same t0 = 0): spread at k is 0.01*k*LSB0, worst at
    # k = N-1; the LSB is the mean of the four channels' own LSBs, (3 + 1.01)/4 * LSB0
    n = 16
    v = ideal(n)
    q0 = measure.lsb(v)
    vc = np.tile(v, (4, 1))
    vc[where] = v * 1.01
    expect = 0.01 * (n - 1) * q0 / ((3 + 1.01) / 4 * q0)
    assert expect == pytest.approx(0.149625935, rel=1e-8)
    assert measure.c2c(vc) == pytest.approx(expect, rel=1e-12)
    # not the first channel's, nor the largest or smallest LSB
    assert measure.c2c(vc) != pytest.approx(0.15, rel=1e-6)
    assert measure.c2c(vc) != pytest.approx(0.15 / 1.01, rel=1e-6)


@pytest.mark.parametrize("vals", [[99e-6, 101e-6], [101e-6, 99e-6]])
def test_current_ua_both_orders(vals):
    assert measure.current_ua(vals) == pytest.approx(101.0)


BAD_SHAPES = {
    "1d": lambda: ideal(),
    "3d": lambda: np.tile(ideal(), (2, 4, 1)),
    "one_tap": lambda: np.ones((4, 1)),
    "no_taps": lambda: np.ones((4, 0)),
    "no_channels": lambda: np.ones((0, 16)),
}


@pytest.mark.parametrize("fn", [measure.worst_inl, measure.worst_dnl, measure.c2c])
@pytest.mark.parametrize("shape", sorted(BAD_SHAPES))
def test_chans_bad_shape_refused(fn, shape):
    # refused by _chans itself (its message), not by whatever breaks further down
    with pytest.raises(ValueError, match=r"expected \(channels, taps\) voltages"):
        fn(BAD_SHAPES[shape]())


def _nan_vec():
    v = ideal()
    v[4] = np.nan
    return v


def _nan_chans():
    vc = np.tile(ideal(), (4, 1))
    vc[3, 4] = np.nan
    return vc


PUBLIC = {
    # name: (function, NaN input, empty input)
    "lsb": (measure.lsb, _nan_vec, lambda: []),
    "inl": (measure.inl, _nan_vec, lambda: []),
    "dnl": (measure.dnl, _nan_vec, lambda: []),
    "worst_max": (lambda x: measure.worst(x, "max"), lambda: [0.1, np.nan, 0.2], lambda: []),
    "worst_min": (lambda x: measure.worst(x, "min"), lambda: [0.1, np.nan, 0.2], lambda: []),
    "worst_abs": (measure.worst_abs, lambda: [0.1, np.nan], lambda: []),
    "worst_inl": (measure.worst_inl, _nan_chans, lambda: []),
    "worst_dnl": (measure.worst_dnl, _nan_chans, lambda: []),
    "c2c": (measure.c2c, _nan_chans, lambda: []),
    "current_ua": (measure.current_ua, lambda: [1e-4, np.nan, 1e-4], lambda: []),
}


@pytest.mark.parametrize("name", sorted(PUBLIC))
@pytest.mark.parametrize("kind", ["nan", "inf", "empty", "empty_2d"])
def test_public_functions_refuse_nan_and_empty(name, kind):
    fn, nan_in, empty_in = PUBLIC[name]
    if kind == "nan":
        x = nan_in()
    elif kind == "inf":
        x = np.where(np.isnan(np.asarray(nan_in(), dtype=float)), np.inf, np.asarray(nan_in(), dtype=float))
    elif kind == "empty":
        x = empty_in()
    else:
        x = [[]]
    with pytest.raises(ValueError):
        fn(x)


def test_c2c_nan_channel_refused_even_where_spread_ignores_it():
    # NaN in a channel at an interior tap: np.max/np.min would propagate it; the channel's LSB
    # check refuses first. Also a NaN at an end tap (the LSB itself NaN).
    for k in (0, 7, 15):
        vc = np.tile(ideal(), (4, 1))
        vc[1, k] = np.nan
        with pytest.raises(ValueError):
            measure.c2c(vc)
        with pytest.raises(ValueError):
            measure.worst_dnl(vc)
        with pytest.raises(ValueError):
            measure.worst_inl(vc)


@pytest.mark.parametrize("field,value", [("corner", "xx"), ("supply_v", 1.2), ("sample", "one past the last")])
def test_run_outside_the_spec_matrix_is_an_input_error(tmp_path, capsys, field, value):
    """A run the specification does not plan is not silently dropped: exit 2, named."""
    if field == "sample":            # the sample index just past the spec's CI set
        value = SPEC["monte_carlo"]["ci"]["samples"]
    b = _bench()
    extra = dict(b["runs"][-1] if field == "sample" else b["runs"][0])
    extra[field] = value
    extra["name"] = "stray"
    b["runs"].append(extra)
    out = tmp_path / "ladder16"
    (out / "results").mkdir(parents=True)
    (out / "results" / "bench.json").write_text(json.dumps(b))
    (out / "results" / "area.json").write_text(json.dumps({"taps": 16, "area_mm2": 0.0025, "source": "x"}))
    (out / "results" / "kickback.json").write_text(json.dumps(_kick(16)))
    (out / "results" / "c2c.json").write_text(json.dumps(_c2c(16)))
    rc = speccheck.main(["--out", str(out), "--taps", "16"])
    err = capsys.readouterr().err
    assert rc == 2 and "not in the specification's matrix" in err, err
    sc = json.loads((out / "results" / "speccheck.json").read_text())
    assert len(sc["input_errors"]) == 1 and "bench.json: run(s) not in the specification's matrix" in sc["input_errors"][0]
