"""The staircase's hold, chosen by a measured error budget (issue: fast benches).

    python -m ladder.stairhold --out build/stairhold/ladder256 --holds 4,5,7,10 --corners tt,ss,ff
                               [--supply 1.08] [--jobs N] --json reports/stair_hold.json
                               --report reports/stair_hold.md

Runs the tap DC staircase (benches/tapdc_stair.spice, ladder.benchrun's staircase with only its
hold changed) on the schematic netlist compiled in --out, at each hold (ns) and corner, and
reads each run's error: the worst difference, over the four channels and every address, between
the level delivered at the end of the hold and the string's DC tap of that address (the
transient's first point; no DC current flows through a tree, so at DC the two are equal within
about a microvolt). The chosen hold is the shortest whose error lies within the budget
(ladder.benchrun.STAIR_BUDGET_V, 0.01 LSB at 256 taps) in every case run (netlist, corner); the
benches' table ladder.benchrun.STAIR_HOLD_S must hold it (tests/test_fast_benches.py compares
them). A run that fails for another reason than its error (ngspice, parsing) has no error and
cannot be chosen. Exit 1 when no hold meets the budget in every case.
"""
import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benchrun, design


def runs_for(spec, holds_ns, corners, supply, forms=("schematic",)):
    out = []
    vn, vp = benchrun.reference(spec, supply)
    for form in forms:
        for cname in corners:
            if cname not in spec["corners"]:
                raise benchrun.BenchError(f"corner {cname!r} is not one of the spec's {list(spec['corners'])}")
            c = spec["corners"][cname]
            for h in holds_ns:
                st = dict(benchrun.STAIR, hold_s=float(h) * 1e-9)
                out.append(dict(bench="tapdc", events="short", setting="fast", form=form,
                                netlist=form, corner=cname, mos=c["mos"], res=c["res"],
                                supply_v=float(supply), temp_c=spec["temperature_c"], vrefn_v=vn, vrefp_v=vp,
                                seed=None, sample=None, stair=st,
                                name=f"stairhold_{form}_{cname}_{benchrun.fmt_v(supply)}_hold{float(h):g}ns"))
    return out


def choose(results, budget_v, holds_ns, cases):
    """The shortest hold whose error is within budget in every case (netlist, corner) run (None
    if none is)."""
    for h in sorted(holds_ns):
        errs = [results.get((*fc, h)) for fc in cases]
        if all(e is not None and e <= budget_v for e in errs):
            return h
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ladder.stairhold", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="a compiled ladder folder (schematic netlist)")
    ap.add_argument("--holds", default="4,5,7,10", help="holds in ns, comma-separated")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--supply", type=float, default=1.08)
    ap.add_argument("--netlist", choices=("schematic", "extracted", "both"), default="schematic")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--timeout", type=float, default=7200)
    ap.add_argument("--json", type=Path, required=True)
    ap.add_argument("--report", type=Path)
    a = ap.parse_args(argv)
    holds = [round(float(x), 6) for x in a.holds.split(",")]
    corners = [c.strip() for c in a.corners.split(",")]
    spec = benchrun.load_spec()
    taps = design.taps_of_folder(a.out)
    d, arch = benchrun.build_design(a.out, taps)
    ngdir = benchrun.kit_ngspice_dir()
    forms = ["schematic", "extracted"] if a.netlist == "both" else [a.netlist]
    netlists = {}
    for f in forms:
        text, src, path = benchrun.netlist_for(f, a.out, d)
        if text is None:
            raise benchrun.BenchError(src)
        benchrun.check_ports(text, d, f"{f} netlist")
        netlists[f] = (text, src, path, "ok")
    template = (benchrun.BENCHES / benchrun.DECKS[("tapdc", "fast")]).read_text()
    runs = runs_for(spec, holds, corners, a.supply, forms)
    print(f"stairhold: {d.cell} ({arch or 'binary'}), {len(runs)} runs, jobs={a.jobs}", flush=True)

    def one(r):
        rec = benchrun.execute(r, a.out, d, ngdir, template, netlists, a.timeout, spec)
        sr = rec.get("second_reader")
        err = sr["worst_diff_v"] if sr else None
        print(f"{r['name']:<40} {rec['status']:<6} {rec['seconds']:8.1f} s  error "
              + (f"{err * 1e6:.3f} uV" if err is not None else f"none ({rec.get('reason', '')})"), flush=True)
        return rec

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        recs = list(ex.map(one, runs))
    results = {}
    rows = []
    for r, rec in zip(runs, recs):
        sr = rec.get("second_reader")
        h = round(r["stair"]["hold_s"] * 1e9, 6)
        err = sr["worst_diff_v"] if sr else None
        if err is not None:
            results[(r["form"], r["corner"], h)] = err
        rows.append({"netlist": r["form"], "corner": r["corner"], "hold_ns": h, "status": rec["status"], "seconds": rec["seconds"],
                     "error_v": err, "at": sr and sr["at"],
                     "settle_last_quarter_v": (rec.get("staircase") or {}).get("settle_last_quarter_v"),
                     "reason": rec.get("reason")})
    chosen = choose(results, benchrun.STAIR_BUDGET_V, holds, [(f, c) for f in forms for c in corners])
    ok = chosen is not None
    out = {"taps": taps, "cell": d.cell, "arch": arch, "supply_v": a.supply, "corners": corners, "netlists": forms,
           "holds_ns": holds, "budget_v": benchrun.STAIR_BUDGET_V, "stair": benchrun.STAIR,
           "chosen_hold_ns": chosen, "ok": ok, "runs": rows,
           "total_seconds": round(time.monotonic() - t0, 1),
           "made_by": f"python -m ladder.stairhold --out {a.out} --holds {a.holds} --corners {a.corners} "
                      f"--supply {a.supply:g} --netlist {a.netlist} (nominal)"}
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(json.dumps(out, indent=1) + "\n")
    if a.report:
        lines = [f"# The staircase's hold ({d.cell}, {arch or 'binary'}, {a.supply:g} V, {' and '.join(forms)})", "",
                 f"Made by `{out['made_by']}`. Error: the worst |level at the end of the hold - string DC tap| "
                 f"over four channels and {taps} addresses; budget {benchrun.STAIR_BUDGET_V * 1e6:.1f} uV "
                 "(0.01 LSB at 256 taps).", "",
                 "| netlist | corner | hold ns | error uV | change over the hold's last quarter uV | run s | status |",
                 "|---|---|---|---|---|---|---|"]
        for x in rows:
            e = "-" if x["error_v"] is None else f"{x['error_v'] * 1e6:.3f}"
            sq = "-" if x["settle_last_quarter_v"] is None else f"{x['settle_last_quarter_v'] * 1e6:.3f}"
            lines.append(f"| {x['netlist']} | {x['corner']} | {x['hold_ns']:g} | {e} | {sq} | {x['seconds']:.0f} | {x['status']} |")
        lines += ["", f"Chosen: {chosen if chosen is not None else 'none'} ns, the shortest hold within the budget "
                      "in every case run; ladder.benchrun.STAIR_HOLD_S holds it for this design (a test compares "
                      "the table with this record)."]
        a.report.write_text("\n".join(lines) + "\n")
    print(f"chosen hold {chosen} ns; wrote {a.json}")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benchrun.BenchError, design.DesignError, OSError) as e:
        print(f"stairhold: FAILED: {e}", file=sys.stderr)
        sys.exit(2)
