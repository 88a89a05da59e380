"""Mutation draw over the gate modules: a review score, never a gate (CI does not run it).

    .venv/bin/python tests/mutants.py --seed 20261217 [--count 40] [--jobs 6] [--out /tmp/mutants]
    .venv/bin/python tests/mutants.py --seed 20261217 --list      # the draw only, nothing run

Draws `count` mutants with random.Random(seed) over the modules below, each mutant one change
at one site of the module's syntax tree, sites weighted to decisions: a comparison flipped, and/or
swapped, a `not` dropped, an if/while condition forced false (the check deleted), a min/max pick
swapped, a returned constant changed, a raise or an append of an error deleted (weight 3 each);
an arithmetic operator, a numeric constant or the first two arguments of a call changed
(weight 1). A mutant is the module written back by ast.unparse with that one change (the
unchanged module, unparsed the same way, is run first as a baseline and must pass).

Each mutant runs, in its own copy of the tracked files (plus untracked, not ignored ones) under
--out, the test files that import its module; killed = pytest exits non-zero (or times out).
The flow's results are read from LADDER_BUILD16 (default: build/ladder16 of this checkout), so run
`make` first. Writes <out>/mutants.json and prints one line a mutant and the score.
"""
import argparse
import ast
import copy
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("measure", "speccheck", "unmet", "drc", "lvs", "benchrun")
DECISION, OTHER = 3, 1

CMP_FLIP = {ast.Lt: ast.LtE, ast.LtE: ast.Lt, ast.Gt: ast.GtE, ast.GtE: ast.Gt, ast.Eq: ast.NotEq,
            ast.NotEq: ast.Eq, ast.In: ast.NotIn, ast.NotIn: ast.In, ast.Is: ast.IsNot, ast.IsNot: ast.Is}
ARITH_FLIP = {ast.Add: ast.Sub, ast.Sub: ast.Add, ast.Mult: ast.Div, ast.Div: ast.Mult}
PICK_FLIP = {"max": "min", "min": "max", "argmax": "argmin", "argmin": "argmax"}


def _call_name(node):
    f = node.func
    return f.id if isinstance(f, ast.Name) else f.attr if isinstance(f, ast.Attribute) else None


def sites(tree):
    """[(weight, kind, index of the node in ast.walk order, description)]."""
    out = []
    for i, n in enumerate(ast.walk(tree)):
        ln = getattr(n, "lineno", "?")
        if isinstance(n, ast.Compare):
            for j, op in enumerate(n.ops):
                if type(op) in CMP_FLIP:
                    out.append((DECISION, f"cmp{j}", i, f"line {ln}: {type(op).__name__} -> "
                                                      f"{CMP_FLIP[type(op)].__name__}"))
        elif isinstance(n, ast.BoolOp):
            out.append((DECISION, "boolop", i, f"line {ln}: {type(n.op).__name__} swapped"))
        elif isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.Not):
            out.append((DECISION, "not", i, f"line {ln}: `not` dropped"))
        elif isinstance(n, (ast.If, ast.While)):
            out.append((DECISION, "cond", i, f"line {ln}: condition forced False"))
        elif isinstance(n, ast.Call) and _call_name(n) in PICK_FLIP:
            out.append((DECISION, "pick", i, f"line {ln}: {_call_name(n)} -> {PICK_FLIP[_call_name(n)]}"))
        elif isinstance(n, ast.Return) and isinstance(n.value, ast.Constant) and \
                isinstance(n.value.value, (bool, int)) and n.value.value is not None:
            out.append((DECISION, "ret", i, f"line {ln}: return {n.value.value!r} changed"))
        elif isinstance(n, ast.Raise):
            out.append((DECISION, "raise", i, f"line {ln}: raise deleted"))
        elif isinstance(n, ast.Expr) and isinstance(n.value, ast.Call) and \
                isinstance(n.value.func, ast.Attribute) and n.value.func.attr == "append":
            out.append((DECISION, "append", i, f"line {ln}: {ast.unparse(n.value)[:60]} deleted"))
        elif isinstance(n, ast.BinOp) and type(n.op) in ARITH_FLIP:
            out.append((OTHER, "arith", i, f"line {ln}: {type(n.op).__name__} -> {ARITH_FLIP[type(n.op)].__name__}"))
        elif isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) and \
                not isinstance(n.value, bool):
            out.append((OTHER, "const", i, f"line {ln}: constant {n.value!r} changed"))
        elif isinstance(n, ast.Call) and len(n.args) >= 2 and not any(isinstance(a, ast.Starred) for a in n.args[:2]):
            out.append((OTHER, "args", i, f"line {ln}: first two arguments of {_call_name(n)}() swapped"))
    return out


def mutate(tree, kind, index):
    t = copy.deepcopy(tree)
    n = list(ast.walk(t))[index]
    if kind.startswith("cmp"):
        j = int(kind[3:])
        n.ops[j] = CMP_FLIP[type(n.ops[j])]()
    elif kind == "boolop":
        n.op = ast.Or() if isinstance(n.op, ast.And) else ast.And()
    elif kind == "not":
        _replace(t, n, n.operand)
    elif kind == "cond":
        n.test = ast.Constant(False)
    elif kind == "pick":
        if isinstance(n.func, ast.Name):
            n.func.id = PICK_FLIP[n.func.id]
        else:
            n.func.attr = PICK_FLIP[n.func.attr]
    elif kind == "ret":
        v = n.value.value
        n.value = ast.Constant((not v) if isinstance(v, bool) else (1 if v == 0 else 0))
    elif kind in ("raise", "append"):
        _replace(t, n, ast.Pass())
    elif kind == "arith":
        n.op = ARITH_FLIP[type(n.op)]()
    elif kind == "const":
        v = n.value
        n.value = (v + 1) if isinstance(v, int) else (v * 2 if v != 0 else 1.0)
    elif kind == "args":
        n.args[0], n.args[1] = n.args[1], n.args[0]
    else:
        raise ValueError(kind)
    return ast.fix_missing_locations(t)


def _replace(tree, old, new):
    for parent in ast.walk(tree):
        for field, value in ast.iter_fields(parent):
            if isinstance(value, list):
                for k, item in enumerate(value):
                    if item is old:
                        value[k] = new
                        return
            elif value is old:
                setattr(parent, field, new)
                return
    raise ValueError("node not found")


def draw(seed, count):
    rng = random.Random(seed)
    pool = []
    for m in MODULES:
        tree = ast.parse((ROOT / "ladder" / f"{m}.py").read_text())
        pool += [(w, m, kind, i, desc) for w, kind, i, desc in sites(tree)]
    chosen, seen = [], set()
    while len(chosen) < count and len(seen) < len(pool):
        w, m, kind, i, desc = rng.choices(pool, weights=[p[0] for p in pool])[0]
        if (m, kind, i) in seen:
            continue
        seen.add((m, kind, i))
        chosen.append(dict(module=m, kind=kind, index=i, desc=desc, weight=w))
    return chosen, len(pool)


def tests_for(module):
    pat = re.compile(rf"\bfrom ladder import [^\n]*\b{module}\b|\bladder\.{module}\b|\bfrom ladder\.{module} import")
    return sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests").glob("test_*.py") if pat.search(p.read_text()))


def tracked_files():
    p = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                       capture_output=True, text=True, check=True)
    return [f for f in p.stdout.split("\n") if f and (ROOT / f).is_file()]


def run_one(k, mut, out, build16, timeout):
    work = out / f"m{k:02d}"
    if work.exists():
        shutil.rmtree(work)
    for f in tracked_files():
        (work / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, work / f)
    # a git index in the copy: tests that copy the tracked sources (planted patches) ask git
    subprocess.run(["git", "init", "-q"], cwd=work, check=True)
    subprocess.run(["git", "add", "-A"], cwd=work, check=True)
    src = work / "ladder" / f"{mut['module']}.py"
    tree = ast.parse(src.read_text())
    new = tree if mut["kind"] == "baseline" else mutate(tree, mut["kind"], mut["index"])
    src.write_text(ast.unparse(new) + "\n")
    files = tests_for(mut["module"])
    env = dict(os.environ, LADDER_BUILD16=str(build16), OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        p = subprocess.run([sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *files],
                           cwd=work, env=env, capture_output=True, text=True, timeout=timeout)
        rc, tail = p.returncode, (p.stdout.strip().splitlines() or [""])[-1]
        failed = re.findall(r"^FAILED (\S+)", p.stdout, re.M)
    except subprocess.TimeoutExpired:
        rc, tail, failed = -1, f"timed out after {timeout} s", []
    shutil.rmtree(work, ignore_errors=True)
    return dict(mut, tests=files, rc=rc, killed=rc != 0, summary=tail, killed_by=failed[:3],
                seconds=round(time.monotonic() - t0, 1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--count", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--timeout", type=float, default=1200)
    ap.add_argument("--out", type=Path, default=Path("/tmp") / "ladder_mutants")
    ap.add_argument("--list", action="store_true", help="print the draw, run nothing")
    ap.add_argument("--only", help="comma-separated mutant numbers to run (from the draw)")
    a = ap.parse_args(argv)
    chosen, npool = draw(a.seed, a.count)
    print(f"draw: seed {a.seed}, {len(chosen)} of {npool} sites over {', '.join(MODULES)}")
    for k, m in enumerate(chosen):
        print(f"  m{k:02d} {m['module']:<9} {m['kind']:<6} {m['desc']}")
    if a.list:
        return 0
    build16 = Path(os.environ.get("LADDER_BUILD16", ROOT / "build" / "ladder16")).resolve()
    if not (build16 / "results" / "bench.json").is_file():
        print(f"no flow results in {build16}: run `make` first", file=sys.stderr)
        return 2
    a.out.mkdir(parents=True, exist_ok=True)
    todo = list(enumerate(chosen))
    if a.only:
        keep = {int(x) for x in a.only.split(",")}
        todo = [(k, m) for k, m in todo if k in keep]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        base = list(ex.map(lambda im: run_one(90 + im[0], dict(module=im[1], kind="baseline", index=-1,
                                                              desc="unchanged", weight=0), a.out,
                                              build16, a.timeout), enumerate(MODULES)))
    bad = [b for b in base if b["killed"]]
    for b in base:
        print(f"  baseline {b['module']:<9} rc {b['rc']} ({b['seconds']} s) {b['summary']}")
    if bad:
        print("baseline fails: the unparsed modules do not pass their tests; no score", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        res = list(ex.map(lambda km: run_one(km[0], km[1], a.out, build16, a.timeout), todo))
    for (k, _), r in zip(todo, res):
        print(f"  m{k:02d} {'KILLED ' if r['killed'] else 'SURVIVED'} {r['module']:<9} {r['desc']} "
              f"({r['seconds']} s) {', '.join(r['killed_by']) or r['summary']}")
    killed = sum(r["killed"] for r in res)
    print(f"score: {killed} of {len(res)} killed (seed {a.seed})")
    (a.out / "mutants.json").write_text(json.dumps(dict(seed=a.seed, count=a.count, pool=npool, baseline=base,
                                                        mutants=res), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
