"""The sizing model (ladder/sizing_rules.py) against ngspice on compiled netlists.

  .venv/bin/python -m ladder.sizing_check --taps 64 --out build/sizing_check/ladder64 \
      --json build/sizing_check/ladder64/check.json [--jobs N]

For the chosen design (arch tree2, the sizes ladder/sizing.py holds) and one rejected candidate
(the same with the tap switches at half width, SW1_W = SW2_W halved: the planted fault's design),
compiled at --taps (netlists only), it runs, one ngspice process a deck, one thread each:
  * dc: an `op` at tt, ss and ff (1.08 V, the spec's span) with every channel on an address, then
    one more with a 2 uA bench source into OUT0 for each probed address: the ladder current, the
    Thevenin resistance of the tap (its rise over the current) and the path resistance from the
    tap to OUT0 (OUT0's rise less the tap's, over the current);
  * mc: a 40-sample Monte Carlo of the same op at tt (mismatch sections; `setseed` + `reset` a
    sample, seeds 20261217 + i): sigma of INL at every tap from the string's DC taps;
  * recovery: the kickback bench (ladder.benchrun, short event list) at tt, ss and ff, schematic,
    1.08 V: the recovery figure of each run;
and compares each with the model's prediction for the same netlist (no contact term: the
schematic has none): current and R_th within 2 %, path Ron within 10 %, recovery within 30 %,
sigma of INL within the 40-sample chi-square bound (99.9 %: 0.69..1.32 of the model at 39
degrees of freedom). A prediction that misses fails the check; so does a run that cannot end.
"""
import argparse
import json
import math
import os
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import benchrun, design, netlister, sizing, sizing_rules as S, measure

CORNERS = ("tt", "ss", "ff")
I_PROBE = 2e-6
TOL = dict(current=0.02, r_th=0.02, r_path=0.10, recovery=0.30)
MC_SAMPLES = 40
MC_SEED = 20261217
# chi-square 99.9 % two-sided bounds of s/sigma at 39 degrees of freedom: sqrt(chi2(p)/39)
MC_BOUND = (math.sqrt(19.00 / 39), math.sqrt(68.05 / 39))
DONE = "SIZING_CHECK_DONE"


class CheckError(RuntimeError):
    pass


def designs(taps):
    """(name, Design, model Cand) of the chosen design and the rejected half-switch one."""
    s = sizing.arch_sizes("tree2", taps)
    half = dict(s, SW1_W=s["SW1_W"] / 2, SW2_W=s["SW2_W"] / 2)
    out = []
    for name, sz in (("chosen", s), ("half_switch", half)):
        d = design.build(taps, arch="tree2", sizes=sz)
        out.append((name, d, cand_of(sz, taps), sz))
    return out


DEC_KEYS = ("DEC_INV_WN", "DEC_INV_WP", "DEC_NAND_WN", "DEC_NAND_WP", "DEC_L", "INV_WN", "INV_WP", "INV_L")


def cand_of(sz, taps):
    """The model's candidate for a tree2 netlist's sizes (its decoders as the netlist has them)."""
    return S.Cand(taps=taps, span=tuple(sz["SPAN_V"]), form="tree2", sw_w=sz["SW1_W"], regions=True,
                  rppd_w=sz["RPPD_W"], rppd_l=sz["RPPD_L"], rppd_m=sz["RPPD_M"],
                  dec={k: sz[k] for k in DEC_KEYS})


def probes(taps):
    return sorted({1, taps // 4, taps // 2, taps - 2})


def _init(folder):
    ng = benchrun.kit_ngspice_dir()
    folder.mkdir(parents=True, exist_ok=True)
    init = (ng / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* sizing_check: one thread\nset num_threads=1\n")


def _pins(d, supply, vrefn, vrefp, addr):
    """Bench sources of the ladder's pins: supplies, span, every channel's address bits."""
    lines = [f"VDD vdd 0 {supply}", f"VSS vss 0 0", f"VREFP vrefp 0 {vrefp}", f"VREFN vrefn 0 {vrefn}"]
    for c in range(design.NCH):
        for b in range(d.bits):
            lines.append(f"VA{c}_{b} sel{c}_{b} 0 {supply * ((addr[c] >> b) & 1)}")
    return lines


def dc_deck(d, nl_name, spec, corner, supply):
    vrefn, vrefp = benchrun.reference(spec, supply)
    sec = spec["corners"][corner]
    mos, res = sec["mos"], sec["res"]
    ks = probes(d.taps)
    addr = [ks[0]] * design.NCH
    pins = " ".join(p.lower() for p in d.ports)
    L = [f"* sizing_check dc: {d.cell} ({d.arch}) {corner} {supply} V",
         f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".include {nl_name}",
         f".temp {spec['temperature_c']}"] + _pins(d, supply, vrefn, vrefp, addr) + \
        ["IPR 0 out0 0", f"XDUT {pins} {d.cell}", ".control", "set wr_singlescale", "set numdgt=12"]
    for k in ks:
        for b in range(d.bits):
            L.append(f"alter VA0_{b} dc={supply * ((k >> b) & 1)}")
        for ip in (0, I_PROBE):      # wrdata keeps numdgt's 12 digits (echo would print 6)
            L += [f"alter IPR dc={ip}", "op", "let vi = -i(vrefp)", "let vo = v(out0)", f"let vt = v(xdut.t{k})",
                  "set appendwrite", "wrdata dc.txt vo vt vi"]
    L += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(x for x in L if x) + "\n"


def mc_deck(d, nl_name, spec, supply):
    vrefn, vrefp = benchrun.reference(spec, supply)
    sec = spec["corners"]["tt"]
    pins = " ".join(p.lower() for p in d.ports)
    taps = " ".join([f"v(xdut.t{k})" for k in range(1, d.taps - 1)])
    L = [f"* sizing_check mc: {d.cell} ({d.arch}) tt {supply} V, {MC_SAMPLES} samples, seeds {MC_SEED}+i",
         f".lib cornerMOSlv.lib {sec['mos']}_mismatch", f".lib cornerRES.lib {sec['res']}_mismatch",
         f".include {nl_name}", f".temp {spec['temperature_c']}"] + \
        _pins(d, supply, vrefn, vrefp, [0] * design.NCH) + \
        [f"XDUT {pins} {d.cell}", ".control", "set wr_singlescale", "set numdgt=12", "set appendwrite"]
    for i in range(MC_SAMPLES):        # one block a sample: a literal seed, then a re-parse that draws
        L += [f"setseed {MC_SEED + i}", "reset", "op", f"wrdata mc.txt v(vrefn) {taps} v(vrefp)"]
    L += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(L) + "\n"


def run_deck(folder, deck_name, text, timeout_s):
    """Run one deck; print one line as it ends (its run folder, seconds, ok or the error), so a
    long batch shows its progress."""
    (folder / deck_name).write_text(text)
    t0 = time.monotonic()
    try:
        r = benchrun.run_ngspice(folder, timeout_s, deck=deck_name, done=DONE, log_name=deck_name + ".log")
    except Exception as e:
        print(f"  {folder.parent.name}/{folder.name}/{deck_name}: {time.monotonic() - t0:.1f} s FAILED ({e})", flush=True)
        raise
    print(f"  {folder.parent.name}/{folder.name}/{deck_name}: {time.monotonic() - t0:.1f} s ok", flush=True)
    return r


def parse_dc(text, taps):
    """dc.txt (wrdata: one line an op, in the deck's order: each probed tap without, then with
    the probe current; columns: scale, V(OUT0), V(tap), I(VREFP)) -> {k: {"0": [...], "1": [...]}};
    refuses a missing, extra or garbled line."""
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    ks = probes(taps)
    if len(lines) != 2 * len(ks):
        raise CheckError(f"dc.txt: {len(lines)} lines, expected {2 * len(ks)} (two ops a probed tap)")
    rows = {}
    for n, w in enumerate(lines):
        if len(w) != 4:
            raise CheckError(f"dc.txt: unparsed line {' '.join(w)!r}")
        try:
            vals = [float(x) for x in w[1:]]
        except ValueError:
            raise CheckError(f"dc.txt: unparsed line {' '.join(w)!r}") from None
        if not all(map(math.isfinite, vals)):
            raise CheckError(f"dc.txt: non-finite value in {' '.join(w)!r}")
        rows.setdefault(ks[n // 2], {})["01"[n % 2]] = vals
    return rows


def parse_mc(text, taps):
    """mc.txt (wrdata, appended a sample) -> (samples, taps) DC tap voltages."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if not w:
            continue
        try:
            vals = [float(x) for x in w]
        except ValueError:
            raise CheckError(f"mc.txt: unparsed line {ln[:80]!r}") from None
        # wrdata: x, v pairs (single scale): the scale once, then one value a vector
        if len(vals) != taps + 1:
            raise CheckError(f"mc.txt: {len(vals)} columns, expected {taps + 1}")
        out.append(vals[1:])
    a = np.array(out)
    if a.shape[0] != MC_SAMPLES:
        raise CheckError(f"mc.txt: {a.shape[0]} samples, expected {MC_SAMPLES}")
    if not np.all(np.isfinite(a)):
        raise CheckError("mc.txt: non-finite value")
    return a


def within(model, meas, tol):
    r = model / meas
    return dict(model=model, ngspice=meas, ratio=r, tol=tol, ok=bool(abs(r - 1) <= tol))


def compare_dc(rows, st, path_r, taps):
    """Model vs ngspice at each probed tap: current (op without the probe), R_th, path R."""
    out = []
    for k in sorted(rows):
        r0, r1 = rows[k]["0"], rows[k]["1"]
        i0 = r0[2]
        rth = (r1[1] - r0[1]) / I_PROBE
        rpath = ((r1[0] - r0[0]) - (r1[1] - r0[1])) / I_PROBE
        out.append(dict(tap=k, current=within(st["i_a"], i0, TOL["current"]),
                        r_th=within(float(st["r_th"][k]), rth, TOL["r_th"]),
                        r_path=within(path_r[k], rpath, TOL["r_path"])))
    return out


def compare_mc(a, c, ch):
    """sigma of INL at each inner tap over the samples against the model's sigma there; the
    ratio at mid-string and pooled over all inner taps (sum of squares)."""
    inl = np.array([measure.inl(v) for v in a])                 # (samples, taps)
    s_meas = inl.std(axis=0, ddof=1)
    sig = S.sigma_segment(ch, c, "tt", drawn=False)
    n = c.taps - 1
    k = np.arange(c.taps)
    s_mod = sig * np.sqrt(k * (n - k) / n)
    mid = c.taps // 2
    inner = slice(1, c.taps - 1)
    pooled = math.sqrt(float(np.sum(s_meas[inner] ** 2) / np.sum(s_mod[inner] ** 2)))
    ok_mid = MC_BOUND[0] <= s_meas[mid] / s_mod[mid] <= MC_BOUND[1]
    ok_pool = MC_BOUND[0] <= pooled <= MC_BOUND[1]
    return dict(sigma_seg_model=sig, sigma_inl_mid_model=float(s_mod[mid]), sigma_inl_mid_ngspice=float(s_meas[mid]),
                ratio_mid=float(s_meas[mid] / s_mod[mid]), ratio_pooled=pooled, bound=list(MC_BOUND),
                ok=bool(ok_mid and ok_pool), samples=int(a.shape[0]), seed=MC_SEED)


def model_recovery(ch, spec, c, corner, supply):
    res = S.run_events(ch, c, spec, "kickback", "short", corner, supply)
    fig, _ = S.recovery_figure(res, spec)
    return fig


def compare_recovery(model_fig, meas_fig):
    """Both back: the times within TOL; neither back: agree (ok) with the deviations recorded; one
    back and the other not: a miss."""
    mb, nb = model_fig["recovered"], meas_fig["recovered"]
    if mb and nb:
        return within(model_fig["recovery_ns"], meas_fig["recovery_ns"], TOL["recovery"])
    return dict(model=model_fig["recovery_ns"] if mb else None, ngspice=meas_fig["recovery_ns"] if nb else None,
                model_left_lsb=model_fig["left_lsb"], ngspice_left_lsb=meas_fig["left_lsb"],
                tol=TOL["recovery"], ok=bool(mb == nb), ratio=None)


def run_one(name, d, c, out, spec, ch, jobs, timeout_s, do_mc, supply=1.08):
    folder = out / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = netlister.sim(d)
    nl = f"{d.cell}.sim.spice"
    (folder / nl).write_text(text)
    (folder / "design.json").write_text(json.dumps(d.to_dict()))
    th = (d.sizes["REGION_NMOS_BELOW_V"], d.sizes["REGION_PMOS_ABOVE_V"])
    res = dict(name=name, taps=d.taps, sizes={k: (list(v) if isinstance(v, tuple) else v) for k, v in d.sizes.items()},
               dc={}, recovery={}, mc=None)

    def dc(corner):
        f = folder / f"dc_{corner}"
        _init(f)
        (f / nl).write_text(text)
        run_deck(f, "dc.spice", dc_deck(d, nl, spec, corner, supply), timeout_s)
        rows = parse_dc((f / "dc.txt").read_text(), d.taps)
        st = S.string(ch, c, corner)
        path_r = {k: sum(r for r, _ in S.tree_path(ch, c, corner, supply, k, th)) for k in rows}
        return corner, compare_dc(rows, st, path_r, d.taps)

    def mc():
        f = folder / "mc_tt"
        _init(f)
        (f / nl).write_text(text)
        run_deck(f, "mc.spice", mc_deck(d, nl, spec, supply), timeout_s)
        return compare_mc(parse_mc((f / "mc.txt").read_text(), d.taps), c, ch)

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(dc, k) for k in CORNERS]
        fmc = ex.submit(mc) if do_mc else None
        for f in futs:
            corner, r = f.result()
            res["dc"][corner] = r
        if fmc:
            res["mc"] = fmc.result()
    # recovery: the kickback bench itself (benchrun), short events, schematic, 1.08 V
    bout = folder / f"ladder{d.taps}"
    bout.mkdir(parents=True, exist_ok=True)
    (bout / f"ladder{d.taps}.sim.spice").write_text(text)
    (bout / "design.json").write_text(json.dumps(d.to_dict()))
    args = ["--out", str(bout), "--netlist", "schematic", "--bench", "kickback", "--supplies", str(supply),
            "--no-mc", "--jobs", str(jobs), "--timeout", str(timeout_s)]
    rc = benchrun.main(args)
    kb = json.loads((bout / "results" / "kickback.json").read_text())
    for r in kb["runs"]:
        corner = r["corner"]
        if r.get("status") != "ok":
            raise CheckError(f"{name}: kickback run {r.get('name')} {r.get('status')}: {r.get('error')}")
        meas = {k: r["figures"][k] for k in ("recovery_ns", "recovered", "left_lsb")}
        modl = model_recovery(ch, spec, c, corner, supply)
        res["recovery"][corner] = dict(compare_recovery(modl, meas), model_fig=modl, ngspice_fig=meas)
    res["benchrun_rc"] = rc
    return res


def verdict(res):
    """Every comparison that misses: [(design, what, corner/tap, detail)]."""
    bad = []
    for r in res["designs"]:
        for corner, rows in r["dc"].items():
            for row in rows:
                for key in ("current", "r_th", "r_path"):
                    if not row[key]["ok"]:
                        bad.append((r["name"], key, f"{corner} tap {row['tap']}", row[key]))
        for corner in CORNERS:
            if corner not in r["recovery"]:
                bad.append((r["name"], "recovery", corner, "not run"))
            elif not r["recovery"][corner]["ok"]:
                bad.append((r["name"], "recovery", corner, r["recovery"][corner]))
        if r["name"] == "chosen":
            if not r["mc"]:
                bad.append((r["name"], "mc", "tt", "not run"))
            elif not r["mc"]["ok"]:
                bad.append((r["name"], "mc", "tt", r["mc"]))
    return bad


def report_lines(res):
    """The model-versus-ngspice section of reports/sizing.md."""
    L = ["## Model against ngspice", "", f"Made by `{res['made_by']}` ({res['seconds']:.0f} s).", "",
         "| design | quantity | corner | tap | model | ngspice | model / ngspice | tolerance | ok |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in res["designs"]:
        for corner, rows in r["dc"].items():
            for row in rows:
                for key, unit, scale in (("current", "uA", 1e6), ("r_th", "ohm", 1), ("r_path", "ohm", 1)):
                    q = row[key]
                    L.append(f"| {r['name']} | {key} ({unit}) | {corner} | {row['tap']} | {q['model'] * scale:.4g} | "
                             f"{q['ngspice'] * scale:.4g} | {q['ratio']:.4f} | {q['tol']:g} | {'yes' if q['ok'] else 'NO'} |")
        for corner, q in r["recovery"].items():
            if q.get("ratio") is None:
                L.append(f"| {r['name']} | recovery (ns) | {corner} | - | {q['model']} ({q['model_left_lsb']:.3g} LSB left) | "
                         f"{q['ngspice']} ({q['ngspice_left_lsb']:.3g} LSB left) | - | {q['tol']:g} | {'yes' if q['ok'] else 'NO'} |")
            else:
                L.append(f"| {r['name']} | recovery (ns) | {corner} | - | {q['model']:.3f} | {q['ngspice']:.3f} | "
                         f"{q['ratio']:.3f} | {q['tol']:g} | {'yes' if q['ok'] else 'NO'} |")
        if r["mc"]:
            m = r["mc"]
            L.append(f"| {r['name']} | sigma INL mid (LSB), {m['samples']} samples, seeds {m['seed']}+i | tt | {r['taps'] // 2} | "
                     f"{m['sigma_inl_mid_model']:.4g} | {m['sigma_inl_mid_ngspice']:.4g} | {1 / m['ratio_mid']:.3f} "
                     f"(pooled over taps {1 / m['ratio_pooled']:.3f}) | ngspice / model in {m['bound'][0]:.2f}..{m['bound'][1]:.2f} | "
                     f"{'yes' if m['ok'] else 'NO'} |")
    bad = verdict(res)
    L += ["", f"Misses: {len(bad)}." + ("" if not bad else " " + "; ".join(f"{b[0]} {b[1]} {b[2]}" for b in bad)), ""]
    return L


def main(argv=None):
    import sys
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["bench-rows"]:
        return main256(argv[1:])
    if argv[:1] == ["mc-dc"]:          # the DC op's 40 samples of the chosen design at --taps
        ap = argparse.ArgumentParser(prog="ladder.sizing_check mc-dc")
        ap.add_argument("--taps", type=int, default=256)
        ap.add_argument("--out", required=True)
        ap.add_argument("--timeout", type=int, default=3600)
        a = ap.parse_args(argv[1:])
        name, d, c, _sz = designs(a.taps)[0]
        f = Path(a.out) / "mc_tt"
        if f.exists():
            shutil.rmtree(f)
        _init(f)
        nl = f"{d.cell}.sim.spice"
        (f / nl).write_text(netlister.sim(d))
        run_deck(f, "mc.spice", mc_deck(d, nl, S.load_spec(), 1.08), a.timeout)
        m = compare_mc(parse_mc((f / "mc.txt").read_text(), d.taps), c, S.Char())
        (Path(a.out) / "mc_dc.json").write_text(json.dumps(m, indent=1, default=float))
        print(f"mc-dc: sigma INL mid model {m['sigma_inl_mid_model']:.4g} ngspice {m['sigma_inl_mid_ngspice']:.4g} ok {m['ok']}")
        return 0
    if argv[:1] == ["mc-rows"]:
        ap = argparse.ArgumentParser(prog="ladder.sizing_check mc-rows")
        ap.add_argument("--out", required=True)
        ap.add_argument("--dc-out", required=True)
        ap.add_argument("--json", required=True)
        ap.add_argument("--made-by", default="make tree2-256-mc")
        ap.add_argument("--c2c-out", action="append", help="folders holding the c2c samples (default --out)")
        a = ap.parse_args(argv[1:])
        r = mc_rows(a.out, a.dc_out, S.load_spec(), c2c_outs=a.c2c_out)
        r["made_by"] = a.made_by
        Path(a.json).write_text(json.dumps(r, indent=1, default=float))
        print(f"mc40: ok {r['ok']}; worst {r['worst']}; missing {len(r['missing'])}; fails {r['fails'][:5]}")
        return 0
    ap = argparse.ArgumentParser(prog="ladder.sizing_check", description=__doc__.split("\n")[0])
    ap.add_argument("--taps", type=int, default=64)
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--timeout", type=int, default=3600)
    ap.add_argument("--no-mc", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    spec = S.load_spec()
    ch = S.Char()
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    res = dict(made_by="make sizing-check  (.venv/bin/python -m ladder.sizing_check " + " ".join(argv) + ")",
               taps=a.taps, designs=[])
    for name, d, c, _sz in designs(a.taps):
        res["designs"].append(run_one(name, d, c, out, spec, ch, a.jobs, a.timeout, do_mc=(name == "chosen" and not a.no_mc)))
    res["seconds"] = time.time() - t0
    bad = verdict(res)
    res["misses"] = [[b[0], b[1], b[2]] for b in bad]
    Path(a.json).write_text(json.dumps(res, indent=1, default=float))
    for ln in report_lines(res):
        print(ln)
    # ran to the end: exit 0 with the misses written (tests/test_sizing.py gates on them); a run
    # that cannot end raises (non-zero exit)
    return 0




# ---- the chosen design's 256-tap runs (make tree2-256): its rows and the model against them ----

def bench_rows(out, spec, ch, supply=1.08):
    """Rows of the chosen design from the benches' results in OUT/results (tapdc: DNL, INL,
    current; kickback: recovery; c2c: c2c) at each corner, the area as the model predicts it (the
    layout is the next issue's), and the model's current and recovery against each run."""
    out = Path(out)
    d = json.loads((out / "design.json").read_text())
    if d.get("arch") != "tree2":
        raise CheckError(f"{out}: arch {d.get('arch')!r}, expected tree2")
    sz = d["sizes"]
    c = cand_of(sz, d["taps"])
    th = (sz["REGION_NMOS_BELOW_V"], sz["REGION_PMOS_ABOVE_V"])
    res = {}
    for name in ("bench", "kickback", "c2c"):
        f = out / "results" / f"{name}.json"
        if not f.is_file():
            raise CheckError(f"{f}: missing")
        res[name] = json.loads(f.read_text())
    rows = {}
    for corner in CORNERS:
        def one(name, need=True):
            rr = [r for r in res[name]["runs"] if r["corner"] == corner and r.get("sample") is None
                  and abs(r["supply_v"] - supply) < 1e-9 and r.get("netlist") == "schematic"]
            if len(rr) != 1 or rr[0].get("status") != "ok":
                if need:
                    raise CheckError(f"{name} {corner}: {len(rr)} runs, status {[r.get('status') for r in rr]}")
                return None
            return rr[0]
        b, k, c2 = one("bench", need=False), one("kickback"), one("c2c")
        st = S.string(ch, c, corner)
        modl = model_recovery(ch, spec, c, corner, supply)
        if b is not None:      # the tap DC sweep: every address read at the four outputs
            dnl, inl, cur = b["figures"]["dnl_lsb"], b["figures"]["inl_lsb"], b["figures"]["current_ua"]
            src = "tapdc staircase (OUT0..3 at every address, the levels the channels deliver)"
        else:                  # the kickback bench's DC op: the string's taps (no DC current in the trees)
            v = np.array(k["dc_taps_v"])
            dnl, inl = float(np.max(np.abs(measure.dnl(v)))), float(np.max(np.abs(measure.inl(v))))
            cur = k["i_vrefp_a"] * 1e6
            src = "kickback bench's DC op (the string's taps; the tap DC sweep did not end)"
        c2m = S.c2c_figure(S.run_events(ch, c, spec, "c2c", "short", corner, supply))["c2c_lsb"]
        rows[corner] = dict(dnl_lsb=dnl, inl_lsb=inl, current_ua=cur, dnl_inl_source=src, recovery=k["figures"],
                            c2c_lsb=c2["figures"]["c2c_lsb"], model_c2c_lsb=c2m,
                            model_current=within(st["i_a"] * 1e6, cur, TOL["current"]),
                            model_recovery=dict(compare_recovery(modl, k["figures"]), model_fig=modl))
    a = S.area(c, S.load_footprints(), th)["total"] * 1e-6
    return dict(taps=d["taps"], arch="tree2", sizes=sz, supply_v=supply, rows=rows, area_mm2_model=a,
                area_note="model prediction (ladder.sizing_rules.area); the binding row is the laid-out ladder's GDS bounding box (make tree2-signoff), not this record's")


def mc_rows(out, dc_out, spec, supply=1.08, c2c_outs=None):
    """The 40-sample Monte Carlo of the chosen 256-tap design at tt (spec monte_carlo.mc40): per
    sample the DC op's DNL, INL and current (dc_out/mc_tt/mc.txt, this module's mc deck) and the
    kickback and c2c benches' recovery and c2c (OUT/results). ok only when every sample ran, on
    every bench, and every row passes in every sample."""
    lim = {r["id"]: float(r["limit"]) for r in spec["rows"]}
    mc = spec["monte_carlo"]["mc40"]
    n = int(mc["samples"])
    res = {}
    for name, outs in (("kickback", [out]), ("c2c", c2c_outs or [out])):
        res[name] = {"runs": []}
        for o in outs:         # the samples may have run in several folders (benchrun --mc-range)
            f = Path(o) / "results" / f"{name}.json"
            if f.is_file():
                res[name]["runs"] += json.loads(f.read_text())["runs"]
    dc = Path(dc_out) / "mc_tt" / "mc.txt"
    taps = parse_mc(dc.read_text(), 256) if dc.is_file() else None
    rows, missing = [], []
    for i in range(n):
        row = dict(sample=i, seed=int(mc["seed"]) + i)
        if taps is not None and i < len(taps):
            v = taps[i]
            row.update(dnl_lsb=float(np.max(np.abs(measure.dnl(v)))), inl_lsb=float(np.max(np.abs(measure.inl(v)))))
        else:
            missing.append(f"dc sample {i}")
        for name, key in (("kickback", "recovery"), ("c2c", "c2c_lsb")):
            rr = [r for r in res[name]["runs"] if r.get("sample") == i]
            if len(rr) != 1 or rr[0].get("status") != "ok":
                missing.append(f"{name} sample {i}")
                continue
            f = rr[0]["figures"]
            row[key] = f if name == "kickback" else f["c2c_lsb"]
            if name == "kickback":
                row["current_ua"] = rr[0]["i_vrefp_a"] * 1e6
        rows.append(row)

    def worst(key, sub=None):
        vals = [(r[key][sub] if sub else r[key]) for r in rows if key in r]
        return max(vals) if vals else None
    fails = []
    for r in rows:
        for key in ("dnl_lsb", "inl_lsb", "c2c_lsb", "current_ua"):
            row_id = {"dnl_lsb": "dnl", "inl_lsb": "inl", "c2c_lsb": "c2c", "current_ua": "current"}[key]
            if key in r and r[key] > lim[row_id]:
                fails.append(f"sample {r['sample']} {row_id} {r[key]:.4g}")
        if "recovery" in r and (not r["recovery"]["recovered"] or r["recovery"]["recovery_ns"] > lim["recovery"]):
            fails.append(f"sample {r['sample']} recovery {r['recovery']['recovery_ns']:.3f}")
    return dict(samples=n, seed=int(mc["seed"]), corner=mc["corner"], supply_v=mc["supply_v"], rows=rows,
                worst=dict(dnl_lsb=worst("dnl_lsb"), inl_lsb=worst("inl_lsb"), c2c_lsb=worst("c2c_lsb"),
                           current_ua=worst("current_ua"), recovery_ns=worst("recovery", "recovery_ns")),
                missing=missing, fails=fails, ok=not missing and not fails)


def main256(argv=None):
    ap = argparse.ArgumentParser(prog="ladder.sizing_check bench-rows")
    ap.add_argument("--out", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--made-by", default="make tree2-256")
    a = ap.parse_args(argv)
    r = bench_rows(a.out, S.load_spec(), S.Char())
    r["made_by"] = a.made_by
    Path(a.json).write_text(json.dumps(r, indent=1, default=float))
    for k, q in r["rows"].items():
        rec = q["recovery"]
        print(f"{k}: DNL {q['dnl_lsb']:.4g} INL {q['inl_lsb']:.4g} recovery "
              f"{rec['recovery_ns']:.3f}{'' if rec['recovered'] else ' (not back)'} ns c2c {q['c2c_lsb']:.4g} "
              f"current {q['current_ua']:.1f} uA; model/ngspice current {q['model_current']['ratio']:.4f}, "
              f"recovery {q['model_recovery'].get('ratio')}")
    print(f"area (model) {r['area_mm2_model']:.4f} mm2")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
