"""Compare two flat SPICE netlists device by device and net by net, after a canonical renaming.

Ports are paired by position. Internal nets are renamed by colour refinement: a net's name
becomes a digest of the devices on it (model, w, l, terminal role) and of the names of their
other terminals, repeated until the partition is stable. MOS drain and source are one role.
"""
import hashlib
from collections import Counter


def parse(text):
    """(name, ports, devices) of the first .subckt; device = (model, w, l, {role: [nets]})."""
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    name, ports, devs = None, None, []
    for s in lines:
        w = s.split()
        if w[0].lower() == ".subckt" and name is None:
            name, ports = w[1], w[2:]
            continue
        if w[0].lower().startswith(".ends"):
            break
        if name is None:
            continue
        kv = dict(t.split("=", 1) for t in w if "=" in t)
        pos = [t for t in w[1:] if "=" not in t]
        model = pos[-1]
        nets = pos[:-1]
        if w[0][0].upper() == "R" or model == "rppd":
            roles = {"ab": sorted(nets[:2]), "bn": [nets[2]]}
        elif w[0][0].upper() in "MX":
            roles = {"sd": sorted([nets[0], nets[2]]), "g": [nets[1]], "b": [nets[3]]}
        else:
            raise ValueError(f"device line not understood: {s}")
        devs.append((model, _um(kv.get("w")), _um(kv.get("l")), roles, w[0]))
    if name is None:
        raise ValueError("no .subckt")
    return name, ports, devs


def _um(v):
    if v is None:
        return None
    v = v.lower().rstrip("m")
    return round(float(v[:-1]) if v.endswith("u") else float(v) * 1e6, 6)


def _h(x):
    return hashlib.sha1(repr(x).encode()).hexdigest()[:16]


def canonical(ports, devs, rounds=100):
    col = {}
    for d in devs:
        for nets in d[3].values():
            for n in nets:
                col[n] = "?"
    for i, p in enumerate(ports):
        col[p] = f"P{i}"
    for _ in range(rounds):
        inc = {n: [] for n in col}
        for model, w, l, roles, _name in devs:
            allc = tuple(sorted((r, tuple(sorted(col[x] for x in ns))) for r, ns in roles.items()))
            for r, ns in roles.items():
                for n in ns:
                    inc[n].append((model, w, l, r, allc))
        new = {n: (col[n] if col[n].startswith("P") else _h((col[n], sorted(inc[n])))) for n in col}
        if len(set(new.values())) == len(set(col.values())):
            col = new
            break
        col = new
    return col


def signature(devs, col):
    return Counter((m, w, l, tuple(sorted((r, tuple(sorted(col[x] for x in ns))) for r, ns in roles.items())))
                   for m, w, l, roles, _ in devs)


def compare(text_a, text_b):
    """[] when equal; else a list of differences (devices and nets)."""
    _, pa, da = parse(text_a)
    _, pb, db = parse(text_b)
    diffs = []
    if len(pa) != len(pb):
        diffs.append(f"port count {len(pa)} vs {len(pb)}")
    ca, cb = canonical(pa, da), canonical(pb, db)
    sa, sb = signature(da, ca), signature(db, cb)
    only_a, only_b = sa - sb, sb - sa
    # one changed device changes the colours of its neighbourhood too: report counts and a few
    for tag, only in (("first", only_a), ("second", only_b)):
        if only:
            few = ", ".join(f"{m} w={w} l={l}" for (m, w, l, _) in list(only)[:3])
            diffs.append(f"{sum(only.values())} device(s) only in the {tag} netlist (e.g. {few})")
    na, nb = Counter(ca.values()), Counter(cb.values())
    if na != nb:
        diffs.append(f"nets differ: {sum((na - nb).values())} only in first, {sum((nb - na).values())} only in second")
    if len(da) != len(db):
        diffs.append(f"device count {len(da)} vs {len(db)}")
    return diffs
