"""Gate tests of ladder.speccheck's recovery row (results/kickback.json) and dynamic c2c row
(results/c2c.json), through speccheck.main. No ngspice: every result file is built in tmp_path
from Python over the spec's whole matrix (speccheck.expected_runs), each run carrying the raw
records speccheck re-reads (event_recovery, dc_taps_v, cross_check, second_reader; events and
phase_end_v for c2c), its figures computed from them by ladder.measure (worst_recovery,
c2c_dynamic) as ladder.benchrun does.

The record fields follow a real 16-tap run's kickback.json / c2c.json (benchrun, events short);
the values are made up here. 16 taps: every row stretch; 256 taps at 1.08 V: binding.
"""
import copy
import json

import numpy as np
import pytest

from ladder import kickback, measure, speccheck
from test_measure_speccheck import SPEC, _bench, _del, _run, _set, ideal, span_fields

ROWS = {r["id"]: r for r in SPEC["rows"]}
BIND = SPEC["binding"]["taps"]              # 256
BSUP = float(SPEC["binding"]["supply_v"])   # 1.08
KEYS = speccheck.expected_runs(SPEC)        # (netlist label, corner, supply) of every planned run
WINDOW_NS = kickback.timing(SPEC)["window"] * 1e9   # T = 1/(85 MHz), 11.76 ns
REC, C2C = 8.0, 0.1                          # the spec's limits (checked in the first test)
PAST_REC, PAST_C2C = REC + 1e-9, C2C + 1e-9
IN_REC, IN_C2C = REC - 1e-9, C2C - 1e-9
A_BIND = ("extracted", "ss", BSUP)          # a binding run (at 256 taps)
A_SAMPLE = ("sample 2", "tt", BSUP)         # a binding Monte Carlo sample
A_STRETCH = ("schematic", "ff", 1.32)       # a stretch run at every tap count


def test_spec_rows_these_tests_hold():
    assert (ROWS["recovery"]["limit"], ROWS["recovery"]["sense"], ROWS["recovery"]["unit"]) == (REC, "max", "ns")
    assert (ROWS["c2c"]["limit"], ROWS["c2c"]["sense"], ROWS["c2c"]["unit"]) == (C2C, "max", "LSB")
    assert {"recovery", "c2c"} <= set(SPEC["binding"]["rows"])
    assert len(KEYS) == 2 * 3 * 2 + SPEC["monte_carlo"]["ci"]["samples"] == 2 * 3 * 2 + 40
    assert A_BIND in KEYS and A_SAMPLE in KEYS and A_STRETCH in KEYS
    assert WINDOW_NS > REC    # a run not back by the window's end is past the limit by its number too


# ---- records ------------------------------------------------------------------------------------

def _fields(key, bench):
    """The identifying fields of a run record, as benchrun names them."""
    label, corner, supply = key
    if label.startswith("sample "):
        i = int(label.split()[1])
        mc = SPEC["monte_carlo"]["ci"]
        return dict(name=f"{bench}_{mc['netlist']}_{corner}_{supply:g}_s{i}", bench=bench, netlist="sample",
                    netlist_form=mc["netlist"], corner=corner, supply_v=supply, seed=int(mc["seed"]) + i,
                    sample=i, **span_fields(supply))
    return dict(name=f"{bench}_{label}_{corner}_{supply:g}", bench=bench, netlist=label, netlist_form=label,
                corner=corner, supply_v=supply, seed=None, sample=None, **span_fields(supply))


def _ev(ev, taps, out_ns, tap_ns, out_left=None, tap_left=None, window_ns=WINDOW_NS):
    """One event_recovery entry (measure.event_recovery's fields). A term back by the window's
    end leaves a deviation inside the 0.5-LSB band; a term not back (None) one outside it."""
    out_left = (0.2 if out_ns is not None else 1.5) if out_left is None else out_left
    tap_left = (0.1 if tap_ns is not None else 0.9) if tap_left is None else tap_left
    return {"e": ev["e"], "ch": ev["ch"], "tap": ev["tap"], "pre": ev["pre"],
            "out_ns": out_ns, "tap_ns": tap_ns, "out_left_lsb": out_left, "tap_left_lsb": tap_left,
            "peak_tap_lsb": 1.2, "worst_tap": min(max(ev["tap"], 1), taps - 2),
            "kicked_tap_ns": tap_ns, "kicked_tap_left_lsb": tap_left, "window_ns": window_ns}


def _recs(taps, over=None):
    """The event_recovery list of a run (spec events, short): event e back at out 3 + 0.5e ns and
    tap 2 + 0.25e ns (worst: the last event, 4.5 ns, OUT term); over = {e: _ev keywords}."""
    evs = kickback.events(SPEC, "kickback", "short", taps)
    out = []
    for ev in evs:
        kw = dict(out_ns=3.0 + 0.5 * ev["e"], tap_ns=2.0 + 0.25 * ev["e"])
        kw.update((over or {}).get(ev["e"], {}))
        out.append(_ev(ev, taps, **kw))
    return out


def _worst_at(taps, value, term="out"):
    """Events all back, the worst of them (event 1) at `value` ns on one term."""
    return _recs(taps, {1: dict(out_ns=value, tap_ns=1.0) if term == "out" else dict(out_ns=1.0, tap_ns=value)})


def _kick_run(key, taps, recs=None):
    recs = _recs(taps) if recs is None else recs
    fig = measure.worst_recovery(recs)
    return dict(_fields(key, "kickback"), events_form="short", taps=taps, status="ok",
                dc_taps_v=[float(x) for x in ideal(taps, key[2])],
                events=kickback.events(SPEC, "kickback", "short", taps),
                second_reader={"ok": True, "tolerance_v": 1e-5, "worst_diff_v": 2e-7},
                figures=fig, event_recovery=recs,
                cross_check={"ok": True, "events": [{"e": r["e"], "ok": True} for r in recs],
                             "figure_covered": True, "figure_note": "set by the OUT term (RC model compared)"})


def _file(bench, taps, runs):
    return {"bench": bench, "events": "short", "ok": True, "failed": [], "not_run": [], "taps": taps,
            "cell": f"ladder{taps}", "kit": "ihp-sg13g2", "spec": "spec/ladder.yaml", "partial": False,
            "checks": {"mc_seeds_differ": {"run": True, "pass": True}}, "runs": runs}


def _kick(taps=16, over=None):
    """kickback.json over the spec's matrix; over = {key: event_recovery list, or a whole run}."""
    runs = []
    for key in KEYS:
        o = (over or {}).get(key)
        runs.append(o if isinstance(o, dict) else _kick_run(key, taps, o))
    return _file("kickback", taps, runs)


def _samples(evs, dc, spread):
    """Phase-end capacitor voltages: channels 0..3 at -s/2, +s/2, -s/4, +s/4 LSB from the tap's
    DC value (s = spread), each group its own tap."""
    q = measure.lsb(dc)
    off = {0: -0.5, 1: 0.5, 2: -0.25, 3: 0.25}
    sp = spread if isinstance(spread, dict) else {ev["tap"]: spread for ev in evs}   # {tap: spread}
    return {ev["e"]: float(dc[ev["tap"]] + off[ev["ch"]] * sp[ev["tap"]] * q) for ev in evs}


def _c2c_exact(evs, taps, supply, target):
    """DC taps and samples whose c2c_dynamic is `target` to the last bit: the top tap (VREFP) by up
    to 400 ulps (< 1e-13 V) and channel 1's sample by up to 3 until the float division lands on it."""
    dc0 = ideal(taps, supply)
    top = float(dc0[-1])
    for i in range(401):
        for sgn in ((1,) if i == 0 else (1, -1)):
            dc = dc0.copy()
            dc[-1] = top
            for _ in range(i):
                dc[-1] = np.nextafter(dc[-1], sgn * np.inf)
            s = _samples(evs, dc, target)
            for j in range(-3, 4):
                t = dict(s)
                for ev in evs:
                    if ev["ch"] == 1:
                        for _ in range(abs(j)):
                            t[ev["e"]] = float(np.nextafter(t[ev["e"]], np.sign(j) * np.inf))
                if measure.c2c_dynamic(t, evs, dc)["c2c_lsb"] == target:
                    return dc, t
    raise AssertionError(f"no exact c2c {target} at {taps} taps, {supply} V")


def _c2c_run(key, taps, spread=0.05, exact=False, form="short", reverse=False):
    evs = kickback.events(SPEC, "c2c", form, taps)
    evs = evs[::-1] if reverse else evs
    if exact:
        dc, s = _c2c_exact(evs, taps, key[2], spread)
    else:
        dc = ideal(taps, key[2])
        s = _samples(evs, dc, spread)
    res = measure.c2c_dynamic(s, evs, dc)
    return dict(_fields(key, "c2c"), events_form=form, taps=taps, status="ok",
                dc_taps_v=[float(x) for x in dc], events=evs,
                second_reader={"ok": True, "tolerance_v": 1e-5, "worst_diff_v": 2e-7},
                cross_check={"ok": True, "tolerance": [0.6, 1.4], "groups": []},
                figures={"c2c_lsb": res["c2c_lsb"]}, c2c_groups=res["groups"],
                phase_end_v={str(k): v for k, v in s.items()})


def _c2c(taps=16, over=None):
    """c2c.json over the spec's matrix; over = {key: spread in LSB, ("exact", spread) or a run}."""
    runs = []
    for key in KEYS:
        o = (over or {}).get(key)
        if isinstance(o, dict):
            runs.append(o)
        elif isinstance(o, tuple):
            runs.append(_c2c_run(key, taps, o[1], exact=True))
        else:
            runs.append(_c2c_run(key, taps, 0.05 if o is None else o))
    return _file("c2c", taps, runs)


def _area(taps):
    return {"taps": taps, "area_mm2": 0.04 if taps == BIND else 0.0025, "source": "test: made in tmp_path"}


DEFAULT = object()


def _main(tmp_path, capsys, taps=16, bench=DEFAULT, kick=DEFAULT, c2c=DEFAULT, area=DEFAULT):
    """Write results/{bench,kickback,c2c,area}.json (default: all passing; None: not written;
    a str: written as it stands) and run speccheck.main on them."""
    vals = {"bench.json": _bench(taps) if bench is DEFAULT else bench,
            "kickback.json": _kick(taps) if kick is DEFAULT else kick,
            "c2c.json": _c2c(taps) if c2c is DEFAULT else c2c,
            "area.json": _area(taps) if area is DEFAULT else area}
    out = tmp_path / f"ladder{taps}"
    res = out / "results"
    res.mkdir(parents=True, exist_ok=True)
    for name, data in vals.items():
        if data is not None:
            (res / name).write_text(data if isinstance(data, str) else json.dumps(data, indent=1))
    code = speccheck.main(["--out", str(out), "--taps", str(taps)])
    cap = capsys.readouterr()
    sc = json.loads((res / "speccheck.json").read_text())
    assert sc["exit_code"] == code and sc["ok"] is (code == 0) and sc["taps"] == taps
    assert cap.out.rstrip().endswith(f"exit {code}")
    return code, cap.out, cap.err, sc


def _line(sc, row, key):
    hits = [x for x in sc["lines"] if x["row"] == row and (x["netlist"], x["corner"], x["supply_v"]) == key]
    assert len(hits) == 1, (row, key, len(hits))
    return hits[0]


def _lines(sc, row):
    return [x for x in sc["lines"] if x["row"] == row]


def _summ(sc, row):
    return next(s for s in sc["rows"] if s["row"] == row)


def _input_error(code, err, sc, *msgs):
    assert code == 2, err
    assert sc["ok"] is False and sc["exit_code"] == 2 and sc["input_errors"]
    for m in msgs:
        assert any(m in ln for ln in err.splitlines() if ln.startswith("INPUT ERROR: ")), (m, err)
        assert any(m in e for e in sc["input_errors"]), (m, sc["input_errors"])


def _run_name(bench, key):
    return _fields(key, bench)["name"]


# ---- the builders themselves ----------------------------------------------------------------------

@pytest.mark.parametrize("taps", [16, BIND])
def test_good_inputs_every_line_passes(tmp_path, capsys, taps):
    code, out, err, sc = _main(tmp_path, capsys, taps)
    assert code == 0, err
    assert err == "" and sc["input_errors"] == [] and sc["binding_not_passing"] == []
    assert sc["complete"] is True and sc["all_pass"] is True
    for row, value in (("recovery", 4.5), ("c2c", 0.05)):
        ls = _lines(sc, row)
        assert len(ls) == len(KEYS) and all(x["verdict"] == "PASS" for x in ls)
        assert all(x["value"] == pytest.approx(value, abs=1e-12) for x in ls)
        s = _summ(sc, row)
        assert s["verdict"] == "PASS" and s["worst"] == pytest.approx(value, abs=1e-12)
        assert s["cls"] == ("binding" if taps == BIND else "stretch")
    assert ("All binding rows pass." if taps == BIND else "No binding row at 16 taps") in out
    assert all(x["recovered"] is True for x in _lines(sc, "recovery"))


# ---- the limits, both sides ---------------------------------------------------------------------

@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("value,verdict", [(PAST_REC, "FAIL"), (REC, "PASS"), (IN_REC, "PASS")])
def test_recovery_limit_both_sides(tmp_path, capsys, taps, value, verdict):
    code, out, err, sc = _main(tmp_path, capsys, taps, kick=_kick(taps, {A_BIND: _worst_at(taps, value)}))
    assert err == "" and sc["input_errors"] == []
    ln = _line(sc, "recovery", A_BIND)
    assert ln["value"] == value and ln["recovered"] is True
    assert ln["verdict"] == verdict
    assert (ln["margin"] < 0) is (verdict == "FAIL") and ln["margin"] == pytest.approx(REC - value, abs=1e-15)
    s = _summ(sc, "recovery")
    assert s["verdict"] == verdict and s["worst"] == value
    if taps == BIND:
        assert ln["cls"] == "binding"
        assert sc["binding_not_passing"] == (["recovery"] if verdict == "FAIL" else [])
        assert code == (1 if verdict == "FAIL" else 0)
    else:
        assert ln["cls"] == "stretch" and sc["binding_not_passing"] == [] and code == 0


@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("value,verdict,exact", [(PAST_C2C, "FAIL", True), (C2C, "PASS", True),
                                                 (IN_C2C, "PASS", False)])
def test_c2c_limit_both_sides(tmp_path, capsys, taps, value, verdict, exact):
    over = {A_BIND: ("exact", value) if exact else value}
    code, out, err, sc = _main(tmp_path, capsys, taps, c2c=_c2c(taps, over))
    assert err == "" and sc["input_errors"] == []
    ln = _line(sc, "c2c", A_BIND)
    if exact:
        assert ln["value"] == value
    else:
        assert ln["value"] == pytest.approx(value, abs=1e-14) and ln["value"] < C2C
    assert ln["verdict"] == verdict
    assert (ln["margin"] < 0) is (verdict == "FAIL")
    s = _summ(sc, "c2c")
    assert s["verdict"] == verdict and s["worst"] == ln["value"]
    if taps == BIND:
        assert sc["binding_not_passing"] == (["c2c"] if verdict == "FAIL" else [])
        assert code == (1 if verdict == "FAIL" else 0)
    else:
        assert sc["binding_not_passing"] == [] and code == 0


# ---- a time not back by the window's end ------------------------------------------------------

@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("term", ["out", "tap"])
def test_not_recovered_fails_below_the_limit(tmp_path, capsys, taps, term):
    # event 2 not back on one term by the end of a window of 5 ns: the figure is that window
    # (5 ns, below the 8-ns limit), a lower bound, and the line FAILS whatever the number
    nb = dict(out_ns=None, tap_ns=1.0) if term == "out" else dict(out_ns=1.0, tap_ns=None)
    recs = _recs(taps, {2: dict(nb, window_ns=5.0)})
    assert measure.worst_recovery(recs)["recovery_ns"] == 5.0
    code, out, err, sc = _main(tmp_path, capsys, taps, kick=_kick(taps, {A_BIND: recs}))
    assert err == "" and sc["input_errors"] == []
    ln = _line(sc, "recovery", A_BIND)
    assert ln["value"] == 5.0 and ln["value"] < REC and ln["margin"] > 0
    assert ln["recovered"] is False
    assert ln["verdict"] == "FAIL"
    assert ln["note"].startswith("> window"), ln["note"]
    assert f"(event 2, {term})" in ln["note"]
    assert [x for x in _lines(sc, "recovery") if x["verdict"] == "FAIL"] == [ln]
    assert _summ(sc, "recovery")["verdict"] == "FAIL"
    assert "(a time not back by the window's end: > window)" in out
    assert code == (1 if taps == BIND else 0)
    assert sc["binding_not_passing"] == (["recovery"] if taps == BIND else [])


# ---- one corner failing while the rest pass (256 taps) ---------------------------------------

@pytest.mark.parametrize("bad", [A_BIND, A_SAMPLE, ("schematic", "tt", BSUP)])
def test_recovery_one_binding_corner_past_the_rest_just_inside(tmp_path, capsys, bad):
    over = {k: _worst_at(BIND, PAST_REC if k == bad else IN_REC) for k in KEYS}
    code, out, err, sc = _main(tmp_path, capsys, BIND, kick=_kick(BIND, over))
    assert code == 1, err
    assert err == "" and sc["input_errors"] == []
    assert sc["binding_not_passing"] == ["recovery"]
    assert "BINDING rows not passing: ['recovery']" in out
    fails = [x for x in _lines(sc, "recovery") if x["verdict"] == "FAIL"]
    assert len(fails) == 1
    assert (fails[0]["netlist"], fails[0]["corner"], fails[0]["supply_v"]) == bad
    assert fails[0]["cls"] == "binding" and fails[0]["value"] == PAST_REC
    assert all(x["value"] == IN_REC for x in _lines(sc, "recovery") if x is not fails[0])
    s = _summ(sc, "recovery")
    assert s["verdict"] == "FAIL" and s["worst"] == PAST_REC and s["failed"] == 1
    assert s["margin"] == pytest.approx(-1e-9, abs=1e-15)


@pytest.mark.parametrize("bad", [A_BIND, A_SAMPLE, ("schematic", "tt", BSUP)])
def test_c2c_one_binding_corner_past_the_rest_just_inside(tmp_path, capsys, bad):
    over = {k: (("exact", PAST_C2C) if k == bad else IN_C2C) for k in KEYS}
    code, out, err, sc = _main(tmp_path, capsys, BIND, c2c=_c2c(BIND, over))
    assert code == 1, err
    assert err == "" and sc["input_errors"] == []
    assert sc["binding_not_passing"] == ["c2c"]
    assert "BINDING rows not passing: ['c2c']" in out
    fails = [x for x in _lines(sc, "c2c") if x["verdict"] == "FAIL"]
    assert len(fails) == 1
    assert (fails[0]["netlist"], fails[0]["corner"], fails[0]["supply_v"]) == bad
    assert fails[0]["cls"] == "binding" and fails[0]["value"] == PAST_C2C
    assert all(x["value"] < C2C for x in _lines(sc, "c2c") if x is not fails[0])
    s = _summ(sc, "c2c")
    assert s["verdict"] == "FAIL" and s["worst"] == PAST_C2C and s["failed"] == 1


def test_stretch_corner_failing_gates_nothing_at_256(tmp_path, capsys):
    # the same failures on a 1.32-V line (stretch at 256 taps): both rows FAIL, the binding ones pass
    kick = _kick(BIND, {k: _worst_at(BIND, PAST_REC if k == A_STRETCH else IN_REC) for k in KEYS})
    c2c = _c2c(BIND, {A_STRETCH: PAST_C2C})
    code, out, err, sc = _main(tmp_path, capsys, BIND, kick=kick, c2c=c2c)
    assert code == 0, err
    assert sc["binding_not_passing"] == [] and "All binding rows pass." in out
    for row in ("recovery", "c2c"):
        assert _summ(sc, row)["verdict"] == "FAIL"
        ln = _line(sc, row, A_STRETCH)
        assert ln["verdict"] == "FAIL" and ln["cls"] == "stretch"
        assert [x for x in _lines(sc, row) if x["verdict"] == "FAIL"] == [ln]


# ---- each term of the recovery verdict ----------------------------------------------------------

@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("term", ["out", "tap"])
def test_recovery_each_term_sets_the_figure(tmp_path, capsys, taps, term):
    # event 1 of one run: its `term` time 8.5 ns (the other term 2 ns); every other event passes
    other = "tap" if term == "out" else "out"
    recs = _recs(taps, {1: {f"{term}_ns": 8.5, f"{other}_ns": 2.0}})
    code, out, err, sc = _main(tmp_path, capsys, taps, kick=_kick(taps, {A_BIND: recs}))
    assert err == "" and sc["input_errors"] == []
    ln = _line(sc, "recovery", A_BIND)
    assert ln["verdict"] == "FAIL"
    assert ln["value"] == 8.5 and ln["recovered"] is True
    assert ln["note"] == f"event 1, {term}"
    assert [x for x in _lines(sc, "recovery") if x["verdict"] == "FAIL"] == [ln]
    assert _summ(sc, "recovery")["verdict"] == "FAIL"
    assert code == (1 if taps == BIND else 0)


@pytest.mark.parametrize("ch", [0, 1, 2, 3])
def test_recovery_one_channel_event_fails_the_others_pass(tmp_path, capsys, ch):
    evs = kickback.events(SPEC, "kickback", "short", BIND)
    [e] = [ev["e"] for ev in evs if ev["ch"] == ch]
    recs = _recs(BIND, {e: dict(out_ns=8.25)})
    assert sum(r["out_ns"] > REC or r["tap_ns"] > REC for r in recs) == 1
    code, out, err, sc = _main(tmp_path, capsys, BIND, kick=_kick(BIND, {A_BIND: recs}))
    assert code == 1, err
    assert sc["binding_not_passing"] == ["recovery"]
    ln = _line(sc, "recovery", A_BIND)
    assert ln["verdict"] == "FAIL" and ln["value"] == 8.25 and ln["note"] == f"event {e}, out"


# ---- reducers, both orders -------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_recovery_worst_over_events_both_orders(tmp_path, capsys, reverse):
    recs = _recs(16, {0: dict(out_ns=2.0, tap_ns=1.0), 1: dict(out_ns=7.0, tap_ns=1.5),
                      2: dict(out_ns=4.0, tap_ns=1.0), 3: dict(out_ns=1.0, tap_ns=3.0)})
    recs = recs[::-1] if reverse else recs
    code, out, err, sc = _main(tmp_path, capsys, 16, kick=_kick(16, {A_BIND: recs}))
    assert code == 0, err
    ln = _line(sc, "recovery", A_BIND)
    assert ln["value"] == 7.0                 # the max over events and terms
    assert ln["value"] != 1.0 and ln["value"] != 2.0
    assert ln["note"] == "event 1, out"


@pytest.mark.parametrize("reverse", [False, True])
def test_recovery_not_back_is_worse_than_any_time_both_orders(tmp_path, capsys, reverse):
    # event 3 is back at 7.9 ns, event 0 not back by its 5-ns window: the worst is event 0 in
    # both orders, though its number is the lower
    recs = _recs(16, {0: dict(out_ns=None, tap_ns=1.0, window_ns=5.0), 3: dict(out_ns=7.9)})
    recs = recs[::-1] if reverse else recs
    code, out, err, sc = _main(tmp_path, capsys, 16, kick=_kick(16, {A_BIND: recs}))
    assert code == 0, err
    ln = _line(sc, "recovery", A_BIND)
    assert ln["value"] == 5.0 and ln["recovered"] is False and ln["verdict"] == "FAIL"
    assert ln["note"].startswith("> window") and "(event 0, out)" in ln["note"]


KA, KB = ("schematic", "tt", BSUP), ("extracted", "ff", 1.32)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("rev", [False, True])
def test_recovery_summary_worst_over_runs_both_orders(tmp_path, capsys, swap, rev):
    lo, hi = 5.0, 7.0
    va, vb = (hi, lo) if swap else (lo, hi)
    k = _kick(16, {KA: _worst_at(16, va), KB: _worst_at(16, vb)})
    k["runs"] = k["runs"][::-1] if rev else k["runs"]
    code, out, err, sc = _main(tmp_path, capsys, 16, kick=k)
    assert code == 0, err
    assert (_line(sc, "recovery", KA)["value"], _line(sc, "recovery", KB)["value"]) == (va, vb)
    s = _summ(sc, "recovery")
    assert s["worst"] == hi and s["margin"] == REC - hi and s["verdict"] == "PASS"


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("rev", [False, True])
def test_c2c_summary_worst_over_runs_both_orders(tmp_path, capsys, swap, rev):
    lo, hi = 0.03, 0.06
    va, vb = (hi, lo) if swap else (lo, hi)
    c = _c2c(16, {KA: va, KB: vb, **{k: 0.01 for k in KEYS if k not in (KA, KB)}})
    c["runs"] = c["runs"][::-1] if rev else c["runs"]
    code, out, err, sc = _main(tmp_path, capsys, 16, c2c=c)
    assert code == 0, err
    a, b = _line(sc, "c2c", KA)["value"], _line(sc, "c2c", KB)["value"]
    assert (a, b) == (pytest.approx(va, abs=1e-14), pytest.approx(vb, abs=1e-14))
    s = _summ(sc, "c2c")
    assert s["worst"] == max(a, b) and s["worst"] == pytest.approx(hi, abs=1e-14)
    assert s["margin"] == pytest.approx(C2C - hi, abs=1e-14) and s["verdict"] == "PASS"


# ---- a stored figure that disagrees with its raw records -> exit 2 ----------------------------

def _kick_mut(f):
    def m(taps):
        k = _kick(taps)
        f(next(r for r in k["runs"] if (r["netlist"], r["corner"], r["supply_v"]) == A_BIND))
        return k
    return m


def _c2c_mut(f):
    def m(taps):
        c = _c2c(taps)
        f(next(r for r in c["runs"] if (r["netlist"], r["corner"], r["supply_v"]) == A_BIND))
        return c
    return m


def _bump_sample(r):
    r["phase_end_v"]["1"] += 0.01 * measure.lsb(r["dc_taps_v"])


DISAGREE = [
    ("recovery_ns_changed", "kickback", _kick_mut(lambda r: r["figures"].update(recovery_ns=4.0)),
     "disagrees with its events"),
    ("recovery_ns_just_past_tolerance", "kickback",
     _kick_mut(lambda r: r["figures"].update(recovery_ns=r["figures"]["recovery_ns"] * (1 + 3e-9))),
     "disagrees with its events"),
    ("recovered_flipped", "kickback", _kick_mut(lambda r: r["figures"].update(recovered=False)),
     "disagrees with its events"),
    ("recovered_missing", "kickback", _kick_mut(lambda r: r["figures"].pop("recovered")),
     "disagrees with its events"),
    ("worst_event_time_changed", "kickback", _kick_mut(lambda r: r["event_recovery"][3].update(out_ns=6.0)),
     "disagrees with its events"),
    ("recovery_ns_nan", "kickback", _kick_mut(lambda r: r["figures"].update(recovery_ns=float("nan"))),
     "is not a finite number"),
    ("c2c_lsb_changed", "c2c", _c2c_mut(lambda r: r["figures"].update(c2c_lsb=0.04)),
     "disagrees with its samples"),
    ("c2c_lsb_just_past_tolerance", "c2c",
     _c2c_mut(lambda r: r["figures"].update(c2c_lsb=r["figures"]["c2c_lsb"] + 3e-9)),
     "disagrees with its samples"),
    ("phase_end_sample_changed", "c2c", _c2c_mut(_bump_sample), "disagrees with its samples"),
    ("c2c_lsb_missing", "c2c", _c2c_mut(lambda r: r["figures"].pop("c2c_lsb")), "raw data missing or garbled"),
]


@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("case,bench,make,msg", DISAGREE, ids=[c[0] for c in DISAGREE])
def test_stored_figure_disagreeing_exit_2(tmp_path, capsys, taps, case, bench, make, msg):
    kw = {"kick" if bench == "kickback" else "c2c": make(taps)}
    code, out, err, sc = _main(tmp_path, capsys, taps, **kw)
    name = _run_name(bench, A_BIND)
    _input_error(code, err, sc, f"{bench}.json run {name}", msg)
    assert len(sc["input_errors"]) == 1
    row = "recovery" if bench == "kickback" else "c2c"
    ln = _line(sc, row, A_BIND)
    assert ln["verdict"] == "FAIL" and ln["value"] is None      # the run is failed, never a pass
    assert _summ(sc, row)["verdict"] == "FAIL"


def test_stored_figure_within_tolerance_is_not_an_error(tmp_path, capsys):
    # the counterpart of the "just past tolerance" cases: a half-tolerance difference passes
    k = _kick_mut(lambda r: r["figures"].update(recovery_ns=r["figures"]["recovery_ns"] * (1 + 0.5e-9)))(16)
    c = _c2c_mut(lambda r: r["figures"].update(c2c_lsb=r["figures"]["c2c_lsb"] + 0.5e-9))(16)
    code, out, err, sc = _main(tmp_path, capsys, 16, kick=k, c2c=c)
    assert code == 0 and err == "" and sc["input_errors"] == []


# ---- the run's own checks: cross-check and second reader ---------------------------------------

CHECKS = [
    ("cross_check_ok_false", "kickback", _kick_mut(lambda r: r["cross_check"].update(ok=False))),
    ("figure_covered_false", "kickback", _kick_mut(lambda r: r["cross_check"].update(figure_covered=False))),
    ("figure_covered_missing", "kickback", _kick_mut(lambda r: r["cross_check"].pop("figure_covered"))),
    ("kick_second_reader_false", "kickback", _kick_mut(lambda r: r["second_reader"].update(ok=False))),
    ("kick_second_reader_missing", "kickback", _kick_mut(lambda r: r.pop("second_reader"))),
    ("c2c_second_reader_false", "c2c", _c2c_mut(lambda r: r["second_reader"].update(ok=False))),
    ("c2c_second_reader_missing", "c2c", _c2c_mut(lambda r: r.pop("second_reader"))),
    ("c2c_cross_check_false", "c2c", _c2c_mut(lambda r: r["cross_check"].update(ok=False))),
    ("c2c_cross_check_missing", "c2c", _c2c_mut(lambda r: r.pop("cross_check"))),
    ("c2c_cross_check_null", "c2c", _c2c_mut(lambda r: r.update(cross_check=None))),
]


@pytest.mark.parametrize("case,bench,make", CHECKS, ids=[c[0] for c in CHECKS])
def test_run_check_not_passed_exit_2(tmp_path, capsys, case, bench, make):
    kw = {"kick" if bench == "kickback" else "c2c": make(BIND)}
    code, out, err, sc = _main(tmp_path, capsys, BIND, **kw)
    _input_error(code, err, sc, f"{bench}.json run {_run_name(bench, A_BIND)}: ")
    assert len(sc["input_errors"]) == 1
    row = "recovery" if bench == "kickback" else "c2c"
    assert _line(sc, row, A_BIND)["verdict"] == "FAIL"


# ---- kickback.json / c2c.json missing, truncated, garbled -> exit 2 -------------------------------

@pytest.mark.parametrize("taps", [16, BIND])
@pytest.mark.parametrize("fname", ["kickback.json", "c2c.json"])
def test_result_missing_exit_2_row_not_run(tmp_path, capsys, taps, fname):
    kw = {"kick" if fname == "kickback.json" else "c2c": None}
    code, out, err, sc = _main(tmp_path, capsys, taps, **kw)
    _input_error(code, err, sc, f"{fname} missing")
    assert len(sc["input_errors"]) == 1
    row, other = ("recovery", "c2c") if fname == "kickback.json" else ("c2c", "recovery")
    ls = _lines(sc, row)
    assert len(ls) == len(KEYS)
    assert all(x["verdict"] == "NOT RUN" and x["value"] is None and x["note"] == f"{fname} missing" for x in ls)
    assert _summ(sc, row)["verdict"] == "NOT RUN" and _summ(sc, row)["worst"] is None
    assert _summ(sc, other)["verdict"] == "PASS"
    assert sc["complete"] is False and sc["all_pass"] is False


@pytest.mark.parametrize("fname", ["kickback.json", "c2c.json"])
def test_result_truncated_exit_2(tmp_path, capsys, fname):
    full = json.dumps(_kick(16) if fname == "kickback.json" else _c2c(16), indent=1)
    kw = {"kick" if fname == "kickback.json" else "c2c": full[:len(full) // 2]}
    code, out, err, sc = _main(tmp_path, capsys, 16, **kw)
    _input_error(code, err, sc, f"{fname}: ")
    row = "recovery" if fname == "kickback.json" else "c2c"
    assert all(x["verdict"] == "NOT RUN" and x["note"] == f"{fname} unreadable" for x in _lines(sc, row))
    assert _summ(sc, row)["verdict"] == "NOT RUN"


# the first run of either file is ("schematic", "tt", 1.08)
GARBLED = [
    ("not_an_object", lambda b: [b], ": not a JSON object (list)"),
    ("runs_not_a_list", _set(("runs",), {"0": 1}), ": no runs list"),
    ("runs_missing", _del("runs"), ": no runs list"),
    ("wrong_taps", _set(("taps",), 64), " is for 64 taps, not 16"),
    ("run_not_an_object", _set(("runs", 0), "schematic_tt_1.08"), "garbled run entry (str, not an object)"),
    ("status_unknown", _set(("runs", 0, "status"), "maybe"), "status 'maybe'"),
    ("status_missing", _del("runs", 0, "status"), "garbled run entry ('status')"),
    ("dc_taps_short", lambda b: b["runs"][0].update(dc_taps_v=b["runs"][0]["dc_taps_v"][:-1]),
     "(15,) DC taps, expected 16"),
    ("dc_taps_missing", _del("runs", 0, "dc_taps_v"), "raw data missing or garbled ('dc_taps_v')"),
    ("mc_check_missing", _del("checks"), "no Monte Carlo check"),
    ("mc_check_garbled", _set(("checks", "mc_seeds_differ"), "yes"), "no Monte Carlo check"),
    ("mc_check_failed", _set(("checks", "mc_seeds_differ", "pass"), False), "Monte Carlo check failed"),
    ("failed_run", lambda b: b["runs"][0].update(status="fail", reason="ngspice exit code 1"),
     "failed: ngspice exit code 1"),
    ("second_run_same_key", lambda b: b["runs"].append(copy.deepcopy(b["runs"][0])),
     "a second run for ('schematic', 'tt', 1.08)"),
]
WHOLE_FILE = {"not_an_object", "runs_not_a_list", "runs_missing"}
ENTRY_UNREAD = {"run_not_an_object", "status_missing", "status_unknown"}
FILE_FLAGS = {"wrong_taps", "mc_check_missing", "mc_check_garbled", "mc_check_failed", "second_run_same_key"}
KICK_GARBLED = [
    ("event_recovery_missing", _del("runs", 0, "event_recovery"), "raw data missing or garbled ('event_recovery')"),
    ("event_recovery_empty", _set(("runs", 0, "event_recovery"), []), "raw data missing or garbled"),
    ("event_not_an_object", _set(("runs", 0, "event_recovery", 1), 3.0), "raw data missing or garbled"),
    ("event_out_ns_missing", _del("runs", 0, "event_recovery", 1, "out_ns"), "raw data missing or garbled ('out_ns')"),
    ("event_out_ns_a_string", _set(("runs", 0, "event_recovery", 1, "out_ns"), "3.5"),
     "event 1 out_ns: '3.5' is not a finite number"),
    ("event_window_nan", _set(("runs", 0, "event_recovery", 1, "window_ns"), float("nan")),
     "event 1 window_ns: nan is not a finite number"),
    ("cross_check_missing", _del("runs", 0, "cross_check"), "raw data missing or garbled ('cross_check')"),
    ("cross_check_null", _set(("runs", 0, "cross_check"), None), "kickback.json run kickback_schematic_tt_1.08"),
    ("second_reader_a_list", _set(("runs", 0, "second_reader"), [True]), "kickback.json run kickback_schematic_tt_1.08"),
    ("figures_missing", _del("runs", 0, "figures"), "raw data missing or garbled ('figures')"),
]
C2C_GARBLED = [
    ("phase_end_v_missing", _del("runs", 0, "phase_end_v"), "raw data missing or garbled ('phase_end_v')"),
    ("phase_end_v_one_missing", _del("runs", 0, "phase_end_v", "2"), "raw data missing or garbled (2)"),
    ("phase_end_v_nan", _set(("runs", 0, "phase_end_v", "2"), float("nan")),
     "phase_end_v 2: nan is not a finite number"),
    ("events_missing", _del("runs", 0, "events"), "raw data missing or garbled ('events')"),
    ("second_reader_null", _set(("runs", 0, "second_reader"), None), "raw data missing or garbled"),
    ("events_a_channel_twice", _set(("runs", 0, "events", 3, "ch"), 2), "channels [0, 1, 2, 2]"),
]


@pytest.mark.parametrize("fname,case,mutate,msg",
                         [("kickback.json", *c) for c in GARBLED + KICK_GARBLED]
                         + [("c2c.json", *c) for c in GARBLED + C2C_GARBLED],
                         ids=[f"kickback-{c[0]}" for c in GARBLED + KICK_GARBLED]
                         + [f"c2c-{c[0]}" for c in GARBLED + C2C_GARBLED])
def test_result_garbled_exit_2(tmp_path, capsys, fname, case, mutate, msg):
    b = _kick(16) if fname == "kickback.json" else _c2c(16)
    assert (b["runs"][0]["netlist"], b["runs"][0]["corner"], b["runs"][0]["supply_v"]) == ("schematic", "tt", 1.08)
    got = mutate(b)
    b = b if got is None else got
    kw = {"kick" if fname == "kickback.json" else "c2c": b}
    code, out, err, sc = _main(tmp_path, capsys, 16, **kw)
    _input_error(code, err, sc, fname, msg)
    row = "recovery" if fname == "kickback.json" else "c2c"
    first = _line(sc, row, ("schematic", "tt", 1.08))
    if case in WHOLE_FILE:            # no run read: every line NOT RUN
        assert all(x["verdict"] == "NOT RUN" for x in _lines(sc, row))
        assert _summ(sc, row)["verdict"] == "NOT RUN"
    elif case in ENTRY_UNREAD:        # that run's entry unreadable: its line NOT RUN, never a pass
        assert first["verdict"] == "NOT RUN" and first["value"] is None
        assert _summ(sc, row)["verdict"] == "INCOMPLETE"
    elif case not in FILE_FLAGS:      # that run's records garbled: the run is failed
        assert first["verdict"] == "FAIL" and first["value"] is None
        assert _summ(sc, row)["verdict"] == "FAIL"
    # FILE_FLAGS: a file-level check (tap count, Monte Carlo check, a run twice) fails the step
    # by its exit code alone; the lines still read the runs as they are


# ---- the static DC spread (bench.json) is reported, and does not decide the c2c row ------------

def _static_bench(taps, c):
    """bench.json whose every run has channel 2 shifted by c LSB at every tap: the static c2c is
    c, INL and DNL stay 0 (the shift keeps each channel's LSB)."""
    b = _bench(taps)
    runs = []
    for r in b["runs"]:
        vc = np.array([r["taps_v"][f"OUT{i}"] for i in range(4)])
        vc[2] += c * measure.lsb(vc[2])
        runs.append(_run("schematic" if r["netlist"] == "sample" else r["netlist"], r["corner"], r["supply_v"],
                         vc, np.array(r["i_vrefp_a"]), sample=r["sample"], seed=r["seed"]))
    b["runs"] = runs
    return b


def test_static_c2c_large_dynamic_small_passes(tmp_path, capsys):
    b = _static_bench(BIND, 5.0)
    assert all(r["figures"]["c2c_lsb"] == pytest.approx(5.0, rel=1e-12) for r in b["runs"])
    code, out, err, sc = _main(tmp_path, capsys, BIND, bench=b, c2c=_c2c(BIND))
    assert code == 0, err
    assert err == "" and sc["input_errors"] == [] and sc["binding_not_passing"] == []
    s = _summ(sc, "c2c")
    assert s["verdict"] == "PASS" and s["worst"] == pytest.approx(0.05, abs=1e-12)
    assert sc["reported"]["c2c_static_lsb"] == pytest.approx(5.0, rel=1e-12)
    assert sc["reported"]["c2c_static_runs"] == len(KEYS)
    assert "reported, not a row: static DC spread between channels" in out
    assert f"worst 5 LSB over {len(KEYS)} runs" in out
    assert _summ(sc, "dnl")["verdict"] == "PASS" and _summ(sc, "inl")["verdict"] == "PASS"


def test_static_c2c_zero_dynamic_large_fails(tmp_path, capsys):
    b = _bench(BIND)
    assert all(r["figures"]["c2c_lsb"] == 0.0 for r in b["runs"])
    code, out, err, sc = _main(tmp_path, capsys, BIND, bench=b, c2c=_c2c(BIND, {k: 0.2 for k in KEYS}))
    assert code == 1, err
    assert err == "" and sc["input_errors"] == []
    assert sc["binding_not_passing"] == ["c2c"]
    s = _summ(sc, "c2c")
    assert s["verdict"] == "FAIL" and s["worst"] == pytest.approx(0.2, abs=1e-12)
    assert all(x["verdict"] == "FAIL" for x in _lines(sc, "c2c"))
    assert sc["reported"]["c2c_static_lsb"] == 0.0


@pytest.mark.parametrize("rev", [False, True])
def test_static_c2c_reported_worst_over_runs_both_orders(tmp_path, capsys, rev):
    b = _static_bench(16, 0.0)
    hi = _static_bench(16, 0.3)["runs"][3]
    b["runs"][3] = hi
    lo = _static_bench(16, 0.2)["runs"][7]
    b["runs"][7] = lo
    b["runs"] = b["runs"][::-1] if rev else b["runs"]
    code, out, err, sc = _main(tmp_path, capsys, 16, bench=b)
    assert code == 0, err
    assert sc["reported"]["c2c_static_lsb"] == hi["figures"]["c2c_lsb"]
    assert sc["reported"]["c2c_static_lsb"] == pytest.approx(0.3, rel=1e-12)
    assert _summ(sc, "c2c")["verdict"] == "PASS"


@pytest.mark.parametrize("reverse", [False, True])
def test_c2c_worst_over_address_groups_both_orders(tmp_path, capsys, reverse):
    # the full event list (c2c_full.json): five address groups of unequal spread, the events in
    # the spec's order and reversed; the run's figure is the largest spread, in both orders
    taps = 16
    groups = [g[0]["tap"] for g in measure.c2c_groups(kickback.events(SPEC, "c2c", "full", taps))]
    assert groups == [8, 4, 12, 0, 15]
    spreads = dict(zip(groups, [0.02, 0.07, 0.03, 0.01, 0.04]))
    runs = [_c2c_run(k, taps, spreads if k == A_BIND else 0.01, form="full", reverse=reverse) for k in KEYS]
    full = dict(_file("c2c", taps, runs), events="full")
    out = tmp_path / "ladder16" / "results"
    out.mkdir(parents=True)
    (out / "c2c_full.json").write_text(json.dumps(full))
    code, _out, err, sc = _main(tmp_path, capsys, taps)
    assert code == 0, err
    f = sc["full_event_lists"]["c2c_full.json"]
    assert f["errors"] == []
    [ln] = [x for x in f["lines"] if (x["netlist"], x["corner"], x["supply_v"]) == A_BIND]
    assert ln["value"] == pytest.approx(0.07, abs=1e-12)
    assert ln["value"] != pytest.approx(0.01, abs=1e-6)
    assert f"full event list (c2c_full.json): worst 0.07 over {len(KEYS)} runs, 0 FAIL" in _out
