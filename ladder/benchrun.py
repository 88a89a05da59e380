"""Fill the ngspice bench templates (benches/*.spice), run them, collect bench.json.

    python3 -m ladder.benchrun --out build/ladder16 [--netlist schematic|extracted|both]
                               [--jobs N] [--timeout S] [--taps N]

Matrix (every corner, supply and temperature from spec/ladder.yaml, never typed here):
  * tapdc on each selected netlist form x each spec corner x each spec supply;
  * the spec's CI Monte Carlo (monte_carlo.ci): `samples` runs at its corner and supply on
    its netlist form, with each library section's *_mismatch form and `.option seed=` spec
    seed + sample index; one ngspice process (a fresh parse) per sample.

Netlists: schematic = <out>/<cell>.sim.spice (the compiler's file; missing: its runs fail);
extracted = <out>/pex/<cell>.pex.spice: if missing, its runs are recorded "not run" (never
a pass: exit status 1, a "NOT RUN" line on stderr). Either file must define .subckt <cell>
with the design's port order.

Each run gets its own folder <out>/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/ with the
filled deck, a copy of the netlist, the kit's .spiceinit + `set num_threads=1`, ngspice.log
and the result file. ngspice runs with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1.

A run FAILS (status "fail", non-zero exit) if ngspice is missing, exits non-zero, times out,
prints an error, never reaches TAPDC_DONE, or its result file misses a value or holds an
unparsable line. A failed run carries no figures: never a zero.
Writes <out>/results/bench.json.
"""
import argparse
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import KIT, design, measure, netlister

REPO = Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
SPEC = REPO / "spec" / "ladder.yaml"
NCH = design.NCH
OUTFILE = "tapdc.out.txt"
DONE = "TAPDC_DONE"
DEFAULT_TIMEOUT_S = 900

# lines of ngspice output that make a run fail (case-insensitive)
BAD_LINE = re.compile(r"error|abort|singular|failed|no such|not found|cannot|can't|could not|"
                      r"unknown|undefined|timestep too small|fatal", re.I)


class BenchError(RuntimeError):
    pass


# ---- inputs -----------------------------------------------------------------------------------

def load_spec(path=SPEC):
    with open(path) as f:
        spec = yaml.safe_load(f)
    for key in ("corners", "supplies_v", "temperature_c", "monte_carlo"):
        if key not in spec:
            raise BenchError(f"{path}: no '{key}'")
    return spec


def kit_ngspice_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    d = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (d / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit under $PDK_ROOT/{KIT}/libs.tech/ngspice")
    return d


def lib_sections(lib_file):
    """Section names defined by `.LIB name` in a corner library file (lower case)."""
    secs = set()
    for line in Path(lib_file).read_text(errors="replace").splitlines():
        m = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.I)
        if m:
            secs.add(m.group(1).lower())
    return secs


def check_sections(ngdir, mos, res):
    for lib, sec in (("cornerMOSlv.lib", mos), ("cornerRES.lib", res)):
        if sec.lower() not in lib_sections(ngdir / "models" / lib):
            raise BenchError(f"section {sec} not in {lib}")


def read_subckt(text, cell):
    """Port list of `.subckt <cell>` (continuation lines joined); None if not defined."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            words = w[2:]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if s.startswith("+"):
                    words += s[1:].split()
                elif s.startswith("*") or not s:
                    continue
                else:
                    break
            return [x for x in words if "=" not in x]
    return None


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


def netlist_for(form, out, d):
    """(text, source description, path or None) for a netlist form, or (None, reason, path)."""
    if form == "schematic":
        p = out / f"{d.cell}.sim.spice"
        if p.is_file():
            return p.read_text(), "file", p
        return None, f"netlist file missing: {p}", p
    if form == "extracted":
        p = out / "pex" / f"{d.cell}.pex.spice"
        if p.is_file():
            return p.read_text(), "file", p
        return None, f"netlist file missing: {p}", p
    raise BenchError(f"netlist form {form!r}")


def check_ports(text, d, what):
    ports = read_subckt(text, d.cell)
    if ports is None:
        raise BenchError(f"{what}: no .subckt {d.cell}")
    if [p.upper() for p in ports] != [p.upper() for p in d.ports]:
        raise BenchError(f"{what}: .subckt {d.cell} ports {ports} differ from the design's {d.ports}")


# ---- deck -------------------------------------------------------------------------------------

def fill(template, values):
    """Replace every {{KEY}}; refuse unknown or left-over placeholders."""
    keys = set(re.findall(r"\{\{([A-Z_]+)\}\}", template))
    missing = keys - set(values)
    if missing:
        raise BenchError(f"template placeholders without a value: {sorted(missing)}")
    extra = set(values) - keys
    if extra:
        raise BenchError(f"values for no placeholder: {sorted(extra)}")
    out = template
    for k, v in values.items():
        out = out.replace("{{" + k + "}}", str(v))
    return out


def fmt_v(x):
    return f"{float(x):g}"


def tapdc_values(run, d, netlist_name):
    bits = d.bits
    src = "\n".join(f"VA{c}_{b} sel{c}_{b} 0 0" for c in range(NCH) for b in range(bits))
    alters = "\n".join(f"  alter va{c}_{b} = vsup * (floor(k/{1 << b}) % 2)"
                       for c in range(NCH) for b in range(bits))
    seed = (f".option seed={run['seed']}" if run["seed"] is not None
            else "* no mismatch sections: no seed")
    return {
        "RUN": run["name"], "MOS_SECTION": run["mos"], "RES_SECTION": run["res"],
        "NETLIST": netlist_name, "CELL": d.cell, "TAPS": d.taps, "TEMP_C": fmt_v(run["temp_c"]),
        "SUPPLY": fmt_v(run["supply_v"]), "SEED_LINE": seed, "ADDRESS_SOURCES": src,
        "DUT_PINS": netlister.wrap([p.lower() for p in d.ports]),
        "ADDRESS_ALTERS": alters, "OUTFILE": OUTFILE,
    }


# ---- plan -------------------------------------------------------------------------------------

def plan(spec, forms):
    runs = []
    temp = spec["temperature_c"]
    for form in forms:
        for cname, c in spec["corners"].items():
            for sup in spec["supplies_v"]:
                runs.append(dict(bench="tapdc", form=form, netlist=form, corner=cname, mos=c["mos"],
                                 res=c["res"], supply_v=float(sup), temp_c=temp, seed=None,
                                 sample=None, name=f"tapdc_{form}_{cname}_{fmt_v(sup)}"))
    mc = spec["monte_carlo"]["ci"]
    if mc["netlist"] in forms:
        c = spec["corners"][mc["corner"]]
        for i in range(int(mc["samples"])):
            runs.append(dict(bench="tapdc", form=mc["netlist"], netlist="sample", corner=mc["corner"],
                             mos=c["mos"] + "_mismatch", res=c["res"] + "_mismatch",
                             supply_v=float(mc["supply_v"]), temp_c=temp, seed=int(mc["seed"]) + i,
                             sample=i, name=f"tapdc_{mc['netlist']}_{mc['corner']}_"
                                            f"{fmt_v(mc['supply_v'])}_s{i}"))
    return runs


# ---- run and parse ----------------------------------------------------------------------------

def parse_tapdc(text, taps):
    """Result file -> (V (NCH, taps) in V, I_VREFP (taps,) in A). Raises on any defect."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 2 + NCH + 1:
            raise BenchError(f"{OUTFILE} line {n}: {len(w)} fields, expected {2 + NCH + 1}: {s!r}")
        try:
            vals = [float(x) for x in w]
        except ValueError:
            raise BenchError(f"{OUTFILE} line {n}: unparsable: {s!r}") from None
        if not all(np.isfinite(vals)):
            raise BenchError(f"{OUTFILE} line {n}: non-finite value: {s!r}")
        rows.append(vals[1:])
    if len(rows) != taps:
        raise BenchError(f"{OUTFILE}: {len(rows)} address steps, expected {taps}")
    a = np.array(rows)
    if not np.array_equal(a[:, 0], np.arange(taps)):
        raise BenchError(f"{OUTFILE}: addresses are not 0..{taps - 1} in order")
    return a[:, 1:1 + NCH].T.copy(), a[:, 1 + NCH].copy()


# ngspice's op fallback chain (cktop.c): Newton; if it fails, dynamic gmin stepping, then true
# gmin stepping, then source stepping. Each method ends with a Newton solve of the unchanged
# circuit at full sources and nominal gmin, so an op that a method brings to an end is as
# converged as one that needed no fallback. A method that fails says so ("... stepping failed");
# ngspice 45 prints no note when true gmin stepping succeeds. The chain's messages go to stderr,
# in order, but may be glued to a line of buffered stdout (OSDI debug lines), so they are found
# as substrings, not as lines.
OP_EVENT = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping"
                      r"|(dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping (completed|failed)"
                      r"|(?:Last )?gmin step failed|Further gmin increment|One successful gmin step",
                      re.I)
OP_METHOD = {"dynamic gmin": 0, "true gmin": 1, "spice3 gmin": 1, "gmin": 1, "source": 2}
LAST_METHOD = max(OP_METHOD.values())


def op_chains(log):
    """Walk ngspice's op fallback messages; returns how many methods were started (0: every op
    converged by plain Newton). Raises BenchError when a failed method is not followed by the
    start of a later method (the op has no solution), when source stepping (the chain's last
    method) fails, or when the messages run out of the chain's order."""
    failed, started = None, 0          # failed: the method that failed last and awaits a successor
    for m in OP_EVENT.finditer(log):
        text = m.group(0)
        if m.group(1):                                          # Starting <method> stepping
            meth = OP_METHOD[m.group(1).lower()]
            if failed is not None and meth <= failed:
                raise BenchError(f"ngspice op found no solution: {text!r} after a failed method, "
                                 "not the chain's next method")
            failed, started = None, started + 1
        elif m.group(2) and m.group(3).lower() == "failed":     # <method> stepping failed
            meth = OP_METHOD[m.group(2).lower()]
            if meth >= LAST_METHOD:
                raise BenchError(f"ngspice op found no solution: {text!r}")
            failed = meth
    if failed is not None:
        raise BenchError("ngspice op found no solution: the log ends after a failed method")
    return started


def bad_lines(log):
    """ngspice lines that fail a run, after the op chain's own messages are taken out (they are
    judged by op_chains)."""
    rest = OP_EVENT.sub("", log)
    return [ln.strip() for ln in rest.splitlines() if BAD_LINE.search(ln)]


def check_log(log):
    """Fails on a bad line, an op the fallback chain did not solve, or a run that never ended;
    returns the number of fallback methods ngspice started (a note, not a verdict)."""
    bad = bad_lines(log)
    if bad:
        raise BenchError("ngspice printed: " + " | ".join(bad[:5]))
    started = op_chains(log)
    if DONE not in log:
        raise BenchError(f"ngspice never reached {DONE}")
    return started


def prepare(run, out, d, ngdir, template, netlists):
    folder = out / "runs" / run["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = netlists[run["form"]][0]
    nl_name = f"{d.cell}.{run['form']}.spice"
    (folder / nl_name).write_text(text)
    init = (ngdir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* benchrun: one thread\nset num_threads=1\n")
    (folder / "tapdc.spice").write_text(fill(template, tapdc_values(run, d, nl_name)))
    return folder


def run_ngspice(folder, timeout_s):
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice not found on PATH")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as logf:
        p = subprocess.Popen([exe, "-b", "tapdc.spice"], cwd=folder, env=env, stdout=logf,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            rc = p.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise BenchError(f"timed out after {timeout_s} s") from None
    log = (folder / "ngspice.log").read_text(errors="replace")
    if rc != 0:   # ngspice says why first (e.g. a netlist line it cannot read), then its error lines
        lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
        why = list(dict.fromkeys(lines[:2] + bad_lines(log)[:3])) or ["(empty log)"]
        raise BenchError(f"ngspice exit code {rc}: " + " | ".join(why))
    return check_log(log)


def figures(vc, i_a):
    return {"inl_lsb": measure.worst_inl(vc), "dnl_lsb": measure.worst_dnl(vc),
            "c2c_lsb": measure.c2c(vc), "current_ua": measure.current_ua(i_a)}


def execute(run, out, d, ngdir, template, netlists, timeout_s):
    rec = {k: run[k] for k in ("name", "bench", "netlist", "corner", "supply_v", "temp_c", "seed", "sample")}
    rec.update(netlist_form=run["form"], mos_section=run["mos"], res_section=run["res"], taps=d.taps,
               folder=str(Path("runs") / run["name"]))
    text, src, path, nstatus = netlists[run["form"]]
    if text is None:   # missing file: not run; a file that is there but wrong: fail
        rec.update(status=nstatus, reason=src, seconds=0.0)
        return rec
    rec.update(netlist_source=src, netlist_sha256=sha256(text))
    t0 = time.monotonic()
    try:
        folder = prepare(run, out, d, ngdir, template, netlists)
        fallbacks = run_ngspice(folder, timeout_s)
        vc, i_a = parse_tapdc((folder / OUTFILE).read_text(errors="replace"), d.taps)
        fig = figures(vc, i_a)
        exp = measure.expected_current_ua(d, run["supply_v"], run["res"], run["temp_c"])
        postsim = bool(re.search(r"^\s*X\S*\s.*\brppd\b.*\bpostsim\s*=\s*1\b", text, re.I | re.M))
        xc = {"expected_current_ua": exp, "rel_err": measure.rel_err(measure.current_ua(i_a), exp),
              "formula": "V / sum over the string of (Rsh*L/(W+0.012um) + 70 ohm*um/W)",
              "rppd_postsim": postsim}
        if postsim:   # extracted rppd: the model's heads are 61 ohm*um; the rest is wiring
            e2 = measure.expected_current_ua(d, run["supply_v"], run["res"], run["temp_c"], postsim=True)
            xc.update(expected_current_ua_postsim=e2,
                      rel_err_postsim=measure.rel_err(measure.current_ua(i_a), e2))
        rec.update(status="ok", figures=fig,
                   per_channel={f"OUT{c}": {"inl_lsb": measure.worst_abs(measure.inl(vc[c])),
                                            "dnl_lsb": measure.worst_abs(measure.dnl(vc[c]))}
                                for c in range(NCH)},
                   taps_v={f"OUT{c}": vc[c].tolist() for c in range(NCH)},
                   i_vrefp_a=i_a.tolist(),
                   cross_check=xc, op_fallbacks=fallbacks)
    except (BenchError, ValueError, OSError) as e:
        rec.update(status="fail", reason=str(e))
    except Exception as e:  # noqa: BLE001  a bug here still fails the run, never passes it
        rec.update(status="fail", reason=f"{type(e).__name__}: {e}")
    rec["seconds"] = round(time.monotonic() - t0, 3)
    return rec


def mc_check(recs, spec):
    """Mismatch must move the taps: every pair of samples, and each sample against the nominal
    run at the same corner/supply/form, must differ somewhere by more than 1 uV."""
    mc = spec["monte_carlo"]["ci"]
    samples = [r for r in recs if r["netlist"] == "sample"]
    if not samples:
        return {"run": False, "pass": None, "reason": "no Monte Carlo samples planned"}
    if any(r["status"] != "ok" for r in samples):
        return {"run": False, "pass": False, "reason": "a sample failed"}
    arr = {r["sample"]: np.array([r["taps_v"][f"OUT{c}"] for c in range(NCH)]) for r in samples}
    diffs, ok = {}, True
    ks = sorted(arr)
    for i in ks:
        for j in ks:
            if j > i:
                dv = float(np.max(np.abs(arr[i] - arr[j])))
                diffs[f"s{i}-s{j}"] = dv
                ok &= dv > 1e-6
    nom = [r for r in recs if r["netlist"] == mc["netlist"] and r["corner"] == mc["corner"]
           and r["supply_v"] == float(mc["supply_v"]) and r["status"] == "ok"]
    if not nom:   # the samples cannot be told from the nominal run: the check fails
        return {"run": True, "pass": False, "max_abs_dv_v": diffs, "threshold_v": 1e-6,
                "reason": "no nominal run (ok) to compare the samples with"}
    vn = np.array([nom[0]["taps_v"][f"OUT{c}"] for c in range(NCH)])
    for i in ks:
        dv = float(np.max(np.abs(arr[i] - vn)))
        diffs[f"s{i}-nominal"] = dv
        ok &= dv > 1e-6
    return {"run": True, "pass": bool(ok), "max_abs_dv_v": diffs, "threshold_v": 1e-6}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ladder.benchrun", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="build/ladderN")
    ap.add_argument("--netlist", choices=("schematic", "extracted", "both"), default="both")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="per run, seconds")
    ap.add_argument("--taps", type=int, help="tap count (default: from the --out folder name)")
    ap.add_argument("--spec", type=Path, default=SPEC)
    a = ap.parse_args(argv)

    taps = a.taps
    if taps is None:
        taps = design.taps_of_folder(a.out)
        if taps is None:
            ap.error("give --taps or an --out folder named ladderN")
    d = design.build(taps)
    spec = load_spec(a.spec)
    ngdir = kit_ngspice_dir()
    forms = ["schematic", "extracted"] if a.netlist == "both" else [a.netlist]
    runs = plan(spec, forms)
    for r in runs:
        check_sections(ngdir, r["mos"], r["res"])
    netlists = {}   # form -> (text or None, source or reason, path, status if no text)
    for f in forms:
        text, src, path = netlist_for(f, a.out, d)
        status = "ok" if text is not None else "not run"
        if text is not None:
            try:
                check_ports(text, d, f"{f} netlist ({path or src})")
            except BenchError as e:
                text, src, status = None, str(e), "fail"
        netlists[f] = (text, src, path, status)
    template = (BENCHES / "tapdc.spice").read_text()

    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        recs = list(ex.map(lambda r: execute(r, a.out, d, ngdir, template, netlists, a.timeout), runs))
    total = time.monotonic() - t0
    check = mc_check(recs, spec)

    failed = [r["name"] for r in recs if r["status"] == "fail"]
    not_run = [r["name"] for r in recs if r["status"] == "not run"]
    # ok: every planned run ran and passed its own checks (a run not run is never ok)
    ok = not failed and not not_run and check.get("pass") is not False
    res = {"bench": "tapdc", "ok": ok, "failed": failed, "not_run": not_run, "taps": taps, "cell": d.cell, "kit": KIT, "spec": "spec/ladder.yaml",
           "temperature_c": spec["temperature_c"], "jobs": a.jobs, "timeout_s": a.timeout,
           "total_seconds": round(total, 3),
           "netlists": {f: {"status": st, "source": s if t is not None else None,
                            "reason": None if t is not None else s}
                        for f, (t, s, _p, st) in netlists.items()},
           "checks": {"mc_seeds_differ": check}, "runs": recs}
    (a.out / "results").mkdir(parents=True, exist_ok=True)
    (a.out / "results" / "bench.json").write_text(json.dumps(res, indent=1) + "\n")

    print(f"{'run':<34} {'status':<8} {'s':>6}  {'INL':>8} {'DNL':>8} {'c2c':>8} {'I uA':>9} {'I exp':>9} {'err':>8}"
          f"  (I exp: V/sum R_rppd, kit formula; [p]: with postsim=1 heads)")
    for r in recs:
        if r["status"] == "ok":
            f, x = r["figures"], r["cross_check"]
            print(f"{r['name']:<34} {'ok':<8} {r['seconds']:6.2f}  {f['inl_lsb']:8.5f} {f['dnl_lsb']:8.5f} "
                  f"{f['c2c_lsb']:8.2e} {f['current_ua']:9.3f} {x['expected_current_ua']:9.3f} "
                  f"{x['rel_err'] * 100:+7.3f}%"
                  + (f"  [p] {x['expected_current_ua_postsim']:9.3f} {x['rel_err_postsim'] * 100:+7.3f}%"
                     if x["rppd_postsim"] else ""))
        else:
            print(f"{r['name']:<34} {r['status']:<8} {r['seconds']:6.2f}  {r.get('reason', '')}")
    print(f"total {total:.2f} s wall, {len(recs)} runs, jobs={a.jobs}; "
          f"Monte Carlo seeds-differ check: {check.get('pass')}")
    print(f"wrote {a.out / 'results' / 'bench.json'}")
    rc = 0
    if not_run:   # a run that could not run is never a pass: it fails the step
        print(f"NOT RUN: {len(not_run)} run(s) (recorded as not run, never as a pass): {not_run}",
              file=sys.stderr)
        rc = 1
    if failed or check.get("pass") is False:
        print(f"FAILED: {len(failed)} run(s) {failed}" + ("" if check.get("pass") is not False
                                                         else "; Monte Carlo check failed"), file=sys.stderr)
        rc = 1
    return rc


def cli(argv=None):
    try:
        return main(argv)
    except (BenchError, design.DesignError, OSError, yaml.YAMLError) as e:
        print(f"benchrun: FAILED before running: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(cli())
