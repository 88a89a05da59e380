"""Benchmark of the benches: the decks as they were and the fast ones, side by side (issue: fast benches).

    python -m ladder.benchspeed --out build/benchspeed/ladder256 [--sweep-addresses 16] [--jobs 8]
                                --json reports/bench_speed.json --report reports/bench_speed.md

One run on one machine: every deck below on the same netlist (the compiled ladder in --out, the
schematic), tt, 1.08 V, nominal, each one ngspice process of one thread, all started together
(--jobs of them at a time; with jobs >= the run count, one core each):

  tapdc     reference: the DC sweep (tapdc.spice), over the first --sweep-addresses walk positions
            only (its cost is linear in the addresses; the whole sweep's time is that per-address
            time times N-1 plus the parse, an estimate said as such); fast: the staircase, whole
  kickback  reference (Sparse, 25 ps, separate op, all saved), the levers one at a time (KLU;
            KLU + the op from the transient), fast (+ only the read vectors saved), and the fast
            deck with a 50 ps and a 100 ps largest step (which the accuracy check refuses)
  c2c       reference, fast

Writes per run its wall seconds and ngspice's own counters where the log has them, the kickback
levers' largest node difference against the reference (measured nodes, ladder.accuracy), and per
bench and per sample (tapdc + kickback + c2c) the ratio reference / fast. Figures depend on the
machine's load; the record says how many ran at once.
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import accuracy, benchrun, design, kickback

LEVERS = kickback.LEVERS      # the kickback deck's settings between the reference and the fast one, and beyond it


def sweep_values(run, d, nl_name, text, addresses):
    """The DC sweep deck over walk positions 0..addresses (a count-limited run of tapdc.spice)."""
    vals = benchrun.tapdc_values(run, d, nl_name, text)
    vals["LAST"] = addresses
    return vals


def parse_sweep_rows(text):
    return len(kickback.numeric_rows(text, benchrun.OUTFILE, benchrun.BenchError))


def run_one(spec, r, out, d, ngdir, netlists, timeout, sweep_addresses):
    t0 = time.monotonic()
    rec = {"name": r["name"], "bench": r["bench"], "setting": r["setting"]}
    try:
        if r["bench"] == "tapdc" and r["setting"] == "reference":
            folder = out / "runs" / r["name"]
            folder.mkdir(parents=True, exist_ok=True)
            text = netlists["schematic"][0]
            nl = f"{d.cell}.schematic.spice"
            (folder / nl).write_text(text)
            init = (ngdir / ".spiceinit").read_text()
            (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* benchrun: one thread\nset num_threads=1\n")
            tpl = (benchrun.BENCHES / "tapdc.spice").read_text()
            (folder / "tapdc.spice").write_text(benchrun.fill(tpl, sweep_values(r, d, nl, text, sweep_addresses)))
            benchrun.run_ngspice(folder, timeout, "tapdc.spice")
            n = parse_sweep_rows((folder / benchrun.OUTFILE).read_text())
            want = sweep_addresses * benchrun.SUBSTEPS + 1
            if n != want:
                raise benchrun.BenchError(f"{n} sweep points, expected {want}")
            rec.update(status="ok", addresses=sweep_addresses, points=n)
        else:
            tpl = (benchrun.BENCHES / benchrun.DECKS[(r["bench"], "fast")]).read_text()
            res = benchrun.execute(r, out, d, ngdir, tpl, netlists, timeout, spec)
            rec.update(status=res["status"], reason=res.get("reason"), result=res)
    except (benchrun.BenchError, OSError, ValueError) as e:
        rec.update(status="fail", reason=str(e))
    rec["seconds"] = round(time.monotonic() - t0, 2)
    log = out / "runs" / r["name"] / "ngspice.log"
    if log.is_file():
        m = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log.read_text(errors="replace"))
        rec["ngspice_analysis_s"] = float(m.group(1)) if m else None
    print(f"{r['name']:<44} {rec['status']:<6} {rec['seconds']:8.1f} s", flush=True)
    return rec


def render(out):
    """The report (markdown) of a benchmark record (the JSON this module writes)."""
    def fmt(x):
        return "-" if x is None or (isinstance(x, float) and not np.isfinite(x)) else f"{x:.0f}"
    by = {(r["bench"], r["setting"]): r for r in out["runs"]}
    n, taps = out["sweep_addresses"], out["taps"]
    lines = [f"# Bench speed ({out['cell']}, {out['arch'] or 'binary'}, tt, 1.08 V, schematic)", "",
             f"Made by `{out['made_by']}` (`make bench-speed`), {out['runs_at_once']} runs at once on "
             f"{out['cpus']} cores, one ngspice thread each. Each time is the run's wall time (ngspice, and "
             "the reduced-model cross-check of the kickback and c2c runs).", "",
             "| bench | reference deck s | fast deck s | reference / fast |", "|---|---|---|---|"]
    notes = {"tapdc": f" (estimate: the sweep's first {n} addresses took {fmt(by[('tapdc', 'reference')]['seconds'])} s; "
                      f"x {taps - 1} / {n})",
             "sample": " (tapdc + kickback + c2c; holds the tapdc estimate)"}
    for b, x in out["table"].items():
        ratio = "-" if not x["ratio"] or not np.isfinite(x["ratio"]) else f"{x['ratio']:.1f}"
        lines.append(f"| {b} | {fmt(x['reference_s'])}{notes.get(b, '')} | {fmt(x['fast_s'])} | {ratio} |")
    lines += ["", "Kickback levers, one at a time (same netlist, same run):", "",
              "| setting | s | worst measured node against the reference uV | worst recovery time against the reference % |",
              "|---|---|---|---|"]
    for k in ["reference"] + list(LEVERS) + ["fast"]:
        r = by[("kickback", k)]
        ag = r.get("against_reference")
        lines.append(f"| {k} | {r['seconds']:.0f} | " + (f"{ag['worst_node_v'] * 1e6:.2f} | {ag['worst_time_rel'] * 100:.2f}"
                                                       if ag else "- | -") + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ladder.benchspeed", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, required=False)
    ap.add_argument("--sweep-addresses", type=int, default=16)
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--timeout", type=float, default=7200)
    ap.add_argument("--json", required=True, type=Path)
    ap.add_argument("--report", type=Path)
    ap.add_argument("--render-only", action="store_true", help="write --report from the --json record, run nothing")
    a = ap.parse_args(argv)
    if a.render_only:
        if a.report is None:
            ap.error("--render-only needs --report")
        a.report.write_text(render(json.loads(a.json.read_text())))
        return 0
    if a.out is None:
        ap.error("--out is needed (a compiled 256-tap ladder)")
    spec = benchrun.load_spec()
    taps = design.taps_of_folder(a.out)
    d, arch = benchrun.build_design(a.out, taps)
    ngdir = benchrun.kit_ngspice_dir()
    text, src, path = benchrun.netlist_for("schematic", a.out, d)
    if text is None:
        raise benchrun.BenchError(src)
    netlists = {"schematic": (text, src, path, "ok")}
    base = dict(events="short", form="schematic", netlist="schematic", corner="tt",
                mos=spec["corners"]["tt"]["mos"], res=spec["corners"]["tt"]["res"], supply_v=1.08,
                temp_c=spec["temperature_c"], seed=None, sample=None)
    vn, vp = benchrun.reference(spec, 1.08)
    base.update(vrefn_v=vn, vrefp_v=vp)
    plan = [("tapdc", "reference"), ("tapdc", "fast"), ("kickback", "reference"), ("c2c", "reference")]
    plan += [("kickback", k) for k in LEVERS] + [("kickback", "fast"), ("c2c", "fast")]
    runs = [dict(base, bench=b, setting=s, name=f"speed_{b}_{s}") for b, s in plan]
    print(f"benchspeed: {d.cell} ({arch or 'binary'}), {len(runs)} runs, jobs={a.jobs}", flush=True)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        recs = list(ex.map(lambda r: run_one(spec, r, a.out, d, ngdir, netlists, a.timeout, a.sweep_addresses),
                           runs))
    by = {(r["bench"], r["setting"]): r for r in recs}
    ref_k = by[("kickback", "reference")].get("result")
    for k in list(LEVERS) + ["fast"]:
        r = by[("kickback", k)]
        if r["status"] == "ok" and ref_k and ref_k.get("status") == "ok":
            nt = accuracy.node_term(r["result"], ref_k)
            tt = accuracy.time_term(r["result"], ref_k)
            r["against_reference"] = {"worst_node_v": nt["worst_v"], "worst_time_rel": tt["worst_rel"],
                                      "recovery_ns": r["result"]["figures"]["recovery_ns"]}
    sw = by[("tapdc", "reference")]
    sweep_est = None
    if sw["status"] == "ok":
        sweep_est = sw["seconds"] / sw["addresses"] * (taps - 1)
    table = {}
    for b in ("tapdc", "kickback", "c2c"):
        f, r = by[(b, "fast")], by[(b, "reference")]
        ref_s = sweep_est if b == "tapdc" else (r["seconds"] if r["status"] == "ok" else None)
        fast_s = f["seconds"] if f["status"] == "ok" else None
        table[b] = {"reference_s": ref_s, "fast_s": fast_s,
                    "ratio": (ref_s / fast_s) if ref_s and fast_s else None,
                    "reference_estimated": b == "tapdc"}
    samp_ref = sum(table[b]["reference_s"] or np.nan for b in table)
    samp_fast = sum(table[b]["fast_s"] or np.nan for b in table)
    table["sample"] = {"reference_s": samp_ref, "fast_s": samp_fast, "ratio": samp_ref / samp_fast,
                       "reference_estimated": True}
    for r in recs:
        r.pop("result", None)
    out = {"taps": taps, "cell": d.cell, "arch": arch, "corner": "tt", "supply_v": 1.08, "netlist": "schematic",
           "jobs": a.jobs, "runs_at_once": min(a.jobs, len(runs)), "cpus": os.cpu_count(),
           "sweep_addresses": a.sweep_addresses, "runs": recs, "table": table,
           "total_seconds": round(time.monotonic() - t0, 1),
           "made_by": f"python -m ladder.benchspeed --out {a.out} --sweep-addresses {a.sweep_addresses} "
                      f"--jobs {a.jobs}"}
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(json.dumps(out, indent=1, default=float) + "\n")
    if a.report:
        a.report.write_text(render(out))
    print(json.dumps(table, indent=1, default=float))
    return 0 if all(r["status"] == "ok" for r in recs) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benchrun.BenchError, design.DesignError, OSError) as e:
        print(f"benchspeed: FAILED: {e}", file=sys.stderr)
        sys.exit(2)
