"""Hold every measured figure against its row of spec/ladder.yaml; print one table.

    python3 -m ladder.speccheck --out build/ladderN [--taps N]

Reads spec/ladder.yaml and the result files present in <out>/results/:
  bench.json     (ladder.benchrun, tapdc): dnl, inl and current rows, one line per run; and the
                 static DC spread between channels, reported on its own line (not the c2c row);
  kickback.json  (ladder.benchrun, kickback): the recovery row (a time not back by the window's
                 end is a FAIL printed "> window" with the deviation left);
  c2c.json       (ladder.benchrun, c2c): the c2c row (dynamic, four phased channels);
  area.json   ({"taps": N, "area_mm2": ..., "source": ...}, from the compiler): the area row; absent ->
              that row is "not run".
kickback_full.json / c2c_full.json (the full event lists) are read when present and printed
after the table (their lines are not the rows').

The reference span (spec reference:, a design parameter): every ok run must carry the VREFN /
VREFP it ran at (vrefn_v, vrefp_v) and they must be the spec's for its supply; a run made at
another span is an input error (rerun the benches). A run without them was made before the span
was a bench parameter, when the benches applied 0..supply: it is accepted only while the spec's
span for its supply is 0..supply.

Each line: row, taps, corner, supply, netlist (schematic / extracted / sample i), value,
limit, margin (positive = inside the limit), verdict (PASS / FAIL / NOT RUN) and whether it
is binding or stretch. A row summary (netlist ALL) takes the worst value over its lines and
fails if any line fails (INCOMPLETE if some lines did not run).
Writes <out>/results/speccheck.json: ok (= exit code 0), complete, all_pass, the rows, the
lines and `entries` (one per line and supply, key `supply`, for ladder.unmet).

Exit code: 0; 1 if any BINDING row is not PASS (a binding line not run counts against it);
2 if an input is missing or garbled (no bench.json, kickback.json or c2c.json, unreadable JSON,
a failed run, raw data that disagree with the stored figures): a check that cannot run fails.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from . import benchrun, design, measure

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "spec" / "ladder.yaml"
NCH = 4
PASS, FAIL, NOT_RUN, INCOMPLETE = "PASS", "FAIL", "NOT RUN", "INCOMPLETE"

# which figure of which result file each row reads
BENCH_FIGURE = {"dnl": "dnl_lsb", "inl": "inl_lsb", "current": "current_ua"}     # bench.json
KICK_FIGURE = {"recovery": "recovery_ns"}                                         # kickback.json
C2C_FIGURE = {"c2c": "c2c_lsb"}                                                   # c2c.json
RESULT_OF = {"tapdc": "bench.json", "kickback": "kickback.json", "c2c": "c2c.json"}
NO_BENCH = {}


class InputError(ValueError):
    pass


# ---- pure pieces (tested without files) -------------------------------------------------------

def verdict(value, limit, sense):
    """PASS if value is inside the limit (sense max: value <= limit; min: value >= limit).
    A missing or non-finite value FAILS."""
    if sense not in measure.SENSES:
        raise ValueError(f"sense {sense!r}")
    if value is None or not math.isfinite(value):
        return FAIL
    ok = value <= limit if sense == "max" else value >= limit
    return PASS if ok else FAIL


def margin(value, limit, sense):
    """Distance inside the limit (positive = passes, negative = fails), in the row's unit."""
    if value is None or not math.isfinite(value):
        return None
    return (limit - value) if sense == "max" else (value - limit)


def row_verdict(verdicts):
    """A row FAILS if any of its lines fails (one corner failing fails the row). Otherwise:
    NOT RUN if no line ran, INCOMPLETE if some lines did not run, PASS only if every line
    passed. Only PASS counts as passing."""
    v = list(verdicts)
    if FAIL in v:
        return FAIL
    if not v or all(x == NOT_RUN for x in v):
        return NOT_RUN
    if NOT_RUN in v:
        return INCOMPLETE
    if all(x == PASS for x in v):
        return PASS
    raise ValueError(f"unknown verdicts in {v}")


def classify(spec, row_id, taps, supply_v):
    """'binding' or 'stretch' for a row at a tap count and supply (supply None: area)."""
    b = spec["binding"]
    same_supply = supply_v is None or abs(float(supply_v) - float(b["supply_v"])) < 1e-9
    if taps == b["taps"] and row_id in b["rows"] and same_supply:
        return "binding"
    return "stretch"


def netlist_label(run):
    return f"sample {run['sample']}" if run.get("netlist") == "sample" else run["netlist"]


# ---- inputs -----------------------------------------------------------------------------------

def _finite(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise InputError(f"{what}: {x!r} is not a finite number")
    return float(x)


def check_run(r, taps):
    """Validate one ok run of bench.json and recompute its figures from the raw data."""
    name = r.get("name", "?")
    try:
        vc = np.array([r["taps_v"][f"OUT{c}"] for c in range(NCH)], dtype=float)
        i_a = np.array(r["i_vrefp_a"], dtype=float)
        fig = r["figures"]
        if not isinstance(fig, dict):
            raise TypeError(f"figures is {type(fig).__name__}, not an object")
    except (KeyError, TypeError, ValueError) as e:
        raise InputError(f"bench.json run {name}: raw data missing or garbled ({e})") from None
    if vc.shape != (NCH, taps) or i_a.shape != (taps,):
        raise InputError(f"bench.json run {name}: raw data shape {vc.shape}/{i_a.shape}, taps {taps}")
    try:
        again = {"inl_lsb": measure.worst_inl(vc), "dnl_lsb": measure.worst_dnl(vc),
                 "c2c_lsb": measure.c2c(vc), "current_ua": measure.current_ua(i_a)}
    except ValueError as e:
        raise InputError(f"bench.json run {name}: {e}") from None
    for k, v in again.items():
        stored = _finite(fig.get(k), f"bench.json run {name} figure {k}")
        if abs(stored - v) > 1e-9 * max(1.0, abs(v)):
            raise InputError(f"bench.json run {name}: figure {k} {stored} disagrees with its raw data ({v})")
    return again


def check_kickback_run(r, taps):
    """Validate one ok kickback run: the figure is the worst of its events (recomputed), its
    second reader and cross-check passed."""
    name = r.get("name", "?")
    try:
        evs = r["event_recovery"]
        fig = r["figures"]
        if not isinstance(evs, list) or not evs or not isinstance(fig, dict):
            raise TypeError("event_recovery / figures not a list / an object")
        for e in evs:
            for k in ("out_ns", "tap_ns"):
                if e[k] is not None:
                    _finite(e[k], f"event {e.get('e')} {k}")
            for k in ("out_left_lsb", "tap_left_lsb", "window_ns"):
                _finite(e[k], f"event {e.get('e')} {k}")
        again = measure.worst_recovery(evs)
        xc, sr = r["cross_check"], r["second_reader"]
        if not isinstance(xc, dict) or not isinstance(sr, dict):
            raise TypeError("cross_check / second_reader not an object")
        dc = np.array(r["dc_taps_v"], dtype=float)
    except (KeyError, TypeError, ValueError) as e:
        raise InputError(f"kickback.json run {name}: raw data missing or garbled ({e})") from None
    if dc.shape != (taps,):
        raise InputError(f"kickback.json run {name}: {dc.shape} DC taps, expected {taps}")
    if xc.get("ok") is not True or xc.get("figure_covered") is not True or sr.get("ok") is not True:
        raise InputError(f"kickback.json run {name}: cross-check ok {xc.get('ok')!r}, second reader "
                         f"ok {sr.get('ok')!r}: an ok run needs both")
    stored = _finite(fig.get("recovery_ns"), f"kickback.json run {name} figure recovery_ns")
    if (abs(stored - again["recovery_ns"]) > 1e-9 * max(1.0, abs(stored))
            or fig.get("recovered") is not again["recovered"]):
        raise InputError(f"kickback.json run {name}: figure recovery {stored} ns (recovered "
                         f"{fig.get('recovered')!r}) disagrees with its events ({again['recovery_ns']} ns, "
                         f"recovered {again['recovered']})")
    return again


def check_c2c_run(r, taps):
    """Validate one ok c2c run: the figure recomputed from the phase-end samples; its second
    reader and its reduced-model cross-check passed."""
    name = r.get("name", "?")
    try:
        evs = r["events"]
        samples = {int(k): _finite(v, f"phase_end_v {k}") for k, v in r["phase_end_v"].items()}
        dc = np.array(r["dc_taps_v"], dtype=float)
        if dc.shape != (taps,):
            raise ValueError(f"{dc.shape} DC taps, expected {taps}")
        again = measure.c2c_dynamic(samples, evs, dc)
        stored = _finite(r["figures"]["c2c_lsb"], "figure c2c_lsb")
        if r["second_reader"].get("ok") is not True:
            raise ValueError(f"second reader ok {r['second_reader'].get('ok')!r}")
        if r["cross_check"].get("ok") is not True:
            raise ValueError(f"cross-check (reduced model) ok {r['cross_check'].get('ok')!r}")
    except (KeyError, TypeError, ValueError, AttributeError) as e:
        raise InputError(f"c2c.json run {name}: raw data missing or garbled ({e})") from None
    if abs(stored - again["c2c_lsb"]) > 1e-9 * max(1.0, abs(stored)):
        raise InputError(f"c2c.json run {name}: figure c2c {stored} disagrees with its samples "
                         f"({again['c2c_lsb']})")
    return {"c2c_lsb": again["c2c_lsb"]}


SPAN_TOL_V = 1e-9


def check_span(r, refs, fname):
    """The run's reference span against the spec's (refs: benchrun.references(spec))."""
    name = r.get("name", "?")
    sup = _finite(r["supply_v"], f"{fname} run {name} supply_v")
    want = next((span for s, span in refs.items() if abs(s - sup) < 1e-9), None)
    if want is None:      # a supply outside supplies_v: a run out of the matrix, reported as such
        return None
    has = [k in r for k in ("vrefn_v", "vrefp_v")]
    if not any(has):
        # made before the span was a bench parameter: the benches then applied 0..supply
        if abs(want[0]) <= SPAN_TOL_V and abs(want[1] - sup) <= SPAN_TOL_V:
            return want
        raise InputError(f"{fname} run {name}: no reference span recorded (a run made at 0..{sup:g} V, "
                         f"before the span was a bench parameter); the spec's span at {sup:g} V is "
                         f"{want[0]:g}..{want[1]:g} V: rerun the benches")
    if not all(has):
        raise InputError(f"{fname} run {name}: only one of vrefn_v / vrefp_v recorded")
    got = (_finite(r["vrefn_v"], f"{fname} run {name} vrefn_v"),
           _finite(r["vrefp_v"], f"{fname} run {name} vrefp_v"))
    if any(abs(g - w) > SPAN_TOL_V for g, w in zip(got, want)):
        raise InputError(f"{fname} run {name}: ran at the reference span {got[0]:g}..{got[1]:g} V; the "
                         f"spec's span at {sup:g} V is {want[0]:g}..{want[1]:g} V: rerun the benches")
    return got


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise InputError(f"{path}: {e}") from None


def expected_runs(spec):
    """(netlist label, corner, supply) the bench matrix should hold, from the spec."""
    keys = [(form, c, float(s)) for form in ("schematic", "extracted")
            for c in spec["corners"] for s in spec["supplies_v"]]
    mc = spec["monte_carlo"]["ci"]
    keys += [(f"sample {i}", mc["corner"], float(mc["supply_v"])) for i in range(int(mc["samples"]))]
    return keys


def result_runs(spec, taps, bench, errors, fname, checker):
    """{(netlist label, corner, supply): run} of one result file, each ok run re-checked by
    `checker` (figures replaced by the recomputed ones); garbled entries go to errors."""
    runs = {}
    if bench is not None and not isinstance(bench, dict):
        errors.append(f"{fname}: not a JSON object ({type(bench).__name__})")
        bench = None
    if bench is None:
        return runs
    if bench.get("taps") != taps:
        errors.append(f"{fname} is for {bench.get('taps')} taps, not {taps}")
    if not isinstance(bench.get("runs"), list):
        errors.append(f"{fname}: no runs list")
        return runs
    checks = bench.get("checks")
    chk = checks.get("mc_seeds_differ") if isinstance(checks, dict) else None
    samples_ok = any(isinstance(r, dict) and r.get("netlist") == "sample"
                     and r.get("status") == "ok" for r in bench["runs"])
    if not isinstance(chk, dict):
        # benchrun always writes it: absent or garbled, the check cannot be read
        errors.append(f"{fname}: no Monte Carlo check (checks.mc_seeds_differ missing or garbled)")
    elif chk.get("pass") is False:
        errors.append(f"{fname}: Monte Carlo check failed: "
                      + (chk.get("reason") or "samples do not differ between seeds "
                         "(mismatch not drawn)"))
    elif chk.get("pass") is not True and samples_ok:
        errors.append(f"{fname}: Monte Carlo samples ran but their check did not pass "
                      f"(pass {chk.get('pass')!r})")
    try:
        refs = benchrun.references(spec)
    except benchrun.BenchError as e:
        errors.append(f"{fname}: cannot hold its runs to the spec's reference span: {e}")
        refs = None
    for r in bench["runs"]:
        try:
            if not isinstance(r, dict):
                raise TypeError(f"{type(r).__name__}, not an object")
            key = (netlist_label(r), r["corner"],
                   _finite(r["supply_v"], f"run {r.get('name', '?')} supply_v"))
            if not (isinstance(key[0], str) and isinstance(key[1], str)):
                raise TypeError(f"netlist {key[0]!r} / corner {key[1]!r} not a name")
            status = r["status"]
        except (KeyError, TypeError, ValueError) as e:
            errors.append(f"{fname}: garbled run entry ({e})")
            continue
        if key in runs:
            errors.append(f"{fname} run {r.get('name')}: a second run for {key}")
            continue
        if status not in ("ok", "fail", "not run"):
            errors.append(f"{fname} run {r.get('name')}: status {status!r}")
            continue
        if status == "ok" and refs is None:     # the spec's fault, reported once above
            r = dict(r, status="fail", reason="no valid reference span in the spec to hold the run to")
        elif status == "ok":
            try:
                check_span(r, refs, fname)
                r = dict(r, figures=checker(r, taps))
            except InputError as e:
                errors.append(str(e))
                r = dict(r, status="fail", reason=str(e))
        elif status == "fail":
            errors.append(f"{fname} run {r.get('name')} failed: {r.get('reason')}")
        runs[key] = r
    stray = sorted(set(runs) - set(expected_runs(spec)), key=str)
    if stray:   # a run the specification does not plan (a corner, supply or sample it lacks)
        errors.append(f"{fname}: run(s) not in the specification's matrix: {stray[:5]}")
    return runs


def recovery_value(fig):
    """(value, verdict override, note) of a recovery figure: a time not back by the window's end
    is a FAIL whatever the number (the number is then the window: a lower bound)."""
    if fig.get("recovered"):
        return float(fig["recovery_ns"]), None, f"event {fig.get('event')}, {fig.get('term')}"
    return (float(fig["recovery_ns"]), FAIL,
            f"> window ({fig['recovery_ns']:.4g} ns): {fig.get('left_lsb', float('nan')):.3g} LSB left "
            f"(event {fig.get('event')}, {fig.get('term')})")


def row_lines(spec, taps, runs, err, figure_of):
    """Lines of the rows in figure_of ({row: figure key}) over the spec's matrix."""
    lines = []
    for row in spec["rows"]:
        fig = figure_of.get(row["id"])
        if fig is None:
            continue
        for key in expected_runs(spec):
            label, corner, supply = key
            r = runs.get(key)
            ln = dict(row=row["id"], taps=taps, corner=corner, supply_v=supply, netlist=label,
                      limit=float(row["limit"]), sense=row["sense"], unit=row["unit"],
                      cls=classify(spec, row["id"], taps, supply), value=None, margin=None)
            if r is None:
                ln.update(verdict=NOT_RUN, note=err or "not in the result file")
            elif r["status"] == "not run":
                ln.update(verdict=NOT_RUN, note=r.get("reason", "not run"))
            elif r["status"] == "fail":
                ln.update(verdict=FAIL, note=f"run failed: {r.get('reason')}")
            else:
                if row["id"] == "recovery":
                    v, force, note = recovery_value(r["figures"])
                else:
                    v, force, note = float(r["figures"][fig]), None, ""
                vd = verdict(v, ln["limit"], ln["sense"]) if force is None else force
                ln.update(value=v, margin=margin(v, ln["limit"], ln["sense"]), verdict=vd,
                          note=note, seed=r.get("seed"))
                if row["id"] == "recovery":
                    ln["recovered"] = bool(r["figures"].get("recovered"))
            lines.append(ln)
    return lines


def bench_lines(spec, taps, bench, bench_err, errors):
    """Lines for the rows that read bench.json (tapdc)."""
    runs = result_runs(spec, taps, bench, errors, "bench.json", check_run)
    return row_lines(spec, taps, runs, bench_err, BENCH_FIGURE)


def kickback_lines(spec, taps, data, err, errors):
    runs = result_runs(spec, taps, data, errors, "kickback.json", check_kickback_run)
    return row_lines(spec, taps, runs, err, KICK_FIGURE)


def c2c_lines(spec, taps, data, err, errors):
    runs = result_runs(spec, taps, data, errors, "c2c.json", check_c2c_run)
    return row_lines(spec, taps, runs, err, C2C_FIGURE)


def static_c2c(spec, taps, bench):
    """The DC spread between channels (bench.json), reported on its own line, not the c2c row:
    (worst value in LSB or None, number of runs it covers)."""
    if not isinstance(bench, dict) or not isinstance(bench.get("runs"), list):
        return None, 0
    vals = [r["figures"]["c2c_lsb"] for r in bench["runs"]
            if isinstance(r, dict) and r.get("status") == "ok" and isinstance(r.get("figures"), dict)
            and isinstance(r["figures"].get("c2c_lsb"), (int, float))
            and not isinstance(r["figures"]["c2c_lsb"], bool) and math.isfinite(r["figures"]["c2c_lsb"])]
    # (a stored figure that is not a finite number is an input error of bench_lines already)
    return (measure.worst(vals, "max") if vals else None), len(vals)


def area_lines(spec, taps, area, area_err, errors):
    row = next((r for r in spec["rows"] if r["id"] == "area"), None)
    if row is None:
        return []
    ln = dict(row="area", taps=taps, corner="-", supply_v=None, netlist="layout",
              limit=float(row["limit"]), sense=row["sense"], unit=row["unit"],
              cls=classify(spec, "area", taps, None), value=None, margin=None)
    if area is None:
        ln.update(verdict=NOT_RUN, note=area_err)
        return [ln]
    try:
        v = _finite(area["area_mm2"], "area.json area_mm2")
        src = str(area["source"])
        if area["taps"] != taps:
            raise InputError(f"area.json is for {area['taps']!r} taps, not {taps}")
    except (KeyError, TypeError, InputError) as e:
        errors.append(f"area.json garbled: {e}")
        ln.update(verdict=FAIL, note=f"area.json garbled: {e}")
        return [ln]
    ln.update(value=v, margin=margin(v, ln["limit"], ln["sense"]),
              verdict=verdict(v, ln["limit"], ln["sense"]), note=f"source: {src}")
    return [ln]


def other_lines(spec, taps):
    out = []
    for row in spec["rows"]:
        if row["id"] in NO_BENCH:
            out.append(dict(row=row["id"], taps=taps, corner="-", supply_v=None, netlist="-",
                            limit=float(row["limit"]), sense=row["sense"], unit=row["unit"],
                            cls=classify(spec, row["id"], taps, None), value=None, margin=None,
                            verdict=NOT_RUN, note=NO_BENCH[row["id"]]))
    return out


def summaries(spec, lines):
    out = []
    for row in spec["rows"]:
        ls = [x for x in lines if x["row"] == row["id"]]
        vals = [x["value"] for x in ls if x["value"] is not None]
        w = measure.worst(vals, row["sense"]) if vals else None
        cls = "binding" if any(x["cls"] == "binding" for x in ls) else "stretch"
        out.append(dict(row=row["id"], cls=cls, worst=w, limit=float(row["limit"]), sense=row["sense"],
                        unit=row["unit"], margin=margin(w, float(row["limit"]), row["sense"]),
                        verdict=row_verdict(x["verdict"] for x in ls),
                        binding_lines=[x["verdict"] for x in ls if x["cls"] == "binding"],
                        lines=len(ls), failed=sum(x["verdict"] == FAIL for x in ls),
                        not_run=sum(x["verdict"] == NOT_RUN for x in ls)))
    return out


def entries(spec, lines):
    """Flat machine-readable form of the lines (read by ladder.unmet): key `supply`; a line
    that holds at any supply (area, recovery) is listed once per spec supply; `value` and
    `margin` are left out when nothing was measured."""
    out = []
    for x in lines:
        sups = [x["supply_v"]] if x["supply_v"] is not None else [float(s) for s in spec["supplies_v"]]
        for sup in sups:
            e = {k: v for k, v in x.items() if k != "supply_v" and not (k in ("value", "margin") and v is None)}
            e.update(supply=sup, supply_independent=x["supply_v"] is None,
                     cls=classify(spec, x["row"], x["taps"], sup))
            out.append(e)
    return out


def fmt(x, unit=""):
    if x is None:
        return "-"
    return f"{x:.4g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.2e}"


def table(lines, summ):
    hdr = ("row", "taps", "corner", "supply", "netlist", "value", "limit", "margin", "verdict", "class", "note")
    rows = []
    for s in summ:
        for x in (l for l in lines if l["row"] == s["row"]):
            rows.append((x["row"], str(x["taps"]), x["corner"],
                         "-" if x["supply_v"] is None else f"{x['supply_v']:g}", x["netlist"],
                         ("> " if x.get("recovered") is False else "") + fmt(x["value"]), f"{'<=' if x['sense'] == 'max' else '>='}{x['limit']:g} {x['unit']}",
                         fmt(x["margin"]), x["verdict"], x["cls"], x.get("note", "")))
        gt = any(x.get("recovered") is False and x["value"] == s["worst"]
                 for x in lines if x["row"] == s["row"])
        rows.append((s["row"], "", "", "", "ALL (worst)", ("> " if gt else "") + fmt(s["worst"]),
                     f"{'<=' if s['sense'] == 'max' else '>='}{s['limit']:g} {s['unit']}", fmt(s["margin"]),
                     s["verdict"], s["cls"], f"{s['lines']} lines, {s['failed']} fail, {s['not_run']} not run"))
    w = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(hdr)]
    w[-1] = 0
    out = ["  ".join(h.ljust(w[i]) for i, h in enumerate(hdr)).rstrip(),
           "  ".join("-" * max(w[i], 4) for i in range(len(hdr)))]
    prev = None
    for r in rows:
        if prev is not None and r[0] != prev:
            out.append("")
        out.append("  ".join(c.ljust(w[i]) for i, c in enumerate(r)).rstrip())
        prev = r[0]
    return "\n".join(out)


def read_result(path, errors, hint, missing_is_error):
    """(data, None) from a result file, or (None, why). An unreadable file is always an error
    (appended to errors); a missing one is an error when missing_is_error."""
    if not path.is_file():
        if missing_is_error:
            errors.append(f"{path} missing: {hint}")
            return None, f"{path.name} missing"
        return None, f"{path.name} missing ({hint})"
    try:
        return load_json(path), None
    except InputError as e:
        errors.append(str(e))
        return None, f"{path.name} unreadable"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ladder.speccheck", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="build/ladderN")
    ap.add_argument("--taps", type=int, help="tap count (default: from the --out folder name)")
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--record", type=Path,
                    help="also write a short record of the rows (reports/ladder<N>_rows.json, read by "
                         "ladder.unmet when no build of that size is there)")
    ap.add_argument("--made-by", help="with --record: the command(s) that made the results")
    a = ap.parse_args(argv)
    if a.record and not (a.made_by and a.made_by.strip()):
        ap.error("--record needs --made-by (the command that made the results)")
    taps = a.taps
    if taps is None:
        taps = design.taps_of_folder(a.out)
        if taps is None:
            ap.error("give --taps or an --out folder named ladderN")
    spec = yaml.safe_load(a.spec.read_text())
    res = a.out / "results"
    errors = []
    try:
        refs = benchrun.references(spec)
        span_note = ", ".join(f"{vn:g}..{vp:g} V at {s:g} V" for s, (vn, vp) in refs.items())
    except benchrun.BenchError as e:
        errors.append(f"spec: {e}")
        refs, span_note = None, "NONE (spec reference: refused)"

    bench, bench_err = read_result(res / "bench.json", errors,
                                   "run python3 -m ladder.benchrun first", missing_is_error=True)
    kick, kick_err = read_result(res / "kickback.json", errors,
                                 "run python3 -m ladder.benchrun --bench kickback first", missing_is_error=True)
    c2cd, c2c_err = read_result(res / "c2c.json", errors,
                                "run python3 -m ladder.benchrun --bench c2c first", missing_is_error=True)
    area, area_err = read_result(res / "area.json", errors, "compiler's area step not run",
                                 missing_is_error=False)
    known = ("bench.json", "kickback.json", "c2c.json", "area.json", "speccheck.json",
             "kickback_full.json", "c2c_full.json")
    ignored = sorted(p.name for p in res.glob("*.json") if p.name not in known) if res.is_dir() else []

    lines = bench_lines(spec, taps, bench, bench_err, errors)
    lines += kickback_lines(spec, taps, kick, kick_err, errors)
    lines += c2c_lines(spec, taps, c2cd, c2c_err, errors)
    lines += other_lines(spec, taps) + area_lines(spec, taps, area, area_err, errors)
    full = {}
    for name, fn in (("kickback_full.json", kickback_lines), ("c2c_full.json", c2c_lines)):
        if (res / name).is_file():
            ferr = []
            data, why = read_result(res / name, ferr, "", missing_is_error=False)
            full[name] = {"lines": fn(spec, taps, data, why, ferr), "errors": ferr}
    summ = summaries(spec, lines)
    print(f"speccheck: ladder{taps}, {benchrun.spec_name(a.spec)}, results in {res}; reference span {span_note}")
    print(table(lines, summ))
    print()
    binding_bad = [s["row"] for s in summ
                   if s["binding_lines"] and row_verdict(s["binding_lines"]) != PASS]
    if not any(x["cls"] == "binding" for x in lines):
        b = spec["binding"]
        print(f"No binding row at {taps} taps (binding is {b['taps']} taps at {b['supply_v']:g} V): "
              f"every row here is stretch, measured and printed, and gates nothing.")
    elif binding_bad:
        print(f"BINDING rows not passing: {binding_bad}")
    else:
        print("All binding rows pass.")
    for s in summ:
        print(f"  {s['row']:<9} {s['cls']:<8} {s['verdict']:<10} worst {fmt(s['worst'])} {s['unit']} "
              f"(limit {'<=' if s['sense'] == 'max' else '>='} {s['limit']:g})"
              + (" (a time not back by the window's end: > window)"
                 if s["row"] == "recovery" and any(x["row"] == "recovery" and x.get("recovered") is False
                                                   for x in lines) else ""))
    sc_val, sc_n = static_c2c(spec, taps, bench)
    print(f"  reported, not a row: static DC spread between channels (bench.json, tapdc), worst "
          f"{fmt(sc_val)} LSB over {sc_n} runs; the c2c row is the dynamic figure (c2c.json)")
    for name, f in full.items():
        ok_lines = [x for x in f["lines"] if x["value"] is not None]
        w = measure.worst([x["value"] for x in ok_lines], "max") if ok_lines else None
        bad = sum(x["verdict"] == FAIL for x in f["lines"])
        print(f"  full event list ({name}): worst {fmt(w)} over {len(ok_lines)} runs, {bad} FAIL"
              + (f"; input errors: {f['errors'][:2]}" if f["errors"] else ""))
    if ignored:
        print(f"ignored result files (no row reads them): {ignored}")
    for e in errors:
        print(f"INPUT ERROR: {e}", file=sys.stderr)
    code = 2 if errors else (1 if binding_bad else 0)
    out = {"taps": taps, "spec": benchrun.spec_name(a.spec),
           "ok": code == 0, "complete": all(x["verdict"] != NOT_RUN for x in lines),
           "all_pass": all(x["verdict"] == PASS for x in lines),
           "exit_code": code, "binding_not_passing": binding_bad, "input_errors": errors,
           "reference": None if refs is None else {f"{s:g}": {"vrefn_v": vn, "vrefp_v": vp}
                                                   for s, (vn, vp) in refs.items()},
           "ignored": ignored, "rows": summ, "lines": lines,
           "reported": {"c2c_static_lsb": sc_val, "c2c_static_runs": sc_n},
           "full_event_lists": {k: {"lines": v["lines"], "errors": v["errors"]} for k, v in full.items()},
           "entries": entries(spec, lines)}
    res.mkdir(parents=True, exist_ok=True)
    (res / "speccheck.json").write_text(json.dumps(out, indent=1) + "\n")
    if a.record:
        keep = ("row", "taps", "corner", "supply", "netlist", "value", "limit", "sense", "unit",
                "verdict", "cls", "note", "seed", "recovered")
        rec = {"taps": taps, "spec": benchrun.spec_name(a.spec), "made_by": a.made_by.strip(),
               "what": "speccheck rows of a run not made by CI (ladder.unmet prints them, never as met)",
               "exit_code": code, "input_errors": errors, "rows": summ,
               "entries": [{k: e[k] for k in keep if k in e} for e in out["entries"]]}
        a.record.parent.mkdir(parents=True, exist_ok=True)
        a.record.write_text(json.dumps(rec, indent=1) + "\n")
        print(f"wrote {a.record}")
    print(f"wrote {res / 'speccheck.json'}; exit {code}")
    return code


if __name__ == "__main__":
    sys.exit(main())
