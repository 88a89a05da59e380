"""One sign-off verdict line per size built, printed by `make` before the unmet list:

  python -m ladder.verdict --build build

A size of the flow (build/ladder<N>, `make TAPS=N`) reads build/ladder<N>/results: drc.json and
drc_wrap.json, lvs.json and lvs_wrap.json, lef_check.json (ladder.lefcheck: the LEF covers every
metal shape the GDS draws and every LEF PIN lies on its own port label; a result without the
pins term does not pass), pex.json (Magic extraction and its DC check),
bench.json, kickback.json and c2c.json (every bench run), accuracy.json (the fast decks against the
reference decks), speccheck.json (the rows). Whether it
is signed off is the unmet list's judgement of the size (ladder.unmet.signoff_ok: every one of
these files there and clean), and at the binding size its binding rows judged and passing; the
line gives what each file holds (at a stretch size every row is printed and gates nothing, so
it gives their counts).
A size of the chosen design laid out whole (build/tree2/ladder<N>, `make tree2-signoff`) reads
its ladder.blocks verdict (results/signoff.json) and, if it was extracted, results/pex.json;
its benches are not run on that build, and the line says so.

A result file that is missing makes the line say "NOT signed off" with the reason; a file that
is there but cannot be read (not JSON, wrong fields) is an input error: exit 2. Otherwise exit 0
(the gates are the steps themselves; this is the summary a user reads).
"""
import argparse
import os
import re
import sys

from . import blocks, unmet

BENCH_FILES = ("bench", "kickback", "c2c")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class VerdictError(RuntimeError):
    pass


def _load(path):
    """The JSON object in path; None when the file is missing; VerdictError when garbled."""
    if not os.path.isfile(path):
        return None
    try:
        return blocks._load(path)
    except blocks.BlockError as e:
        raise VerdictError(str(e))


def _field(d, path, key, kind):
    """d[key], which must be of kind (bool, int or list; a bool is not taken for an int)."""
    v = d.get(key)
    if not isinstance(v, kind) or (kind is not bool and isinstance(v, bool)):
        raise VerdictError(f"garbled: {path}: field {key!r} missing or of the wrong type")
    return v


def flow_size(build, taps, binding_taps):
    """(signed_off, parts, why) for one size of the flow. Signed off is the unmet list's own
    judgement of the size (ladder.unmet.signoff_ok: every result there and clean), and at the
    binding size a binding row judged; the parts say what each result holds."""
    res = os.path.join(build, f"ladder{taps}", "results")
    p = lambda n: os.path.join(res, n + ".json")
    why, parts = [], []
    for names, key, kind, show in (
            (("drc", "drc_wrap"), "violations", int, lambda v: f"DRC {v[0]} + {v[1]} (wrapper)"),
            (("lvs", "lvs_wrap"), "match", bool, lambda v: "LVS match (ladder, wrapper)" if all(v) else
             "LVS " + ", ".join(f"{w} {'match' if m else 'MISMATCH'}" for w, m in zip(("ladder", "wrapper"), v)))):
        ds = [_load(p(n)) for n in names]
        parts.append(f"{names[0].upper()} not run" if None in ds else
                     show([_field(d, p(n), key, kind) for d, n in zip(ds, names)]))
    lc = _load(p("lef_check"))
    parts.append("LEF check not run" if lc is None else
                 "LEF check FAILED" if not _field(lc, p("lef_check"), "ok", bool) else
                 "LEF covers the drawn metal, pins on their ports" if blocks.lef_pins_ok(lc) else
                 "LEF check FAILED (no pins term passed)")
    pex = _load(p("pex"))
    parts.append("extraction not run" if pex is None else
                 "extraction ok" if _field(pex, p("pex"), "ok", bool) else "extraction FAILED")
    runs_ok = runs_all = 0
    for b in BENCH_FILES:
        d = _load(p(b))
        for r in [] if d is None else _field(d, p(b), "runs", list):
            if not isinstance(r, dict) or "status" not in r:
                raise VerdictError(f"garbled: {p(b)}: a run without a status")
            runs_all += 1
            runs_ok += r["status"] == "ok"
    parts.append(f"{runs_ok}/{runs_all} bench runs ok")
    acc = _load(p("accuracy"))        # the fast decks held to the reference decks (ladder.accuracy)
    if acc is None:
        parts.append("accuracy check not run")
    else:
        pairs = _field(acc, p("accuracy"), "pairs", list)
        parts.append(f"accuracy against the reference decks {'ok' if _field(acc, p('accuracy'), 'ok', bool) else 'FAILED'}"
                     f" ({len(pairs)} pairs)")
    sc = _load(p("speccheck"))
    cnt = {}
    for r in [] if sc is None else _field(sc, p("speccheck"), "rows", list):
        if not isinstance(r, dict) or "verdict" not in r or "cls" not in r:
            raise VerdictError(f"garbled: {p('speccheck')}: a row without verdict or class")
        key = "binding" if r["cls"] == "binding" else "stretch"
        cnt.setdefault(key, {}).setdefault(r["verdict"], 0)
        cnt[key][r["verdict"]] += 1
    for key in ("binding", "stretch"):
        if key in cnt:
            parts.append(f"{key} rows: " + ", ".join(f"{v} {k}" for k, v in sorted(cnt[key].items())))
    ok, reason = unmet.signoff_ok(build, taps)
    if not ok:
        why.append(reason)
    if any(k != "PASS" for k in cnt.get("binding", {})):
        why.append("binding rows not all passing")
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
                 "cross-check ok, LEF covers the drawn metal, pins on their ports)" if ok else f"layout NOT signed off (DRC {items})")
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
            ok, parts, why = flow_size(os.path.dirname(os.path.dirname(res)), taps, binding_taps)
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
