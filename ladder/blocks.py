"""Sign-off verdict of the chosen design's whole ladder (arch tree2, `make tree2-signoff`):

  python -m ladder.blocks --dir build/tree2/ladder256 --json build/tree2/ladder256/results/signoff.json

reads from <dir>/results: drc.json and drc_wrap.json (the kit's DRC of the ladder and of its
wrapper, full deck but density, antenna included), lvs.json and lvs_wrap.json (the kit's LVS of
both), guardring.json (ladder.guardring), area_check.json (ladder.area) and lef_check.json
(ladder.lefcheck: the LEF covers every metal shape the GDS draws, and every LEF PIN lies on its
own port label of the GDS). The ladder is signed off when every one of them is there and parses,
both DRC runs have no item, both LVS runs match, the guard-ring check passes, the area
cross-check passes and the LEF check passes with its pins term judged (a lef_check.json with no
pins term is a run of the check before pins were judged: it does not pass). Exit 0 when signed off, 1 when not,
2 when an input is missing or garbled.
"""
import argparse
import json
import os
import sys

RESULTS = ("drc", "drc_wrap", "lvs", "lvs_wrap", "guardring", "area_check", "lef_check")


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


def _need(name, d, *keys):
    for k in keys:
        if k not in d:
            raise BlockError(f"{name} result has no {k!r}")


def lef_pins_ok(lc):
    """The pins term of a lef_check.json (ladder.lefcheck): True when it was judged and passed,
    False when it failed, None when the result has no pins term."""
    pins = lc.get("pins")
    if not isinstance(pins, dict) or not isinstance(pins.get("ok"), bool):
        return None
    return pins["ok"]


def verdict(res):
    """(ok, reasons) from {name: result dict} for every name of RESULTS."""
    reasons = []
    for name in ("drc", "drc_wrap"):
        d = res[name]
        _need(name, d, "violations", "by_rule")
        if not isinstance(d["by_rule"], dict) or sum(d["by_rule"].values()) != d["violations"]:
            raise BlockError(f"{name} result: by_rule does not add up to violations")
        if d["violations"] != 0:
            reasons.append(f"{name}: {d['violations']} item(s): {d['by_rule']}")
    for name in ("lvs", "lvs_wrap"):
        _need(name, res[name], "match")
        if res[name]["match"] is not True:
            reasons.append(f"{name} does not match: " + "; ".join(res[name].get("reasons") or []))
    _need("guardring", res["guardring"], "ok")
    if res["guardring"]["ok"] is not True:
        ring = res["guardring"]
        reasons.append("guard ring: " + "; ".join(ring.get("reasons") or [str(ring.get("failed"))]))
    _need("area_check", res["area_check"], "verdict")
    if res["area_check"]["verdict"] != "pass":
        reasons.append(f"area cross-check: {res['area_check']['verdict']}")
    _need("lef_check", res["lef_check"], "ok")
    lc = res["lef_check"]
    if lc["ok"] is not True:
        reasons.append("LEF check: " + "; ".join(lc.get("reasons") or ["not ok"]))
    elif lef_pins_ok(lc) is not True:
        reasons.append("LEF check: no pins term passed (the result does not say every PIN lies on its port)")
    return (not reasons), reasons


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)
    res_dir = os.path.join(a.dir, "results")
    try:
        res = {n: _load(os.path.join(res_dir, f"{n}.json")) for n in RESULTS}
        ok, reasons = verdict(res)
        area = _load(os.path.join(res_dir, "area.json")).get("area_mm2")
    except BlockError as e:
        print(f"ladder {a.dir}: input error: {e}", file=sys.stderr)
        return 2
    lvs = res["lvs"]
    out = dict(ok=ok, dir=a.dir, reasons=reasons, drc_items=res["drc"]["violations"],
               lvs_devices=lvs.get("devices"), drc_seconds=res["drc"].get("seconds"),
               lvs_seconds=lvs.get("seconds"), area_mm2=area)
    if a.json:
        os.makedirs(os.path.dirname(os.path.abspath(a.json)), exist_ok=True)
        json.dump(out, open(a.json, "w"), indent=1)
    print(f"ladder {os.path.basename(a.dir.rstrip('/'))}: {'signed off' if ok else 'NOT signed off'}: "
          f"DRC {res['drc']['violations']} + {res['drc_wrap']['violations']} (wrapper) item(s), "
          f"LVS {'match' if lvs['match'] is True else 'MISMATCH'}, guard ring "
          f"{'ok' if res['guardring']['ok'] is True else 'FAILS'}, LEF "
          f"{'covers the metal, pins on their ports' if res['lef_check']['ok'] is True and lef_pins_ok(res['lef_check']) else 'FAILS'}, area {area} mm2"
          + ("" if ok else "; " + "; ".join(reasons)))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
