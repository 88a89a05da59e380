"""One corner or one Monte Carlo sample of a ladder: its three benches and its six rows.

    python -m ladder.sample run --out build/sample/ladder256 (--corner tt | --sample I)
                                [--supply 1.08] [--netlist schematic] [--mc-set mc40]
                                [--area build/tree2/ladder256/results/area.json] [--jobs 3]
    python -m ladder.sample tapdc-record --out build/tree2_bench/ladder256 --json reports/tapdc256.json

`run`: the tap DC staircase, the kickback bench and the c2c bench (ladder.benchrun, the fast
setting, each one ngspice process of one thread) of one corner (nominal) or of one Monte Carlo
sample (spec monte_carlo.<mc-set>: its corner and supply, seed = the set's seed + I), run in a
folder of their own under <out>/one/<tag>/ (a copy of the compiled netlist and design.json), so
that samples can run side by side. Prints the six rows: DNL, INL and current from the levels the
four channels deliver (tapdc), recovery (kickback), c2c (c2c), area from the build's GDS bounding
box (--area; a missing file is "not run", never a pass), each with its limit, sense and verdict,
and writes <work>/results/sample.json. Exit 0 when every row passes; 1 when one fails or is not
run; 2 on an input error.

`tapdc-record`: the 256-tap staircase record the unmet list reads (manifest item tapdc256_tree2):
ok when the tap DC bench ran and passed (every level read, the staircase's second reader within
its tolerance) at every corner of the spec at the binding supply, on the schematic netlist.
"""
import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from . import benchrun, design

ROWS = ("dnl", "inl", "recovery", "c2c", "current", "area")


class SampleError(RuntimeError):
    pass


def workdir(out, tag):
    """<out>/one/<tag>/ with copies of what benchrun reads (design.json, the netlists)."""
    out = Path(out)
    if not (out / "design.json").is_file():
        raise SampleError(f"{out}: no design.json (compile the ladder first)")
    dj = json.loads((out / "design.json").read_text())
    cell = dj.get("cell") or f"ladder{dj.get('taps')}"
    w = out / "one" / tag
    if w.exists():
        shutil.rmtree(w)
    (w / "pex").mkdir(parents=True)
    shutil.copy2(out / "design.json", w / "design.json")
    for p in (out / f"{cell}.sim.spice", out / "pex" / f"{cell}.pex.spice"):
        if p.is_file():
            shutil.copy2(p, w / p.relative_to(out))
    return w, int(dj["taps"])


def figure(res, bench, key):
    """The one run's figure of a bench result (benchrun's JSON): (value or None, verdict when it is
    not judged on the value (NOT RUN, FAIL) or None, why)."""
    if res is None:
        return None, "NOT RUN", "no result"
    runs = res.get("runs") or []
    if len(runs) != 1:
        return None, "FAIL", f"{len(runs)} runs, expected 1"
    r = runs[0]
    if r.get("status") != "ok":
        return None, "FAIL", f"run {r.get('name')} {r.get('status')}: {r.get('reason', '')}"[:200]
    f = r.get("figures") or {}
    if bench == "kickback" and not f.get("recovered", False):
        return f.get("recovery_ns"), "FAIL", "not back by the window's end (a lower bound)"
    v = f.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return None, "FAIL", f"{bench} run without a figure {key}"
    return float(v), None, None


def area_figure(area_json):
    """(value or None, verdict when not judged on the value, why) of the build's area file."""
    if not area_json:
        return None, "NOT RUN", "no area file given (--area)"
    p = Path(area_json)
    if not p.is_file():
        return None, "NOT RUN", f"{p}: missing (the layout is not built)"
    try:
        return float(json.loads(p.read_text())["area_mm2"]), None, None
    except (ValueError, KeyError, TypeError) as e:
        return None, "FAIL", f"{p}: garbled ({e})"


def rows_of(work, spec, area_json):
    lim = {r["id"]: r for r in spec["rows"]}
    res = {}
    for name in ("bench", "kickback", "c2c"):
        p = Path(work) / "results" / f"{name}.json"
        res[name] = json.loads(p.read_text()) if p.is_file() else None
    src = {"dnl": ("bench", "dnl_lsb"), "inl": ("bench", "inl_lsb"), "current": ("bench", "current_ua"),
           "recovery": ("kickback", "recovery_ns"), "c2c": ("c2c", "c2c_lsb")}
    out = []
    for rid in ROWS:
        row = lim[rid]
        v, verdict, why = area_figure(area_json) if rid == "area" else figure(res[src[rid][0]], *src[rid])
        lim_v = float(row["limit"])
        if verdict is None:
            verdict = "PASS" if (v <= lim_v if row["sense"] == "max" else v >= lim_v) else "FAIL"
        out.append({"row": rid, "value": v, "unit": row["unit"], "limit": lim_v, "sense": row["sense"],
                    "verdict": verdict, "note": why})
    return out


def cmd_run(a):
    spec = benchrun.load_spec(a.spec)
    if (a.corner is None) == (a.sample is None):
        raise SampleError("give --corner or --sample, one of them")
    tag = f"{a.corner}_{benchrun.fmt_v(a.supply)}_{a.netlist}" if a.corner else f"s{a.sample}"
    work, taps = workdir(a.out, tag)
    args = ["--out", str(work), "--taps", str(taps), "--netlist", a.netlist, "--bench", "tapdc,kickback,c2c",
            "--jobs", str(a.jobs), "--timeout", str(a.timeout), "--spec", str(a.spec)]
    if a.corner:
        args += ["--corners", a.corner, "--supplies", f"{a.supply:g}", "--no-mc"]
    else:
        args += ["--mc-set", a.mc_set, "--mc-only", "--mc-range", f"{a.sample}:{a.sample + 1}"]
    t0 = time.monotonic()
    rc = benchrun.main(args)
    wall = time.monotonic() - t0
    rows = rows_of(work, spec, a.area)
    what = (f"corner {a.corner}, {a.supply:g} V, {a.netlist}" if a.corner else
            f"Monte Carlo sample {a.sample} of set {a.mc_set} (seed {int(spec['monte_carlo'][a.mc_set]['seed']) + a.sample})")
    print(f"\n{work.name}: {taps} taps, {what}; three benches in {wall:.1f} s wall")
    for r in rows:
        v = "-" if r["value"] is None else f"{r['value']:.6g}"
        lim = ("<=" if r["sense"] == "max" else ">=") + f" {r['limit']:g}"
        print(f"  {r['row']:<9} {v:>12} {r['unit']:<4} ({lim})  {r['verdict']}"
              + (f"  [{r['note']}]" if r["note"] else ""))
    ok = rc == 0 and all(r["verdict"] == "PASS" for r in rows)
    rec = {"taps": taps, "what": what, "benchrun_exit": rc, "wall_seconds": round(wall, 1), "rows": rows,
           "ok": ok, "area_file": str(a.area) if a.area else None}
    (work / "results" / "sample.json").write_text(json.dumps(rec, indent=1) + "\n")
    print(f"sample: {'all six rows PASS' if ok else 'NOT all rows pass'}; wrote {work / 'results' / 'sample.json'}")
    return 0 if ok else 1


def tapdc_record(out, spec, supply):
    p = Path(out) / "results" / "bench.json"
    if not p.is_file():
        raise SampleError(f"{p}: missing")
    res = json.loads(p.read_text())
    corners = {}
    for cname in spec["corners"]:
        rr = [r for r in res.get("runs", []) if r.get("corner") == cname and r.get("sample") is None
              and r.get("netlist") == "schematic" and abs(float(r.get("supply_v", -1)) - supply) < 1e-9]
        if len(rr) != 1:
            corners[cname] = {"ok": False, "why": f"{len(rr)} runs"}
            continue
        r = rr[0]
        sr, st = r.get("second_reader") or {}, r.get("staircase") or {}
        ok = r.get("status") == "ok" and bool(sr.get("ok")) and bool(st)
        corners[cname] = {"ok": ok, "status": r.get("status"), "reason": r.get("reason"), "seconds": r.get("seconds"),
                          "hold_s": st.get("hold_s"), "second_reader_worst_v": sr.get("worst_diff_v"),
                          "second_reader_tolerance_v": sr.get("tolerance_v"),
                          "figures": r.get("figures")}
    return {"taps": res.get("taps"), "cell": res.get("cell"), "arch": res.get("arch"), "supply_v": supply,
            "deck": res.get("deck"), "corners": corners, "ok": all(c["ok"] for c in corners.values()) and bool(corners)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ladder.sample", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--out", required=True, type=Path)
    r.add_argument("--corner")
    r.add_argument("--sample", type=int)
    r.add_argument("--supply", type=float, default=1.08)
    r.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    r.add_argument("--mc-set", default="mc40")
    r.add_argument("--area", type=Path)
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--timeout", type=float, default=3600)
    r.add_argument("--spec", type=Path, default=benchrun.SPEC)
    t = sub.add_parser("tapdc-record")
    t.add_argument("--out", required=True, type=Path)
    t.add_argument("--json", required=True, type=Path)
    t.add_argument("--supply", type=float, default=1.08)
    t.add_argument("--made-by", default=None)
    a = ap.parse_args(argv)
    if a.cmd == "run":
        return cmd_run(a)
    rec = tapdc_record(a.out, benchrun.load_spec(), a.supply)
    rec["made_by"] = a.made_by
    a.json.write_text(json.dumps(rec, indent=1) + "\n")
    for c, x in rec["corners"].items():
        print(f"tapdc {c}: {'ok' if x['ok'] else 'FAIL'} "
              + (f"{x['seconds']:.0f} s, second reader {x['second_reader_worst_v'] * 1e6:.2f} uV"
                 if x.get("second_reader_worst_v") is not None else str(x.get("reason") or x.get("why"))))
    print(f"tapdc record: {'ok' if rec['ok'] else 'NOT ok'}; wrote {a.json}")
    return 0 if rec["ok"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SampleError, benchrun.BenchError, design.DesignError, OSError, ValueError, KeyError) as e:
        print(f"sample: FAILED: {e}", file=sys.stderr)
        sys.exit(2)
