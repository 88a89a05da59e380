"""DRC sign-off step: the kit's KLayout deck (run_drc.py), full deck but density.

Density and fill are not checked here: a block without fill cannot meet the density rules;
they are checked only on a finished tile. Everything else runs: main, maximal (extra) rules,
recommended, off-grid, angle and antenna. The verdict is the count of items in the .lyrdb
report, not the exit code alone; a missing, empty or garbled report fails.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

from . import kit

NOT_RUN = ("density (M1.j..M5.j, TM1.c, TM2.c, AFil.g, GFil.g): a block without fill cannot meet "
           "density; density and fill are checked only on a finished tile")
LOG_SECTIONS = ("main", "sg13g2_maximal", "antenna")


class DrcError(RuntimeError):
    pass


def count_lyrdb(path):
    """{rule: count} of the items in a KLayout report database; raises on a bad file."""
    if not os.path.isfile(path):
        raise DrcError(f"DRC report missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise DrcError(f"DRC report unreadable ({path}): {e}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise DrcError(f"DRC report has no categories/items section: {path}")
    by = {}
    for it in root.find("items").findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise DrcError(f"DRC report item without a rule: {path}")
        by[cat] = by.get(cat, 0) + 1
    return by


def check_logs(run_dir, stem):
    """Each deck section must have run to its end."""
    for sec in LOG_SECTIONS:
        p = os.path.join(run_dir, f"{stem}_{sec}.log")
        if not os.path.isfile(p):
            raise DrcError(f"DRC section {sec} did not run (no {os.path.basename(p)})")
    main = open(os.path.join(run_dir, f"{stem}_main.log")).read()
    if "completed" not in main:
        raise DrcError("DRC main section did not complete")
    # the maximal deck also logs "... completed in" at its end; the antenna deck logs no end line
    maximal = open(os.path.join(run_dir, f"{stem}_sg13g2_maximal.log")).read()
    if "completed" not in maximal:
        raise DrcError("DRC sg13g2_maximal section did not complete")


def run(gds, top, run_dir, timeout=1800):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise DrcError(f"GDS missing or empty: {gds}")
    deck = kit.tech("klayout", "tech", "drc", "run_drc.py")
    os.makedirs(run_dir, exist_ok=True)

    def clean():                             # no stale report can stand in for this run
        for f in os.listdir(run_dir):
            if f.endswith((".lyrdb", ".log")):
                os.remove(os.path.join(run_dir, f))
    cmd = [kit.python_exe(), deck, f"--path={os.path.abspath(gds)}", f"--run_dir={os.path.abspath(run_dir)}",
           f"--topcell={top}", "--no_density", "--antenna"]
    t0 = time.time()
    # a run in which KLayout crashed decides nothing: the whole deck runs again (kit.run_klayout_deck)
    p, crashes = kit.run_klayout_deck(cmd, os.path.join(run_dir, "run_drc.out.log"),
                                      kit.klayout_env(os.path.join(run_dir, "tmp")), timeout, clean)
    dt = time.time() - t0
    stem = f"{os.path.splitext(os.path.basename(gds))[0]}_{top}"
    check_logs(run_dir, stem)
    by = count_lyrdb(os.path.join(run_dir, f"{stem}_full.lyrdb"))
    n = sum(by.values())
    if n == 0 and p.returncode != 0:
        raise DrcError(f"run_drc.py exited {p.returncode} with an empty report: undecided")
    # run_drc.py skips a section report it cannot parse when merging (logs an ERROR, may exit 0)
    with open(os.path.join(run_dir, "run_drc.out.log"), encoding="utf-8", errors="replace") as fh:
        errs = [ln.strip() for ln in fh if re.search(r"\|\s*ERROR\s*\|", ln)]
    if n == 0 and errs:
        raise DrcError(f"run_drc.py logged an error with an empty report: undecided ({errs[0]})")
    return dict(gds=gds, top=top, violations=n, by_rule=by, exit_code=p.returncode, seconds=round(dt, 1),
                options=cmd[4:], not_run=NOT_RUN, klayout_crashes=crashes)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)                    # no result from an earlier run may stand for this one
    try:
        r = run(a.gds, a.top, a.run_dir)
    except (DrcError, kit.KitError, subprocess.TimeoutExpired) as e:
        print(f"DRC FAILED TO RUN: {e}", file=sys.stderr)
        return 2
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        json.dump(r, open(a.json, "w"), indent=1)
    for c in r["klayout_crashes"]:
        print(f"DRC {a.top}: KLayout crashed (signal {c['signal']}) in run {c['attempt']}, which decided nothing "
              f"(output kept: {c['output']}); the deck ran again")
    print(f"DRC {a.top}: {r['violations']} violation(s) on the full deck but density "
          f"({r['seconds']} s){''.join(f'; {k}: {v}' for k, v in sorted(r['by_rule'].items()))}")
    print(f"DRC not run: {NOT_RUN}")
    return 0 if r["violations"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
