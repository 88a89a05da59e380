"""The one list of unmet figures: every binding row not met, every row, cell, bench,
corner, view and fault of the specification not yet built, and every open review item
(manifest `review:`, check: review). Printed under headings: binding rows, parts not built,
faults not caught, faults not run here (no result: `make` does not apply them, `make test` does),
review. Computed from spec/ladder.yaml, spec/manifest.yaml, spec/met.yaml and the
results under build/; it is empty only when all are (a review item leaves it when it leaves
the manifest).

Only a result of this build marks a part built: a `result` item's path must lie under build/
(a file committed under reports/ is a run that this commit did not make; an item may name one as
`record:`, printed beside it, never counted). The specification's CI Monte Carlo (check:
samples) is built when the binding size's bench results in build/ hold every sample of the set
(spec monte_carlo.<set>) run; a hand-written reference netlist comparison (check: reference) when
the reference file exists under tests/cases and a test under tests/ reads it.

Exit status: 1 if a binding row recorded as met in spec/met.yaml is missed now (or cannot be
judged), or if an input is missing or garbled; 0 otherwise (unmet items alone do not fail CI).
"""
import argparse
import json
import math
import os
import sys

import yaml

from .blocks import lef_pins_ok

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF_FILES = ("drc", "drc_wrap", "lvs", "lvs_wrap", "lef_check", "pex", "bench", "kickback", "c2c", "accuracy",
                 "speccheck")
# manifest section -> the kind printed on its items
SECTION_KIND = {"sizes": "size", "benches": "bench", "views": "view", "cells": "cell",
                "faults": "fault", "review": "review"}
# the printed list's headings, in order, and the item kinds under each
GROUPS = (("binding rows", ("binding row",)),
          ("parts not built", ("size", "bench", "view", "cell", "stretch rows")),
          ("faults not caught", ("fault",)),
          ("faults not run here", ("fault not run",)),
          ("review", ("review",)))


class UnmetError(RuntimeError):
    pass


def load_yaml(path):
    if not os.path.isfile(path):
        raise UnmetError(f"missing: {path}")
    d = yaml.safe_load(open(path))
    if not isinstance(d, dict):
        raise UnmetError(f"garbled: {path}")
    return d


def load_json(path):
    try:
        return json.load(open(path))
    except (OSError, ValueError):
        return None


def signoff_ok(build, taps):
    """(ok, why) for the sign-off results of one size."""
    res = os.path.join(build, f"ladder{taps}", "results")
    for name in SIGNOFF_FILES:
        d = load_json(os.path.join(res, name + ".json"))
        if not isinstance(d, dict):          # missing, not JSON, or not an object
            return False, f"no {name} result"
        if name.startswith("drc") and d.get("violations") != 0:
            return False, f"{name}: {d.get('violations')} violations"
        if name.startswith("lvs") and d.get("match") is not True:
            return False, f"{name}: no match"
        if name not in ("drc", "drc_wrap", "lvs", "lvs_wrap") and d.get("ok") is not True:
            return False, f"{name}: not ok"
        if name == "lef_check" and lef_pins_ok(d) is not True:
            return False, "lef_check: no pins term passed (every LEF PIN on its port label)"
    return True, ""


SAMPLE_FILES = ("bench", "kickback", "c2c")


def samples_ok(spec, build, taps, mc_set):
    """(ok, why) for the specification's Monte Carlo set `mc_set` at `taps`: every sample
    0..n-1 (seed = the set's seed + i, at its corner and supply) ran with status ok in each of
    the size's bench results under build/ (tap DC, kickback, c2c)."""
    mc = (spec.get("monte_carlo") or {}).get(mc_set)
    if not isinstance(mc, dict) or not isinstance(mc.get("samples"), int) or mc["samples"] < 1:
        raise UnmetError(f"spec monte_carlo.{mc_set}: no sample count")
    n = mc["samples"]
    res = os.path.join(build, f"ladder{taps}", "results")
    missing = []
    for name in SAMPLE_FILES:
        d = load_json(os.path.join(res, name + ".json"))
        if not isinstance(d, dict) or not isinstance(d.get("runs"), list):
            missing.append(f"{name}: no result")
            continue
        ran = {r.get("sample") for r in d["runs"] if isinstance(r, dict) and r.get("netlist") == "sample"
               and r.get("status") == "ok" and r.get("seed") == int(mc["seed"]) + (r.get("sample") or 0)
               and r.get("corner") == mc["corner"]
               and abs(float(r.get("supply_v", -1)) - float(mc["supply_v"])) < 1e-9}
        lost = [i for i in range(n) if i not in ran]
        if lost:
            missing.append(f"{name}: {len(lost)} of {n} samples not run or not ok")
    if missing:
        return False, f"not run here ({'; '.join(missing)} in {os.path.relpath(res, os.path.dirname(build))})"
    return True, ""


def reference_ok(root, path):
    """(ok, why): the hand-written reference netlist exists and a test under tests/ reads it."""
    if not os.path.isfile(os.path.join(root, path)):
        return False, f"not built (no {path})"
    name = os.path.basename(path)
    tests = os.path.join(root, "tests")
    for f in sorted(os.listdir(tests)) if os.path.isdir(tests) else ():
        if f.startswith("test_") and f.endswith(".py") and name in open(os.path.join(tests, f)).read():
            return True, ""
    return False, f"{path} is there but no test under tests/ compares a compiled netlist with it"


def record_text(root, it):
    """The note printed beside an item whose run was recorded outside this build."""
    rec = it.get("record")
    if not rec:
        return ""
    d = load_json(os.path.join(root, rec))
    made = d.get("made_by") if isinstance(d, dict) else None
    return (f" [recorded in {rec}" + (f" by {made}" if isinstance(made, str) and made.strip() else "")
            + ": not run here, never counted]") if d is not None else f" [record {rec} missing]"


RECORD = os.path.join("reports", "ladder{taps}_rows.json")


def load_record(root, taps):
    """The committed record of a size's rows (ladder.speccheck --record): (data, path) or
    (None, path). A record that is there but garbled raises."""
    path = os.path.join(root, RECORD.format(taps=taps))
    if not os.path.isfile(path):
        return None, path
    d = load_json(path)
    if not isinstance(d, dict) or not isinstance(d.get("entries"), list) or d.get("taps") != taps \
            or not isinstance(d.get("made_by"), str) or not d["made_by"].strip():
        raise UnmetError(f"garbled: {path} (needs taps {taps}, entries and made_by)")
    return d, path


def binding_rows(spec, build, root=ROOT):
    """[(row id, met?, text)] for each binding row, judged over every entry of the binding
    size's speccheck at the binding supply (every corner, sample and netlist). Without a build
    of that size, the committed record (reports/ladder<N>_rows.json) gives the figures: printed
    with the command that made them, and never met (a record is not a run of this commit)."""
    b = spec["binding"]
    rows = {r["id"]: r for r in spec["rows"]}
    sc = load_json(os.path.join(build, f"ladder{b['taps']}", "results", "speccheck.json"))
    src = ""
    if sc is None:
        sc, rpath = load_record(root, b["taps"])
        if sc is not None:
            src = f" [recorded in {os.path.relpath(rpath, root)}, not run here]"
    out = []
    for rid in b["rows"]:
        r = rows[rid]
        lim = f"{r['quantity']} {'<=' if r['sense'] == 'max' else '>='} {r['limit']} {r['unit']}"
        if sc is None:
            out.append((rid, False, f"{lim} at {b['taps']} taps, {b['supply_v']} V: not built (no {b['taps']}-tap speccheck)"))
            continue
        ent = [e for e in sc.get("entries", []) if e.get("row") == rid and e.get("taps") == b["taps"]
               and abs(float(e.get("supply", -1)) - b["supply_v"]) < 1e-9]
        if not ent:
            out.append((rid, False, f"{lim}: not measured"))
            continue
        bad = [e for e in ent if e.get("verdict") != "PASS"]
        nfail = sum(e.get("verdict") == "FAIL" for e in ent)
        nrun = sum(e.get("verdict") == "NOT RUN" for e in ent)
        worst = worst_entry(ent, r["sense"])
        if worst is None:
            out.append((rid, False, f"{lim}: not measured ({len(ent)} entries without a value){src}"))
            continue
        gt = "> " if rid == "recovery" and worst.get("recovered") is False else ""
        txt = (f"{lim}: worst {gt}{worst.get('value')} ({worst.get('corner')}, {worst.get('netlist')}"
               + (f"; {worst.get('note')}" if rid == "recovery" and worst.get("note") else "") + ")")
        txt += "" if not bad else f"; of {len(ent)} lines {nfail} fail, {nrun} not run"
        out.append((rid, not bad and not src, txt + src))
    # the area row: measured on the chosen design's whole layout when that build is there
    for i, (rid, ok, txt) in enumerate(out):
        if rid == "area":
            r = rows[rid]
            m = measured_area(spec, build, f"{r['quantity']} {'<=' if r['sense'] == 'max' else '>='} "
                                             f"{r['limit']} {r['unit']} at {b['taps']} taps")
            if m is not None:
                out[i] = (rid, m[0], m[1])
    return out


def measured_area(spec, build, rid_text):
    """The binding area row from the chosen design laid out whole (make tree2-signoff):
    (met?, text) from build/tree2/ladder<N>/results/area.json (the GDS bounding box) and its
    sign-off verdict (signoff.json), or None when that build is not there. A sign-off that is
    not ok leaves the row unmet whatever the area."""
    taps = spec["binding"]["taps"]
    res = os.path.join(build, "tree2", f"ladder{taps}", "results")
    a = load_json(os.path.join(res, "area.json"))
    if a is None:
        return None
    s = load_json(os.path.join(res, "signoff.json"))
    row = {r["id"]: r for r in spec["rows"]}["area"]
    v = a.get("area_mm2")
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or a.get("taps") != taps:
        raise UnmetError(f"garbled: {os.path.join(res, 'area.json')}")
    signed = bool(s and s.get("ok") is True)
    inside = v <= row["limit"] if row["sense"] == "max" else v >= row["limit"]
    txt = (f"{rid_text}: {v:.5f} mm2 from the GDS bounding box of build/tree2/ladder{taps} (the chosen "
           f"design laid out whole, arch tree2; sign-off {'clean' if signed else 'NOT clean or not run'})"
           + ("" if inside else f"; FAIL: over the limit by {v / row['limit'] - 1:.0%}"))
    return inside and signed, txt


def record_note(spec, build, root=ROOT):
    """The command that made the record the binding rows are read from, or None when a build of
    the binding size is there (or no record)."""
    taps = spec["binding"]["taps"]
    if load_json(os.path.join(build, f"ladder{taps}", "results", "speccheck.json")) is not None:
        return None
    rec, path = load_record(root, taps)
    return None if rec is None else f"{os.path.relpath(path, root)}: {rec['made_by']}"


def worst_entry(entries, sense):
    """The entry furthest on the wrong side: greatest value for a max row, least for a min row;
    among the entries that hold a value (speccheck leaves it out when nothing was measured: a
    NaN key would make the pick depend on the order). None if no entry holds one."""
    key = lambda e: float(e["value"])
    measured = [e for e in entries if e.get("value") is not None and not math.isnan(key(e))]
    if not measured:
        return None
    return max(measured, key=key) if sense == "max" else min(measured, key=key)


def collect(root=ROOT, build=None):
    build = build or os.path.join(root, "build")
    spec = load_yaml(os.path.join(root, "spec", "ladder.yaml"))
    man = load_yaml(os.path.join(root, "spec", "manifest.yaml"))
    met = load_yaml(os.path.join(root, "spec", "met.yaml")).get("met") or {}
    unknown = sorted(set(man) - set(SECTION_KIND))
    if unknown:   # a misspelt section would leave its items off the list without a word
        raise UnmetError(f"manifest: unknown section(s) {unknown}")
    unmet, regressions = [], []
    for rid, ok, txt in binding_rows(spec, build, root):
        if not ok:
            unmet.append(("binding row", rid, txt))
            if rid in met:
                regressions.append(f"binding row {rid} was met ({met[rid]}) and is missed now: {txt}")
    for sec in ("sizes", "benches", "views", "cells", "faults", "review"):
        for it in man.get(sec) or []:
            kind = it["check"]
            if kind == "review":     # a review is open until its item leaves the manifest
                ok, why = False, "open (review)"
            elif kind == "signoff":
                ok, why = signoff_ok(build, it["taps"])
            elif kind == "file":
                ok, why = os.path.isfile(os.path.join(root, it["path"])), "not built"
            elif kind == "result":
                if os.path.normpath(it["path"]).split(os.sep)[0] != "build":
                    raise UnmetError(f"manifest: {it.get('id')}: a result must be one of this build "
                                     f"(under build/), not {it['path']}: a committed record is a "
                                     f"run this commit did not make (name it as record:)")
                d = load_json(os.path.join(root, it["path"]))
                ok, why = bool(d and d.get("ok") is True), "not built"
            elif kind == "samples":
                ok, why = samples_ok(spec, build, it["taps"], it["set"])
            elif kind == "reference":
                ok, why = reference_ok(root, it["path"])
            elif kind == "arch":
                d = load_json(os.path.join(build, f"ladder{it['taps']}", "design.json"))
                ok = bool(d and d.get("arch") == it["arch"])
                why = "no build" if d is None else f"the flow's design is arch {d.get('arch')!r}"
            elif kind == "fault":
                d = load_json(os.path.join(build, "faults", it["id"] + ".json"))
                ok = bool(d and d.get("caught") is True)
                why = "not run (no result)" if d is None else "NOT CAUGHT"
                if d is None:
                    unmet.append(("fault not run", it["id"], f"{it['what']}: {why}"))
                    continue
            else:
                raise UnmetError(f"manifest: unknown check {kind!r} for {it.get('id')}")
            if not ok:
                unmet.append((SECTION_KIND[sec], it["id"], f"{it['what']}: {why}{record_text(root, it)}"))
    # stretch sizes' rows are printed by speccheck; here only what is not built
    for t in spec.get("taps_stretch", []):
        if load_json(os.path.join(build, f"ladder{t}", "results", "speccheck.json")) is None:
            unmet.append(("stretch rows", f"taps{t}", f"{t}-tap rows at {spec['supplies_v']} V: not measured"))
    return unmet, regressions


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--build", default=os.path.join(ROOT, "build"))
    a = ap.parse_args(argv)
    try:
        unmet, regressions = collect(ROOT, a.build)
    except (UnmetError, KeyError, TypeError, ValueError) as e:
        print(f"UNMET LIST CANNOT BE COMPUTED: {e}", file=sys.stderr)
        return 1
    grouped = {k for _, kinds in GROUPS for k in kinds}
    stray = [k for k, _, _ in unmet if k not in grouped]
    if stray:   # never leave an item out of the printed list
        print(f"UNMET LIST CANNOT BE COMPUTED: item kind(s) {sorted(set(stray))} in no group",
              file=sys.stderr)
        return 1
    print(f"== Unmet figures ({len(unmet)}) ==")
    note = record_note(load_yaml(os.path.join(ROOT, "spec", "ladder.yaml")), a.build)
    for head, kinds in GROUPS:
        items = [u for u in unmet if u[0] in kinds]
        if items:
            print(f"-- {head} ({len(items)}) --")
        if items and head == "binding rows" and note:
            print(f"  (figures recorded by a run not made here, never counted as met: {note})")
        if items and head == "faults not run here":
            print("  (no result under build/faults: `make test` applies the faults and records each; `make` does not)")
        for kind, rid, txt in items:
            print(f"  [{kind}] {rid}: {txt}")
    if not unmet:
        print("  (empty: every row met and every part built)")
    for r in regressions:
        print(f"REGRESSION: {r}")
    return 1 if regressions else 0


if __name__ == "__main__":
    sys.exit(main())
