"""LVS sign-off step: the kit's KLayout deck (run_lvs.py), deep mode, strict ports.

run_lvs.py exits 0 on a mismatch, so the verdict is read from its log and its .lvsdb:
the log must say "Congratulations! Netlists match." and not "don't match"; the .lvsdb must hold
a cross-reference section with no error entry; the extracted netlist must hold as many devices
of each model as the schematic and no empty subcircuit (black box). No --implicit_nets, no
--ignore_top_ports_mismatch. Top-level pins are paired by name, so the flow also runs LVS on a
wrapper cell that calls the ladder by position (a port order change is then caught).

The layout carries text labels on internal nets (tap lines, decode-tree nodes; ladder/tiler.py),
which the kit's compare uses to pair nets: without them it could not pair the nets of a 64-tap
tree and crashed (segfault) at 256 taps, after which run_lvs.py still printed "Status PASS" in
its summary table. That table is never read here: the verdict is the compare's own log line and
the .lvsdb (balanced, with its cross-reference section and no error entry), the device counts,
and a zero exit of run_lvs.py.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

from . import kit

MATCH = "Congratulations! Netlists match."
NOMATCH = "Netlists don't match"


class LvsError(RuntimeError):
    pass


def count_devices(spice_text):
    """{model: count} over device lines (R..., M..., X... with a known model) of a netlist."""
    counts = {}
    cont = None
    for raw in spice_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if cont is None:
                raise LvsError(f"continuation line with nothing to continue: {raw!r}")
            continue
        cont = line
        w = line.split()
        c = w[0][0].upper()
        if c == ".":
            continue
        if c in "RM":
            models = [t for t in w[1:] if t.lower() in ("rppd", "sg13_lv_nmos", "sg13_lv_pmos")]
            if not models:
                raise LvsError(f"device line with no known model: {raw!r}")
            m = models[0].lower()
            counts[m] = counts.get(m, 0) + 1
        elif c == "X":
            continue
        else:
            raise LvsError(f"netlist line not understood: {raw!r}")
    return counts


def flat_counts(spice_text, top):
    """Device counts of `top`, with subcircuit calls expanded (for hierarchical netlists)."""
    subs, cur = {}, None
    joined = []
    for raw in spice_text.splitlines():
        if raw.strip().startswith("+") and joined:
            joined[-1] += " " + raw.strip()[1:]
        else:
            joined.append(raw)
    for raw in joined:
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1]
            subs[cur] = {"lines": [], "calls": []}
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and s and not s.startswith("*"):
            subs[cur]["lines"].append(raw)
            if s[0] in "Xx":
                subs[cur]["calls"].append(s.split()[-1])
    if top not in subs:
        raise LvsError(f"no subcircuit {top}")

    def rec(name, depth=0):
        if depth > 20:
            raise LvsError("subcircuit recursion")
        c = count_devices("\n".join(subs[name]["lines"]))
        for callee in subs[name]["calls"]:
            if callee not in subs:
                raise LvsError(f"call of an undefined subcircuit (black box): {callee}")
            for k, v in rec(callee, depth + 1).items():
                c[k] = c.get(k, 0) + v
        if not c and not subs[name]["calls"]:
            raise LvsError(f"empty subcircuit (black box): {name}")
        return c
    return rec(top)


def verdict(log_text, lvsdb_text):
    """(match, reasons). Match needs the log's words and an error-free cross-reference."""
    reasons = []
    if NOMATCH in log_text:
        reasons.append("log: netlists don't match")
    if MATCH not in log_text:
        reasons.append("log: no match line")
    if not lvsdb_text.startswith("#%lvsdb-klayout"):
        reasons.append("lvsdb: not a KLayout LVS database")
    if not re.search(r"^Z\(", lvsdb_text, re.M):
        reasons.append("lvsdb: no cross-reference section")
    bare = re.sub(r"'(?:[^'\\]|\\.)*'", "", lvsdb_text)      # quoted names may hold brackets
    if bare.count("(") != bare.count(")"):
        reasons.append("lvsdb: truncated (unbalanced brackets)")
    errs = re.findall(r"M\(E B\('([^']*(?:\\'[^']*)*)'\)\)", lvsdb_text)
    if re.search(r"M\(E\b", lvsdb_text):
        reasons.append("lvsdb: error entries: " + "; ".join(errs[:5]))
    return (not reasons), reasons


def run(gds, netlist, top, run_dir, timeout=1800):
    for f in (gds, netlist):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            raise LvsError(f"input missing or empty: {f}")
    deck = kit.tech("klayout", "tech", "lvs", "run_lvs.py")
    os.makedirs(run_dir, exist_ok=True)

    def clean():
        for f in os.listdir(run_dir):
            if f.endswith((".lvsdb", ".log", ".cir")):
                os.remove(os.path.join(run_dir, f))
    cmd = [kit.python_exe(), deck, f"--layout={os.path.abspath(gds)}", f"--netlist={os.path.abspath(netlist)}",
           f"--run_dir={os.path.abspath(run_dir)}", "--run_mode=deep", f"--topcell={top}"]
    t0 = time.time()
    # a run in which KLayout crashed decides nothing: the whole deck runs again (kit.run_klayout_deck)
    p, crashes = kit.run_klayout_deck(cmd, os.path.join(run_dir, "run_lvs.out.log"),
                                      kit.klayout_env(os.path.join(run_dir, "tmp")), timeout, clean)
    dt = time.time() - t0
    stem = os.path.splitext(os.path.basename(gds))[0]
    logp, dbp, cirp = (os.path.join(run_dir, stem + e) for e in (".log", ".lvsdb", "_extracted.cir"))
    for f in (logp, dbp, cirp):
        if not os.path.isfile(f):
            raise LvsError(f"LVS output missing: {os.path.basename(f)} (run_lvs.py exit {p.returncode})")
    ok, reasons = verdict(open(logp).read(), open(dbp).read())
    sch = flat_counts(open(netlist).read(), top)
    lay = flat_counts(open(cirp).read(), top)
    if sch != lay:
        ok = False
        reasons.append(f"device counts differ: schematic {sch}, layout {lay}")
    if p.returncode != 0:
        ok = False
        reasons.append(f"run_lvs.py exited {p.returncode}")
    return dict(gds=gds, netlist=netlist, top=top, match=ok, reasons=reasons, devices=lay,
                seconds=round(dt, 1), options=cmd[2:], klayout_crashes=crashes)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)                    # no result from an earlier run may stand for this one
    try:
        r = run(a.gds, a.netlist, a.top, a.run_dir)
    except (LvsError, kit.KitError, subprocess.TimeoutExpired) as e:
        print(f"LVS FAILED TO RUN: {e}", file=sys.stderr)
        return 2
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        json.dump(r, open(a.json, "w"), indent=1)
    for c in r["klayout_crashes"]:
        print(f"LVS {a.top}: KLayout crashed (signal {c['signal']}) in run {c['attempt']}, which decided nothing "
              f"(output kept: {c['output']}); the deck ran again")
    print(f"LVS {a.top}: {'MATCH' if r['match'] else 'MISMATCH'} ({r['seconds']} s; devices {r['devices']})"
          + ("" if r["match"] else "\n  " + "\n  ".join(r["reasons"])))
    return 0 if r["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
