"""One sign-off verdict line per size built, printed by `make` before the unmet list:

  python -m ladder.verdict --build build

A size of the flow (build/ladder<N>, `make TAPS=N`) reads build/ladder<N>/results: drc.json and
drc_wrap.json, lvs.json and lvs_wrap.json, pex.json (Magic extraction and its DC check),
bench.json, kickback.json and c2c.json (every bench run), speccheck.json (the rows). It is
signed off when both DRC runs have no item, both LVS runs match, the extraction passes, every
bench run is ok and speccheck passes (for the binding size, its binding rows; at a stretch size
every row is printed and gates nothing, so the line gives their counts).
A size of the chosen design laid out whole (build/tree2/ladder<N>, `make tree2-signoff`) reads
its ladder.blocks verdict (results/signoff.json) and, if it was extracted, results/pex.json;
its benches are not run on that build, and the line says so.

A result file that is missing makes the line say "NOT signed off" with the reason; a file that
is there but cannot be read (not JSON, wrong fields) is an input error: exit 2. Otherwise exit 0
(the gates are the steps themselves; this is the summary a user reads).
"""
import argparse
import json
import os
import re
import sys

BENCH_FILES = ("bench", "kickback", "c2c")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class VerdictError(RuntimeError):
    pass


def _load(path):
    """The JSON object in path; None when the file is missing; VerdictError when garbled."""
    if not os.path.isfile(path):
        return None
    try:
        d = json.load(open(path))
    except ValueError as e:
        raise VerdictError(f"garbled: {path}: {e}")
    if not isinstance(d, dict):
        raise VerdictError(f"garbled: {path}: not an object")
    return d


def _field(d, path, key, kind):
    """d[key], which must be of kind (bool, int or list; a bool is not taken for an int)."""
    v = d.get(key)
    if not isinstance(v, kind) or (kind is not bool and isinstance(v, bool)):
        raise VerdictError(f"garbled: {path}: field {key!r} missing or of the wrong type")
    return v


def flow_size(res, taps, binding_taps):
    """(signed_off, text) for one size of the flow from its results folder."""
    why, parts = [], []
    p = lambda n: os.path.join(res, n + ".json")
    drc = {n: _load(p(n)) for n in ("drc", "drc_wrap")}
    if any(v is None for v in drc.values()):
        why.append("no DRC result")
        parts.append("DRC not run")
    else:
        n = [_field(drc[k], p(k), "violations", int) for k in ("drc", "drc_wrap")]
        parts.append(f"DRC {n[0]} + {n[1]} (wrapper)")
        if n != [0, 0]:
            why.append(f"DRC {n[0]} + {n[1]} item(s)")
    lvs = {n: _load(p(n)) for n in ("lvs", "lvs_wrap")}
    if any(v is None for v in lvs.values()):
        why.append("no LVS result")
        parts.append("LVS not run")
    else:
        m = [_field(lvs[k], p(k), "match", bool) for k in ("lvs", "lvs_wrap")]
        parts.append("LVS " + ("match (ladder, wrapper)" if all(m) else
                               f"ladder {'match' if m[0] else 'MISMATCH'}, wrapper {'match' if m[1] else 'MISMATCH'}"))
        if not all(m):
            why.append("LVS mismatch")
    pex = _load(p("pex"))
    if pex is None:
        why.append("no extraction result")
        parts.append("extraction not run")
    else:
        ok = _field(pex, p("pex"), "ok", bool)
        parts.append("extraction ok" if ok else "extraction FAILED")
        if not ok:
            why.append("extraction failed")
    runs_ok = runs_all = 0
    for b in BENCH_FILES:
        d = _load(p(b))
        if d is None:
            why.append(f"no {b} result")
            continue
        runs = _field(d, p(b), "runs", list)
        for r in runs:
            if not isinstance(r, dict) or "status" not in r:
                raise VerdictError(f"garbled: {p(b)}: a run without a status")
        runs_all += len(runs)
        runs_ok += sum(r["status"] == "ok" for r in runs)
        if not runs:
            why.append(f"{b}: no runs")
    parts.append(f"{runs_ok}/{runs_all} bench runs ok")
    if runs_ok != runs_all:
        why.append(f"{runs_all - runs_ok} bench run(s) not ok")
    sc = _load(p("speccheck"))
    if sc is None:
        why.append("no speccheck result")
    else:
        rows = _field(sc, p("speccheck"), "rows", list)
        cnt = {}
        for r in rows:
            if not isinstance(r, dict) or "verdict" not in r or "cls" not in r:
                raise VerdictError(f"garbled: {p('speccheck')}: a row without verdict or class")
            key = "binding" if r["cls"] == "binding" else "stretch"
            cnt.setdefault(key, {}).setdefault(r["verdict"], 0)
            cnt[key][r["verdict"]] += 1
        for key in ("binding", "stretch"):
            if key in cnt:
                parts.append(f"{key} rows: " + ", ".join(f"{v} {k}" for k, v in sorted(cnt[key].items())))
        bad = [k for k, v in cnt.get("binding", {}).items() if k != "PASS" and v]
        if _field(sc, p("speccheck"), "ok", bool) is not True or bad:
            why.append("binding rows not all passing" if bad else "speccheck not ok")
        if taps == binding_taps and "binding" not in cnt:
            why.append("no binding row judged")
    return (not why), parts, why


def tree2_size(res):
    """(signed_off, parts, why) for a tree2 ladder laid out whole (its layout sign-off)."""
    p = lambda n: os.path.join(res, n + ".json")
    so = _load(p("signoff"))
    parts, why = [], []
    if so is None:
        return False, ["layout sign-off not run"], ["no signoff result"]
    ok = _field(so, p("signoff"), "ok", bool)
    items = _field(so, p("signoff"), "drc_items", int)
    area = so.get("area_mm2")
    parts.append(f"layout signed off (DRC {items} on ladder and wrapper, LVS match, guard ring ok, area "
                 "cross-check ok)" if ok else f"layout NOT signed off (DRC {items})")
    if isinstance(area, (int, float)) and not isinstance(area, bool):
        parts.append(f"area {area:.4f} mm2")
    if not ok:
        why += list(so.get("reasons") or ["layout sign-off failed"])
    pex = _load(p("pex"))
    if pex is not None:
        pok = _field(pex, p("pex"), "ok", bool)
        parts.append("extraction ok" if pok else "extraction FAILED (its DC check: see the unmet list)")
        if not pok:
            why.append("extraction failed")
    else:
        parts.append("not extracted")
        why.append("not extracted")
    parts.append("benches not run on this build")
    why.append("benches not run")
    return (not why), parts, why


def sizes(build):
    """[(label, kind, results folder, taps)] of every size built, in a fixed order."""
    out = []
    for sub, kind in (("", "flow"), ("tree2", "tree2")):
        base = os.path.join(build, sub) if sub else build
        if not os.path.isdir(base):
            continue
        for name in sorted(os.listdir(base), key=lambda n: (len(n), n)):
            m = re.fullmatch(r"ladder(\d+)", name)
            if m and os.path.isdir(os.path.join(base, name)):
                out.append((name + (" (tree2, laid out whole)" if kind == "tree2" else ""), kind,
                            os.path.join(base, name, "results"), int(m.group(1))))
    return out


def binding_taps(spec_path):
    """The binding size of the specification (binding: taps:)."""
    import yaml
    try:
        spec = yaml.safe_load(open(spec_path))
        t = spec["binding"]["taps"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise VerdictError(f"specification {spec_path}: no binding taps ({e})")
    if not isinstance(t, int) or isinstance(t, bool):
        raise VerdictError(f"specification {spec_path}: binding taps {t!r} is not a count")
    return t


def lines(build, binding_taps):
    out = []
    for label, kind, res, taps in sizes(build):
        if kind == "flow":
            d = _load(os.path.join(os.path.dirname(res), "design.json"))
            arch = d.get("arch") if d else None
            label = f"{label} ({arch})" if arch else label
            ok, parts, why = flow_size(res, taps, binding_taps)
        else:
            ok, parts, why = tree2_size(res)
        head = f"{label} {'signed off' if ok else 'NOT signed off'}: "
        out.append((ok, head + ", ".join(parts) + ("" if ok else f" [why: {'; '.join(why)}]")))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--spec", default=os.path.join(ROOT, "spec", "ladder.yaml"))
    a = ap.parse_args(argv)
    try:
        ls = lines(a.build, binding_taps(a.spec))
    except VerdictError as e:
        print(f"VERDICT CANNOT BE COMPUTED: {e}", file=sys.stderr)
        return 2
    print("== Sign-off verdicts ==")
    if not ls:
        print("  (no size built under " + a.build + ")")
    for _, ln in ls:
        print("  " + ln)
    return 0


if __name__ == "__main__":
    sys.exit(main())
