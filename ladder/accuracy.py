"""The fast benches held to their reference decks (issue: fast benches).

    python -m ladder.accuracy --out build/ladder16 [--json build/ladder16/results/accuracy.json]
                              [--bench kickback,c2c,tapdc] [--record reports/accuracy_256.json]

Reads the results of the same runs made with both settings of ladder.benchrun (fast: the
benches' own decks, results/<bench>.json; reference: results/<bench>_reference.json) and pairs
them by corner, supply and netlist. Tolerances (fixed, the issue's):

  kickback, c2c  every measured node (the event's capacitor and every inner string tap at every
                 measurement instant: each event's window end, and on the c2c bench its phase
                 end; and every tap of the DC op) within NODE_TOL_V = 20 uV;
                 kickback: every recovery time (each event's OUT and string-tap times) within
                 TIME_TOL = 2 % (a time not back by the window's end must be so in both, its
                 deviation left within 2 %); c2c: the figure within C2C_REL = 2 % or
                 C2C_ABS_LSB = 0.002 LSB.
  tapdc          every channel's level at every address within STAIR_TOL_V = 5 uV of the DC
                 sweep's (the staircase against the sweep).

A pair whose either run failed, a run with no twin, a result file that is missing or garbled,
or a term that cannot be computed is never a pass. Runs of one setting only (the Monte Carlo
samples, which have no reference run in CI) are listed as not compared, with that reason.
Exit 0: every pair within its tolerances; 1: a pair outside or not comparable; 2: an input
missing or garbled.
"""
import argparse
import json
import math
import sys
from pathlib import Path

NODE_TOL_V = 20e-6
TIME_TOL = 0.02
C2C_REL = 0.02
C2C_ABS_LSB = 0.002
STAIR_TOL_V = 5e-6
BENCHES = ("kickback", "c2c", "tapdc")
RESULT = {"kickback": ("kickback.json", "kickback_reference.json"),
          "c2c": ("c2c.json", "c2c_reference.json"),
          "tapdc": ("bench.json", "bench_reference.json")}
NCH = 4


class AccuracyError(ValueError):
    pass


def load(path):
    p = Path(path)
    if not p.is_file():
        raise AccuracyError(f"{p}: missing")
    try:
        data = json.loads(p.read_text())
    except ValueError as e:
        raise AccuracyError(f"{p}: not JSON ({e})") from None
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list):
        raise AccuracyError(f"{p}: not a bench result (no runs list)")
    return data


def key_of(r):
    try:
        return (r["netlist"], r["corner"], float(r["supply_v"]), r.get("sample"))
    except (KeyError, TypeError, ValueError):
        raise AccuracyError(f"run {r.get('name', '?')!r}: no netlist/corner/supply") from None


def _finite(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise AccuracyError(f"{what}: {x!r} is not a finite number")
    return float(x)


def _vec(x, what, n=None):
    if not isinstance(x, list) or (n is not None and len(x) != n):
        raise AccuracyError(f"{what}: not a list of {n if n is not None else 'some'} values")
    return [_finite(v, what) for v in x]


def node_term(fast, ref):
    """Worst |fast - reference| over every measured node: the DC op's taps, and at every
    measurement instant the event's capacitor (the level the rows read) and every inner string
    tap (the recovery's string term). The other channels' capacitors and the OUTc nodes are
    not measured by any row (a capacitor off its channel's phase floats on the value its switch
    left, a timing of the step, not a level). Returns {worst_v, at, ok, tol_v}."""
    worst, at = 0.0, None
    a = _vec(fast.get("dc_taps_v"), "fast dc_taps_v")
    b = _vec(ref.get("dc_taps_v"), "reference dc_taps_v", len(a))
    for k, (x, y) in enumerate(zip(a, b)):
        if abs(x - y) > worst:
            worst, at = abs(x - y), f"DC op tap {k}"
    fi, ri = fast.get("instants"), ref.get("instants")
    if not isinstance(fi, dict) or not isinstance(ri, dict) or not fi:
        raise AccuracyError("no instants (measured nodes at the measurement instants) in a run")
    if set(fi) != set(ri):
        raise AccuracyError(f"measurement instants differ: {sorted(set(fi) ^ set(ri))[:4]}")
    for name in sorted(fi):
        ch = fi[name].get("ch")
        if isinstance(ch, bool) or not isinstance(ch, int) or ch != ri[name].get("ch") or not 0 <= ch < NCH:
            raise AccuracyError(f"{name}: event channel {ch!r} / {ri[name].get('ch')!r}")
        x = _vec(fi[name].get("cs_v"), f"fast {name} cs_v", NCH)
        y = _vec(ri[name].get("cs_v"), f"reference {name} cs_v", NCH)
        if abs(x[ch] - y[ch]) > worst:
            worst, at = abs(x[ch] - y[ch]), f"{name} cs_v[{ch}]"
        x = _vec(fi[name].get("taps_v"), f"fast {name} taps_v")
        y = _vec(ri[name].get("taps_v"), f"reference {name} taps_v", len(x))
        for i, (u, v) in enumerate(zip(x, y)):
            if abs(u - v) > worst:
                worst, at = abs(u - v), f"{name} taps_v[{i}]"
    return {"worst_v": worst, "at": at, "tol_v": NODE_TOL_V, "ok": worst <= NODE_TOL_V}


def _time_ok(x, y, tol):
    if x is None or y is None:
        return x is None and y is None
    x, y = _finite(x, "time"), _finite(y, "time")
    if y == 0.0:
        return x == 0.0
    return abs(x - y) <= tol * abs(y)


def time_term(fast, ref):
    """Every event's OUT and string-tap recovery times within TIME_TOL of the reference's."""
    fe, re_ = fast.get("event_recovery"), ref.get("event_recovery")
    if not isinstance(fe, list) or not isinstance(re_, list) or not fe or len(fe) != len(re_):
        raise AccuracyError("event_recovery missing or of unequal length")
    worst, at, bad = 0.0, None, []
    for x, y in zip(fe, re_):
        if x.get("e") != y.get("e"):
            raise AccuracyError(f"events out of order: {x.get('e')} against {y.get('e')}")
        for term in ("out", "tap"):
            a, b = x.get(f"{term}_ns"), y.get(f"{term}_ns")
            if a is None and b is None:      # not back in both: the deviation left must agree
                a, b = x.get(f"{term}_left_lsb"), y.get(f"{term}_left_lsb")
            ok = _time_ok(a, b, TIME_TOL)
            rel = (abs(a - b) / abs(b) if (a is not None and b not in (None, 0.0)) else
                   (0.0 if a == b else math.inf))
            if rel > worst or at is None:
                worst, at = rel, f"e{x['e']} {term}"
            if not ok:
                bad.append(f"e{x['e']} {term}: {a} vs {b}")
    return {"worst_rel": worst, "at": at, "tol_rel": TIME_TOL, "ok": not bad, "outside": bad}


def c2c_term(fast, ref):
    a = _finite((fast.get("figures") or {}).get("c2c_lsb"), "fast c2c_lsb")
    b = _finite((ref.get("figures") or {}).get("c2c_lsb"), "reference c2c_lsb")
    d = abs(a - b)
    ok = d <= C2C_ABS_LSB or (b != 0 and d <= C2C_REL * abs(b))
    return {"fast_lsb": a, "reference_lsb": b, "diff_lsb": d, "tol_rel": C2C_REL, "tol_abs_lsb": C2C_ABS_LSB,
            "ok": ok}


def stair_term(fast, ref):
    fa, ra = fast.get("taps_v"), ref.get("taps_v")
    if not isinstance(fa, dict) or not isinstance(ra, dict):
        raise AccuracyError("taps_v missing")
    worst, at = 0.0, None
    for c in range(NCH):
        x = _vec(fa.get(f"OUT{c}"), f"fast OUT{c}")
        y = _vec(ra.get(f"OUT{c}"), f"reference OUT{c}", len(x))
        for k, (u, v) in enumerate(zip(x, y)):
            if abs(u - v) > worst or at is None:
                worst, at = abs(u - v), f"OUT{c} address {k}"
    return {"worst_v": worst, "at": at, "tol_v": STAIR_TOL_V, "ok": worst <= STAIR_TOL_V}


TERMS = {"kickback": (("nodes", node_term), ("times", time_term)),
         "c2c": (("nodes", node_term), ("c2c", c2c_term)),
         "tapdc": (("levels", stair_term),)}


def compare(bench, fast_res, ref_res):
    """Pairs of one bench: [{name, key, ok, terms}] and the runs not compared, with reasons."""
    fr = {key_of(r): r for r in fast_res["runs"]}
    rr = {key_of(r): r for r in ref_res["runs"]}
    pairs, lone = [], []
    for k in sorted(set(fr) | set(rr), key=str):
        f, r = fr.get(k), rr.get(k)
        if f is None or r is None:
            one = f or r
            lone.append({"name": one["name"], "reason": ("no reference run (Monte Carlo samples run only with "
                                                         "the fast setting)") if one.get("sample") is not None
                         else "no twin run of the other setting"})
            continue
        p = {"bench": bench, "name": f["name"], "reference": r["name"], "netlist": k[0], "corner": k[1],
             "supply_v": k[2], "terms": {}}
        if f.get("status") != "ok" or r.get("status") != "ok":
            p.update(ok=False, reason=f"run status fast {f.get('status')}, reference {r.get('status')}")
            pairs.append(p)
            continue
        try:
            for name, fn in TERMS[bench]:
                p["terms"][name] = fn(f, r)
            p["ok"] = all(t["ok"] for t in p["terms"].values())
        except AccuracyError as e:
            p.update(ok=False, reason=str(e))
        pairs.append(p)
    return pairs, lone


def judge(out, benches):
    """{ok, pairs, not_compared, errors} over the benches' result files in <out>/results."""
    res = {"benches": list(benches), "pairs": [], "not_compared": [], "errors": []}
    for b in benches:
        try:
            f = load(Path(out) / "results" / RESULT[b][0])
            r = load(Path(out) / "results" / RESULT[b][1])
        except AccuracyError as e:
            res["errors"].append(str(e))
            continue
        pairs, lone = compare(b, f, r)
        if not pairs:
            res["errors"].append(f"{b}: no pair of runs to compare")
        res["pairs"] += pairs
        res["not_compared"] += lone
    lone_fixed = [x for x in res["not_compared"] if "Monte Carlo" not in x["reason"]]
    res["ok"] = bool(res["pairs"]) and not res["errors"] and not lone_fixed and all(p["ok"] for p in res["pairs"])
    return res


def line(p):
    if "reason" in p:
        return f"{p['name']:<40} FAIL  {p['reason']}"
    parts = []
    for name, t in p["terms"].items():
        if name in ("nodes", "levels"):
            parts.append(f"{name} {t['worst_v'] * 1e6:.2f} uV (<= {t['tol_v'] * 1e6:g}) at {t['at']}")
        elif name == "times":
            parts.append(f"times {t['worst_rel'] * 100:.2f} % (<= {t['tol_rel'] * 100:g}) at {t['at']}")
        else:
            parts.append(f"c2c {t['fast_lsb']:.4g} vs {t['reference_lsb']:.4g} LSB")
    return f"{p['name']:<40} {'ok  ' if p['ok'] else 'FAIL'}  " + "; ".join(parts)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ladder.accuracy", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--bench", default=",".join(BENCHES))
    ap.add_argument("--json", type=Path)
    ap.add_argument("--record", type=Path, help="also write the result here (a committed record)")
    ap.add_argument("--made-by", default=None)
    a = ap.parse_args(argv)
    benches = [b.strip() for b in a.bench.split(",") if b.strip()]
    if not benches or any(b not in BENCHES for b in benches):
        ap.error(f"--bench {a.bench!r}: names of {BENCHES}")
    res = judge(a.out, benches)
    res["made_by"] = a.made_by
    for p in res["pairs"]:
        print(line(p))
    for x in res["not_compared"]:
        print(f"{x['name']:<40} not compared: {x['reason']}")
    for e in res["errors"]:
        print(f"ERROR: {e}", file=sys.stderr)
    n_bad = sum(not p["ok"] for p in res["pairs"])
    print(f"accuracy {a.out}: {'PASS' if res['ok'] else 'FAIL'} ({len(res['pairs'])} pairs, {n_bad} outside or not "
          f"comparable, {len(res['not_compared'])} not compared, {len(res['errors'])} input errors)")
    for path in (a.json or Path(a.out) / "results" / "accuracy.json", a.record):
        if path:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(res, indent=1) + "\n")
    if res["errors"]:
        return 2
    return 0 if res["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
