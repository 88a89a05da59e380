"""Sign-off verdict of a block of the chosen design (arch tree2): the folded string
(`string<N>`) and the tap array (`array<N>`: the string and every channel's level-1 switches),
laid out apart (ladder.string_block), and the whole ladder (`ladder<N>`, kind "ladder": its
wrapper's DRC and LVS too, results/drc_wrap.json and lvs_wrap.json, the area cross-check
results/area_check.json (ladder.area), and no item excepted).

  python -m ladder.blocks --dir build/tree2_blocks/array256 --kind array --json .../signoff.json

reads results/drc.json, results/lvs.json and results/guardring.json of the block's folder. The
block is signed off when every one of them is there and parses, LVS matches, the guard-ring
check passes and DRC (full deck but density) has no item, except, on the tap array only, the
antenna items (Ant.*): its switch gates hang on the low decoder's lines, which are ports of the
block because the decoders that drive them (and whose drains would discharge them) are not in
it; they are counted and written down, and the antenna rules are judged on the whole ladder,
whose layout is not built yet (the unmet list's tree2_layout). Exit 0 when signed off, 1 when
not, 2 when an input is missing or garbled.
"""
import argparse
import json
import os
import sys

KINDS = ("string", "array", "ladder")
ANTENNA_NOTE = ("antenna items not judged on the tap array: its gates hang on the decoder lines, "
                "ports of the block whose drivers are not in it; judged on the whole ladder")


class BlockError(RuntimeError):
    pass


def _load(path):
    if not os.path.isfile(path):
        raise BlockError(f"missing: {path}")
    try:
        d = json.load(open(path))
    except ValueError as e:
        raise BlockError(f"garbled: {path}: {e}")
    if not isinstance(d, dict):
        raise BlockError(f"garbled: {path}")
    return d


def verdict(drc, lvs, ring, kind):
    """(ok, reasons, antenna_items) from the three result dicts (for a whole ladder, the DRC
    and LVS results of its wrapper are checked apart: verdict_wrap)."""
    if kind not in KINDS:
        raise BlockError(f"kind {kind!r}: one of {KINDS}")
    for name, d, keys in (("drc", drc, ("violations", "by_rule")), ("lvs", lvs, ("match",)),
                          ("guardring", ring, ("ok",))):
        for k in keys:
            if k not in d:
                raise BlockError(f"{name} result has no {k!r}")
    by = drc["by_rule"]
    if not isinstance(by, dict) or sum(by.values()) != drc["violations"]:
        raise BlockError("drc result: by_rule does not add up to violations")
    ant = {k: v for k, v in by.items() if k.startswith("Ant.")}
    rest = {k: v for k, v in by.items() if not k.startswith("Ant.")}
    reasons = []
    if kind in ("string", "ladder") and ant:
        reasons.append(f"DRC antenna items on the {kind}: {ant}")
    if rest:
        reasons.append(f"DRC: {sum(rest.values())} item(s): {rest}")
    if lvs["match"] is not True:
        reasons.append("LVS does not match: " + "; ".join(lvs.get("reasons") or []))
    if ring["ok"] is not True:
        reasons.append("guard ring: " + "; ".join(ring.get("reasons") or [str(ring.get("failed"))]))
    return (not reasons), reasons, ant


def verdict_wrap(drc_w, lvs_w):
    """Reasons the wrapper of a whole ladder fails (DRC items, antenna included, or no match)."""
    for name, d, keys in (("drc_wrap", drc_w, ("violations", "by_rule")), ("lvs_wrap", lvs_w, ("match",))):
        for k in keys:
            if k not in d:
                raise BlockError(f"{name} result has no {k!r}")
    out = []
    if drc_w["violations"] != 0:
        out.append(f"wrapper DRC: {drc_w['violations']} item(s): {drc_w['by_rule']}")
    if lvs_w["match"] is not True:
        out.append("wrapper LVS does not match: " + "; ".join(lvs_w.get("reasons") or []))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--kind", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)
    res = os.path.join(a.dir, "results")
    try:
        drc, lvs, ring = (_load(os.path.join(res, f"{n}.json")) for n in ("drc", "lvs", "guardring"))
        ok, reasons, ant = verdict(drc, lvs, ring, a.kind)
        if a.kind == "ladder":
            more = verdict_wrap(*(_load(os.path.join(res, f"{n}.json")) for n in ("drc_wrap", "lvs_wrap")))
            ac = _load(os.path.join(res, "area_check.json"))
            if "verdict" not in ac:
                raise BlockError("area_check result has no 'verdict'")
            if ac["verdict"] != "pass":
                more.append(f"area cross-check: {ac['verdict']}")
            reasons += more
            ok = ok and not more
    except BlockError as e:
        print(f"block {a.dir}: input error: {e}", file=sys.stderr)
        return 2
    facts = {}
    for f in os.listdir(a.dir):
        if f.endswith(".json") and f.startswith(a.kind):
            facts = _load(os.path.join(a.dir, f))
    if a.kind == "ladder" and os.path.isfile(os.path.join(res, "area.json")):
        facts = _load(os.path.join(res, "area.json"))
    out = dict(ok=ok, kind=a.kind, dir=a.dir, reasons=reasons, drc_items=drc["violations"],
               antenna_items=ant, antenna_note=ANTENNA_NOTE if ant else None,
               lvs_devices=lvs.get("devices"), drc_seconds=drc.get("seconds"), lvs_seconds=lvs.get("seconds"),
               area_mm2=facts.get("area_mm2"), box_um=facts.get("box_um"))
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        json.dump(out, open(a.json, "w"), indent=1)
    area = f", {facts['area_mm2']:.5f} mm2" if facts.get("area_mm2") else ""
    note = f"; {sum(ant.values())} antenna item(s) not judged ({ANTENNA_NOTE})" if ant else ""
    print(f"block {os.path.basename(a.dir.rstrip('/'))}: {'signed off' if ok else 'NOT signed off'}: "
          f"DRC {drc['violations'] - sum(ant.values())} item(s), LVS {'match' if lvs['match'] else 'MISMATCH'}, "
          f"guard ring {'ok' if ring['ok'] else 'FAILS'}{area}{note}"
          + ("" if ok else "; " + "; ".join(reasons)))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
