"""Datasheet of one compiled ladder size: datasheet/ladder<N>.md and its plots (datasheet/ladder<N>/).

    python -m ladder.datasheet --taps 256 [--run-dc-op] [--root .] [--build build] [--out datasheet]
    python -m ladder.datasheet --taps 16

Content: the pin table (direction, use, function, bit weight, logic levels), the address-to-tap
map (derived by a switch-level walk of the design's devices, never from prose), the span and LSB
at each supply, the specification table (row, corner, supply, netlist, value, limit, margin,
verdict, the run and seed that made it), the Monte Carlo histograms of INL and DNL, INL and DNL
against code, a kickback waveform at ss with the +-0.5 LSB band, the layout picture and what was
not run.

What each size reads (a needed input missing or garbled: exit 2 with one line on stderr):

  256 taps (the binding size; the chosen design, arch tree2), from committed records:
    spec/ladder.yaml; reports/ladder256_rows.json (speccheck record of `make tree2-256`);
    reports/tree2_256_rows.json (its rows by `ladder.sizing_check bench-rows`: DNL, INL and current
    from the tap DC bench where its run ended, else from the kickback bench's DC op, as its
    dnl_inl_source says); reports/tapdc256.json (the tap DC staircase record of `make tree2-256`,
    `ladder.sample tapdc-record`: needed at every corner where the speccheck record holds DNL, INL
    and current values, read when there otherwise); reports/tree2_256_mc40.json
    (40-sample Monte Carlo, `make tree2-256-mc`); and the datasheet's own runs on the schematic
    netlist compiled into build/datasheet/ladder256 (`ladder compile --taps 256 --arch tree2
    --no-layout`): results/datasheet_dcop.json (one ngspice `op` at tt 1.08 V, made by
    --run-dc-op) and results/kickback.json with its ss 1.08 V run's waveform
    (`ladder.benchrun --bench kickback --corners ss --supplies 1.08 --no-mc --netlist schematic`).
    Read when there, said plainly when not (never invented): build/tree2/ladder256/results/
    area.json and signoff.json (`make tree2-signoff`), build/tree2/ladder256/ladder256.png
    (`make picture`); tests/cases/string_as_drawn.json (the project's extraction of the drawn
    ladder, `make string-drawn`: the string's extracted / schematic current at every corner) and
    tests/fixtures/extracted256_independent.json (figures of an independent check of the extracted
    256-tap ladder, taken from elsewhere, judged here against the spec's limits). The binding rows'
    status is the unmet list's (ladder.unmet.binding_rows); the CI Monte Carlo set's size is spec
    monte_carlo.ci's, and whether this build ran it the unmet list's own check (unmet.samples_ok).
  other sizes (16, 64; the flow's design in build/ladder<N>, `make TAPS=N check`):
    spec/ladder.yaml; build/ladder<N>/design.json, results/speccheck.json, bench.json,
    kickback.json (and the ss 1.08 V schematic kickback run's waveform); area.json and
    ladder<N>.png are read when there.

The DNL, INL and current lines at 256 taps show the speccheck record's value (the levels the four
channels deliver at every address, tap DC staircase) where it holds one, and fall back to the
kickback bench's DC op figure of tree2_256_rows (keeping the record's verdict) only where it holds
none; the page's sentences about them are made from what the records hold.

Exit status: 0 written; 1 a cross-check failed (the DC op's INL/DNL disagrees with the committed
record: to DCOP_TOL_LSB against a record made from the kickback bench's DC op, or by more than the
staircase's second reader allows against the levels the channels deliver; the kickback run's
recovery disagrees with the record's; the records of make tree2-256 are of different runs; or the
design's address map is not binary); 2 an input is missing or garbled. Nothing is written unless
every check passed.
"""
import argparse
import datetime as dt
import json
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from . import ALLOWED_TAPS, KIT, benchrun, design, kickback, measure

ROOT = Path(__file__).resolve().parent.parent
DCOP_FILE = "datasheet_dcop.json"
DCOP_DONE = "DATASHEET_DCOP_DONE"
DS256 = Path("build") / "datasheet" / "ladder256"       # relative to --root
KICK_CORNER, KICK_SUPPLY = "ss", 1.08
DCOP_CORNER, DCOP_SUPPLY = "tt", 1.08
PICTURE_LIMIT_B = 300 * 1024
# the DC op's INL/DNL against the record's (both from the string's DC op at tt, 1.08 V, the ends read at
# OUTc): the record stores full floats and both ops write 12 significant digits (1e-13 V on a 0.2 V
# tap, 1.3e-10 LSB), so agreement is asked to 1e-9 LSB (seen 2.6e-13 LSB on 2026-12-18)
DCOP_TOL_LSB = 1e-9
# the kickback run's recovery at ss against the record's (the same netlist, corner and bench)
KICK_TOL_NS = 1e-3
VERDICTS = ("PASS", "FAIL", "NOT RUN", "INCOMPLETE")
RECORDED = "recorded, not counted as met"


class DatasheetError(RuntimeError):
    """An input missing or garbled (exit 2)."""


class CheckFailed(RuntimeError):
    """A cross-check that ran and disagreed (exit 1)."""


# ---- pure pieces ------------------------------------------------------------------------------

def margin(value, limit, sense):
    """Distance inside the limit, in the row's unit: limit - value for a max row, value - limit
    for a min row (positive = inside). None when there is no value."""
    if value is None:
        return None
    if sense == "max":
        return float(limit) - float(value)
    if sense == "min":
        return float(value) - float(limit)
    raise ValueError(f"sense {sense!r}")


def inside(value, limit, sense):
    m = margin(value, limit, sense)
    return m is not None and m >= 0


def worst(values, sense):
    """The worst of the values for a row of this sense: the greatest for max, the least for min."""
    a = [float(v) for v in values]
    if not a or not all(math.isfinite(v) for v in a):
        raise ValueError(f"worst(): no values or a non-finite one in {values!r}")
    if sense == "max":
        return max(a)
    if sense == "min":
        return min(a)
    raise ValueError(f"sense {sense!r}")


def worst_index(values, sense):
    """Index of the worst value (the first one when two are equal)."""
    w = worst(values, sense)
    return [float(v) for v in values].index(w)


def tap_voltage(k, taps, vrefn, vrefp):
    """V(t_k) = VREFN + k (VREFP - VREFN) / (N - 1)."""
    return float(vrefn) + k * (float(vrefp) - float(vrefn)) / (taps - 1)


def address_of(bits_on, sel_bits):
    """The address a channel's select bits spell, SEL<c>_0 the least significant:
    bits_on = {b: 0 or 1}."""
    return sum(int(bits_on[b]) << b for b in range(sel_bits))


def fmt(x, digits=4):
    if x is None:
        return "-"
    x = float(x)
    if x == 0 or 1e-3 <= abs(x) < 1e5:
        return f"{x:.{digits}g}"
    return f"{x:.{max(1, digits - 1)}e}"


def fmt_margin(m):
    return "-" if m is None else ("+" if m >= 0 else "") + fmt(m)


# ---- the design: pins and address map, from its devices ---------------------------------------

def switch_walk(d, sel):
    """Switch-level evaluation of the design's transistors: nets VDD = 1, VSS = 0 and the select
    inputs `sel` ({port: 0/1}); an nmos conducts with its gate at 1, a pmos at 0; a net takes the
    level of the rail its conducting devices join it to. Iterated until no level changes.
    Returns (components: {root: [nets]}, find). Refuses a rail-to-rail short, an input driven
    against its level, or a MOS gate left without a level."""
    level = {"VDD": 1, "VSS": 0, **sel}
    mos = [x for x in d.devices if x.model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    nets = d.nets()
    for _ in range(4 * len(nets) + 4):
        parent = {}

        def find(a):
            while parent.get(a, a) != a:
                a = parent[a]
            return a
        for x in mos:
            g = level.get(x.terms[1])
            if g is None:
                continue
            if (g == 1) if x.model == "sg13_lv_nmos" else (g == 0):
                a, b = find(x.terms[0]), find(x.terms[2])
                if a != b:
                    parent[a] = b
        comp = {}
        for n in nets:
            comp.setdefault(find(n), []).append(n)
        new = dict(level)
        for group in comp.values():
            s = set(group)
            if "VDD" in s and "VSS" in s:
                raise CheckFailed(f"switch walk: VDD and VSS joined by conducting devices ({sorted(s)[:6]})")
            v = 1 if "VDD" in s else 0 if "VSS" in s else None
            if v is None:
                continue
            for n in group:
                if n in sel and sel[n] != v:
                    raise CheckFailed(f"switch walk: input {n} driven to {v} against its level {sel[n]}")
                new[n] = v
        if new == level:
            floating = sorted({x.terms[1] for x in mos if x.terms[1] not in level})
            if floating:
                raise CheckFailed(f"switch walk: gate nets without a logic level: {floating[:6]}")
            return comp, find
        level = new
    raise CheckFailed("switch walk: levels do not settle")


def address_map(d):
    """{channel: [tap selected by address a, a = 0..N-1]}, by the switch walk: each step sets
    channel c's select bits to the address (a + c*N/4) mod N (the four channels on different
    taps, so a bit read by the wrong channel shows) and reads which string tap OUT<c>'s conducting
    component holds (exactly one, else the step fails)."""
    n, bits = d.taps, d.bits
    tapnet = {design.tap_net(k, n): k for k in range(n)}
    out = {c: [None] * n for c in range(design.NCH)}
    for a in range(n):
        addr = {c: (a + c * n // design.NCH) % n for c in range(design.NCH)}
        sel = {f"SEL{c}_{b}": (addr[c] >> b) & 1 for c in range(design.NCH) for b in range(bits)}
        comp, find = switch_walk(d, sel)
        for c in range(design.NCH):
            taps = [tapnet[x] for x in comp[find(f"OUT{c}")] if x in tapnet]
            if len(taps) != 1:
                raise CheckFailed(f"switch walk: channel {c} at address {addr[c]} reaches taps {taps}, not one")
            out[c][addr[c]] = taps[0]
    return out


def bit_weights(amap, bits):
    """{channel: [the tap step each select bit makes from address 0: 2^b when SEL<c>_b weighs 2^b]}."""
    return {c: [m[1 << b] - m[0] for b in range(bits)] for c, m in amap.items()}


def check_binary(amap, bits):
    """The map is plain binary: tap k = sum_b SEL<c>_b 2^b on every channel. Returns the LSB bit."""
    for c, m in amap.items():
        for a, k in enumerate(m):
            if k != a:
                raise CheckFailed(f"address map of channel {c}: address {a} selects tap {k}, not {a}")
    w = bit_weights(amap, bits)
    lsb_bits = {c: [b for b in range(bits) if w[c][b] == 1] for c in w}
    if any(v != [0] for v in lsb_bits.values()):
        raise CheckFailed(f"the LSB is not SEL<c>_0 on every channel: {lsb_bits}")
    return 0


def port_roles(d):
    """{port: set of (model, terminal)} over the design's devices (terminals d g s b / a b bn)."""
    names = {"rppd": ("a", "b", "bn")}
    roles = {p: set() for p in d.ports}
    for x in d.devices:
        tn = names.get(x.model, ("d", "g", "s", "b"))
        for i, net in enumerate(x.terms):
            if net in roles:
                roles[net].add((x.model, tn[i]))
    return roles


LEVEL_NAMES = {"addr": "its address inverter", "inverter": "its address inverter",
               "dec_low": "the low one-hot decoder", "dec_high": "the high one-hot decoder"}


def gate_levels(d, net):
    """What the devices a net gates are (from the design's `where` hints and leaf names): its
    address inverter, a decoder, or tree level l's switches."""
    lv = set()
    for x in d.devices:
        if x.model != "rppd" and x.terms[1] == net:
            w = x.where or {}
            if x.leaf == "tap_switch" and "level" in w:
                lv.add(f"tree level {w['level']} switches")
            else:
                key = str(w.get("level", x.leaf)) if "level" in w else x.leaf
                lv.add(LEVEL_NAMES.get(key, key))
    return lv


def pin_table(d, spec, amap):
    """Rows of the pin table: (position, name, direction, use, function, bit, logic levels),
    each derived from the devices on the port's net."""
    roles = port_roles(d)
    sups = [float(s) for s in spec["supplies_v"]]
    vdd = f"{min(sups):g}..{max(sups):g} V"
    n = d.taps
    w = bit_weights(amap, d.bits)
    rows = []
    for pos, p in enumerate(d.ports):
        r = roles[p]
        kinds = {t for _, t in r}
        on_string = any(m == "rppd" and t in ("a", "b") for m, t in r)
        if kinds == {"g"}:                        # only gates: a logic input
            c, b = (int(x) for x in p[3:].split("_"))
            lv = sorted(gate_levels(d, p))
            rows.append((pos, p, "input", "digital (CMOS logic)",
                         f"channel {c} address bit {b}, weight {w[c][b]} (gates {' and '.join(lv)})",
                         f"{w[c][b]}" + (" (LSB)" if w[c][b] == 1 else " (MSB)" if b == d.bits - 1 else ""),
                         f"0 = VSS, 1 = VDD ({vdd}); driven rail to rail"))
        elif on_string:
            k = 0 if p == design.tap_net(0, n) else n - 1
            end = "bottom" if k == 0 else "top"
            rows.append((pos, p, "input", "analog reference",
                         f"{end} of the resistor string: tap t{k}", "-", "analog, within 0..VDD"))
        elif ("sg13_lv_pmos", "b") in r and ("sg13_lv_nmos", "b") not in r:
            rows.append((pos, p, "supply", "power", "logic supply: decoders, inverters, pmos bulk",
                         "-", f"{vdd} (spec supplies_v)"))
        elif ("sg13_lv_nmos", "b") in r or ("rppd", "bn") in r:
            rows.append((pos, p, "supply", "ground", "ground: nmos bulk, substrate, rppd body",
                         "-", "0 V"))
        elif kinds <= {"d", "s"} and p.startswith("OUT"):
            c = int(p[3:])
            rows.append((pos, p, "output", "analog",
                         f"channel {c}: the tap its SEL{c}_* address selects, through its tree of "
                         "transmission gates (no DC current)", "-", "analog, VREFN..VREFP"))
        else:
            raise CheckFailed(f"port {p}: its devices {sorted(r)} fit no pin kind")
    return rows


# ---- inputs -----------------------------------------------------------------------------------

def load_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing input: {path} ({what})")
    try:
        data = json.loads(path.read_text())
    except ValueError as e:
        raise DatasheetError(f"garbled input: {path} ({what}): {e}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"garbled input: {path} ({what}): not a JSON object")
    return data


def optional_json(path, what):
    """None when absent; garbled is an error."""
    return load_json(path, what) if Path(path).is_file() else None


def load_spec(root):
    p = Path(root) / "spec" / "ladder.yaml"
    if not p.is_file():
        raise DatasheetError(f"missing input: {p} (the specification)")
    try:
        spec = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise DatasheetError(f"garbled input: {p}: {str(e).splitlines()[0]}") from None
    try:
        rows = {r["id"]: r for r in spec["rows"]}
        for r in rows.values():
            float(r["limit"]), r["sense"], r["unit"], r["quantity"]
        spec["binding"]["rows"], spec["supplies_v"], spec["corners"], spec["reference"]
    except (KeyError, TypeError, ValueError) as e:
        raise DatasheetError(f"garbled input: {p}: {e!r}") from None
    return spec


def spec_rows(spec):
    return {r["id"]: r for r in spec["rows"]}


def spans(spec, taps):
    """[(supply, vrefn, vrefp, span, lsb)] from spec reference:."""
    out = []
    try:
        for r in spec["reference"]:
            s, vn, vp = float(r["supply_v"]), float(r["vrefn_v"]), float(r["vrefp_v"])
            if not vn < vp:
                raise ValueError(f"vrefn {vn} not below vrefp {vp}")
            out.append((s, vn, vp, vp - vn, (vp - vn) / (taps - 1)))
    except (KeyError, TypeError, ValueError) as e:
        raise DatasheetError(f"garbled input: spec reference: {e}") from None
    if sorted(s for s, *_ in out) != sorted(float(s) for s in spec["supplies_v"]):
        raise DatasheetError("garbled input: spec reference: not one entry per supply of supplies_v")
    return sorted(out)


def need(d, keys, what):
    for k in keys:
        if k not in d:
            raise DatasheetError(f"garbled input: {what}: no {k!r}")


def check_record(r1, taps, spec, path):
    need(r1, ("taps", "made_by", "rows", "entries"), path)
    if r1["taps"] != taps or not isinstance(r1["entries"], list) or not isinstance(r1["rows"], list):
        raise DatasheetError(f"garbled input: {path}: not a {taps}-tap record with rows and entries")
    rows = spec_rows(spec)
    for e in r1["entries"]:
        if not isinstance(e, dict) or e.get("row") not in rows or e.get("verdict") not in VERDICTS:
            raise DatasheetError(f"garbled input: {path}: entry {str(e)[:80]}")
        if "value" in e and not _num(e["value"]):
            raise DatasheetError(f"garbled input: {path}: entry value {e['value']!r}")
    for r in r1["rows"]:
        if not isinstance(r, dict) or r.get("row") not in rows or r.get("verdict") not in VERDICTS:
            raise DatasheetError(f"garbled input: {path}: row {str(r)[:80]}")


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def check_rows2(r2, path):
    need(r2, ("taps", "rows", "made_by"), path)
    for c in ("tt", "ss", "ff"):
        q = r2["rows"].get(c) if isinstance(r2["rows"], dict) else None
        if not isinstance(q, dict):
            raise DatasheetError(f"garbled input: {path}: no corner {c}")
        for k in ("dnl_lsb", "inl_lsb", "current_ua", "c2c_lsb"):
            if not _num(q.get(k)):
                raise DatasheetError(f"garbled input: {path}: {c} {k} {q.get(k)!r}")
        if not isinstance(q.get("recovery"), dict) or not _num(q["recovery"].get("recovery_ns")):
            raise DatasheetError(f"garbled input: {path}: {c} recovery")


MC_KEYS = {"dnl": ("dnl_lsb", None), "inl": ("inl_lsb", None), "recovery": ("recovery", "recovery_ns"),
           "c2c": ("c2c_lsb", None), "current": ("current_ua", None)}


def mc_values(r3, row):
    """[(sample, seed, value)] of one row over the Monte Carlo record's samples."""
    key, sub = MC_KEYS[row]
    out = []
    for s in r3["rows"]:
        v = s.get(key)
        if sub is not None:
            v = v.get(sub) if isinstance(v, dict) else None
        if not _num(v) or not isinstance(s.get("sample"), int) or not isinstance(s.get("seed"), int):
            raise DatasheetError(f"garbled input: Monte Carlo record sample {s.get('sample')!r}: {row} {v!r}")
        out.append((s["sample"], s["seed"], float(v)))
    return out


def check_mc(r3, path):
    need(r3, ("samples", "seed", "corner", "supply_v", "rows", "made_by"), path)
    if not isinstance(r3["rows"], list) or len(r3["rows"]) != r3["samples"]:
        raise DatasheetError(f"garbled input: {path}: {len(r3['rows']) if isinstance(r3['rows'], list) else '?'} "
                             f"sample rows, the record says {r3['samples']}")
    for s in r3["rows"]:
        if not isinstance(s, dict):
            raise DatasheetError(f"garbled input: {path}: a sample row is not an object")
        if isinstance(s.get("recovery"), dict) and s["recovery"].get("recovered") is not True:
            raise DatasheetError(f"garbled input: {path}: sample {s.get('sample')} recovery not back "
                                 "(a time not back is no figure)")
    for row in MC_KEYS:
        mc_values(r3, row)


# ---- the tap DC bench's rows at 256 taps: the staircase's values or the DC op's ---------------

TAPDC_ROWS = ("dnl", "inl", "current")
R2_KEY = {"dnl": "dnl_lsb", "inl": "inl_lsb", "current": "current_ua", "c2c": "c2c_lsb"}
# how `ladder.sizing_check bench-rows` starts a corner's dnl_inl_source when the tap DC bench made it
STAIR_SOURCE = "tapdc staircase"
STAIR_NOTE = "from the levels the four channels deliver at every address, tap DC staircase"
# one run's figure seen in two records (speccheck recomputes the figures from the raw data and
# refuses a stored one further than this from its own)
SAME_RUN_REL = 1e-9


def check_tapdc(td, taps, path):
    """The staircase record (ladder.sample tapdc-record): its corners, each with ok, and an ok
    corner's hold, second reader and figures."""
    need(td, ("taps", "corners", "ok"), path)
    if td["taps"] != taps or not isinstance(td["corners"], dict) or not isinstance(td["ok"], bool):
        raise DatasheetError(f"garbled input: {path}: not a {taps}-tap staircase record with corners and ok")
    for c, x in td["corners"].items():
        if not isinstance(x, dict) or not isinstance(x.get("ok"), bool):
            raise DatasheetError(f"garbled input: {path}: corner {c}: {str(x)[:80]}")
        if not x["ok"]:
            continue
        for k in ("hold_s", "second_reader_worst_v", "second_reader_tolerance_v"):
            if not _num(x.get(k)) or x[k] < 0:
                raise DatasheetError(f"garbled input: {path}: corner {c} {k} {x.get(k)!r}")
        f = x.get("figures")
        if not isinstance(f, dict) or not all(_num(f.get(R2_KEY[r])) for r in TAPDC_ROWS):
            raise DatasheetError(f"garbled input: {path}: corner {c} figures {str(f)[:80]}")
    return td


def _same(a, b):
    return abs(float(a) - float(b)) <= SAME_RUN_REL * max(1.0, abs(float(b)))


def stair_corner(r2, corner):
    return str(r2["rows"][corner].get("dnl_inl_source", "")).startswith(STAIR_SOURCE)


def tapdc_sources(spec, r1, r2, td, td_path="reports/tapdc256.json"):
    """{corner: "staircase" | "dcop"} at the binding supply: "staircase" where the speccheck record
    (R1) holds DNL, INL and current values (the levels the four channels deliver), "dcop" where it
    holds none (the table then shows the kickback bench's DC op figure of R2). Checks that the
    records are of one run: R1's values equal R2's and the staircase record's (td, which must be
    there and ok at such a corner), R2's source says the staircase exactly where R1 has values."""
    sup = float(spec["binding"]["supply_v"])
    out = {}
    for corner in spec["corners"]:
        es = {rid: entry(r1, rid, corner, sup, "schematic") for rid in TAPDC_ROWS}
        have = sorted(rid for rid, e in es.items() if "value" in e)
        stair = stair_corner(r2, corner)
        if not have:
            if stair:
                raise CheckFailed(f"{corner}: tree2_256_rows.json has DNL/INL from the tap DC staircase, "
                                  "ladder256_rows.json no value: records of different runs (rerun make tree2-256)")
            out[corner] = "dcop"
            continue
        if len(have) != len(TAPDC_ROWS):
            raise DatasheetError(f"garbled input: speccheck record {corner}: a value for {', '.join(have)} only "
                                 f"(one tap DC run gives {', '.join(TAPDC_ROWS)})")
        if not stair:
            raise CheckFailed(f"{corner}: ladder256_rows.json holds tap DC values, tree2_256_rows.json's DNL/INL "
                              f"come from {r2['rows'][corner].get('dnl_inl_source')!r}: records of different runs "
                              "(rerun make tree2-256)")
        if td is None:
            raise DatasheetError(f"missing input: {td_path} (the tap DC staircase record of make tree2-256; the "
                                 f"speccheck record holds staircase values at {corner})")
        x = td["corners"].get(corner)
        if not isinstance(x, dict) or x.get("ok") is not True:
            raise CheckFailed(f"{td_path}: corner {corner} not ok, yet ladder256_rows.json holds its values "
                              "(records of different runs: rerun make tree2-256)")
        for rid in TAPDC_ROWS:
            a = es[rid]["value"]
            for what, b in (("tree2_256_rows.json", r2["rows"][corner][R2_KEY[rid]]),
                            (str(Path(td_path).name), x["figures"][R2_KEY[rid]])):
                if not _same(a, b):
                    raise CheckFailed(f"{corner} {rid}: ladder256_rows.json {a!r}, {what} {b!r}: records of "
                                      "different runs (rerun make tree2-256)")
        out[corner] = "staircase"
    return out


def stair_bound(eps_v, lsb_v, taps, w_inl, w_dnl):
    """(INL, DNL) in LSB: how far the worst |INL| and |DNL| of levels each within eps_v of the
    taps v (LSB lsb_v, worst |INL| w_inl, |DNL| w_dnl) can lie from v's. With d = levels - v,
    |d| <= e: DNL moves by (d_k+1 - d_k)/q' + (1 + DNL_k)(q - q')/q', INL by
    (d_k - d_0 - (k + INL_k)(d_N - d_0)/(N - 1))/q', q' = q + (d_N - d_0)/(N - 1) >= q - 2e/(N - 1)."""
    e = float(eps_v)
    q_lo = float(lsb_v) - 2 * e / (taps - 1)
    if not q_lo > 0:
        raise CheckFailed(f"second reader's difference {e:.3g} V is not small against the LSB {lsb_v:.3g} V")
    return (2 * e / q_lo * (1 + w_inl / (taps - 1)),
            2 * e / q_lo * (1 + (1 + w_dnl) / (taps - 1)))


def dcop_against_record(v, spec, r1, r2, td, src, corner=DCOP_CORNER):
    """The DC op's worst |INL| / |DNL| (taps v) against the record's at `corner`. A record made
    from the kickback bench's DC op ("dcop"): both are the string's op, asked to agree to
    DCOP_TOL_LSB. A record from the staircase ("staircase"): R1's figures come from the levels
    the four channels deliver, each within the second reader's worst difference of the string's
    DC tap (td), so they may differ from the op's by at most stair_bound of that difference plus
    DCOP_TOL_LSB of an LSB (the two ops' own agreement). CheckFailed when they do not."""
    inl, dnl = inl_dnl(v)
    w_inl, w_dnl = worst(np.abs(inl), "max"), worst(np.abs(dnl), "max")
    q = measure.lsb(v)
    if src[corner] == "dcop":
        rec = r2["rows"][corner]
        ri, rd, rc = rec["inl_lsb"], rec["dnl_lsb"], rec["current_ua"]
        ti = td_ = DCOP_TOL_LSB
        eps = None
    else:
        sup = float(spec["binding"]["supply_v"])
        ri, rd, rc = (entry(r1, rid, corner, sup, "schematic")["value"] for rid in ("inl", "dnl", "current"))
        eps = float(td["corners"][corner]["second_reader_worst_v"])
        bi, bd = stair_bound(eps + DCOP_TOL_LSB * q, q, len(v), w_inl, w_dnl)
        ti, td_ = bi + DCOP_TOL_LSB, bd + DCOP_TOL_LSB
    di, dd = abs(w_inl - ri), abs(w_dnl - rd)
    if di > ti or dd > td_:
        raise CheckFailed(f"DC op INL {w_inl:.9g} / DNL {w_dnl:.9g} LSB differ from the record's "
                          f"{ri:.9g} / {rd:.9g} at {corner} ({src[corner]}) by {di:.3g} / {dd:.3g} LSB "
                          f"(allowed {ti:.3g} / {td_:.3g} LSB)")
    return dict(kind=src[corner], inl=w_inl, dnl=w_dnl, lsb_v=q, rec_inl=ri, rec_dnl=rd, rec_current_ua=rc,
                di=di, dd=dd, tol_inl=ti, tol_dnl=td_, eps_v=eps)


def corner_list(cs):
    cs = list(cs)
    return cs[0] if len(cs) == 1 else ", ".join(cs[:-1]) + " and " + cs[-1]


def failed_why(r1, spec, corner):
    """R1's own words for a tap DC line with no value (its note's first two fields)."""
    e = entry(r1, "dnl", corner, float(spec["binding"]["supply_v"]), "schematic")
    return ":".join(str(e.get("note", "")).split(":")[:2]).strip() or e["verdict"]


def tapdc_words(spec, r1, td, src):
    """The page's sentences about where DNL, INL and current come from, made from what the
    records hold: {"table": ..., "not_run": [bullets], "stair": corners, "dcop": corners}."""
    stair = [c for c in spec["corners"] if src[c] == "staircase"]
    dcop = [c for c in spec["corners"] if src[c] == "dcop"]
    parts = []
    if stair:
        xs = [td["corners"][c] for c in stair]
        holds = sorted({x["hold_s"] for x in xs})
        w = max(stair, key=lambda c: td["corners"][c]["second_reader_worst_v"])
        ww = td["corners"][w]
        parts.append(
            f"DNL, INL and current at {corner_list(stair)} are R1's values, {STAIR_NOTE} (the tap DC bench of "
            f"`make tree2-256`, R7: every channel walks all {r1['taps']} addresses in Gray order (one select bit "
            f"changing a step), channels 2 and 3 on the complement address, each level read at the end of a "
            f"{', '.join(f'{h * 1e9:g}' for h in holds)} ns hold; a second reader holds every level against the "
            f"string's DC tap of its address: worst "
            f"difference {ww['second_reader_worst_v'] * 1e6:.3g} uV at {w}, tolerance "
            f"{ww['second_reader_tolerance_v'] * 1e6:.3g} uV ({benchrun.STAIR_READER_LSB:g} LSB)).")
    if dcop:
        whys = sorted({failed_why(r1, spec, c) for c in dcop})
        parts.append(
            f"DNL, INL and current have no value in R1 at {corner_list(dcop)} (R1's line: "
            f"{'; '.join(whys)}), so the value shown there is the kickback bench's DC op figure of the same "
            "run (R2), with R1's verdict kept.")
    nr = []
    if stair:
        nr.append(f"- The tap DC bench's DC sweep form (`ladder.benchrun --setting reference`) at 256 taps: not part "
                  f"of `make tree2-256` (nor of `make accuracy-256`); R1's DNL, INL and current at "
                  f"{corner_list(stair)} come from the staircase (R7) alone.")
    if dcop:
        st = "" if td is None else (" reports/tapdc256.json (R7) records " + "; ".join(
            f"{c}: {'ok' if td['corners'].get(c, {}).get('ok') else 'not ok'}" for c in dcop) + ".")
        nr.append(f"- The tap DC bench through the trees at 256 taps (every address read at OUT0..3) at "
                  f"{corner_list(dcop)}: R1's DNL, INL and current lines there have no value "
                  f"({'; '.join(sorted({failed_why(r1, spec, c) for c in dcop}))}; how the run went, in the "
                  "record's words: R1 under Runs). The figures shown for them are the string's DC op (R2, R6), "
                  f"which read the trees only at the two ends.{st}")
    return {"table": " ".join(parts), "not_run": nr, "stair": stair, "dcop": dcop}


# ---- what is known of the extracted 256-tap ladder, and the CI Monte Carlo set ----------------------

# the project's own extraction of the drawn ladder (`make string-drawn`: Magic, ladder.pex --no-compare,
# the string's op on both netlists at every corner) and the figures of an independent check of the
# extracted ladder, taken from elsewhere (relative to --root; each read when there, said when not)
STRING_DRAWN = Path("tests") / "cases" / "string_as_drawn.json"
INDEPENDENT = Path("tests") / "fixtures" / "extracted256_independent.json"


def string_drawn(root, spec, taps=256):
    """The project's extraction of the drawn `taps` ladder (STRING_DRAWN, `make string-drawn`):
    None when the record is absent or holds no record of that size; else {"made_by", "path",
    "supply_v", "i_schematic_ua", "i_extracted_ua", "ratio"} with the extracted / schematic string
    current at every corner of the spec. Garbled (a corner missing, a current not a positive
    number, two records of the size): DatasheetError."""
    p = Path(root) / STRING_DRAWN
    d = optional_json(p, "the string as drawn (make string-drawn)")
    if d is None:
        return None
    recs = d.get("records")
    if not isinstance(recs, list) or not isinstance(d.get("made_by"), str) or not d["made_by"].strip():
        raise DatasheetError(f"garbled input: {p}: no records list or no made_by")
    mine = [r for r in recs if isinstance(r, dict) and r.get("taps") == taps]
    if not mine:
        return None
    if len(mine) > 1:
        raise DatasheetError(f"garbled input: {p}: {len(mine)} records of {taps} taps")
    r = mine[0]
    cs = r.get("corners")
    if not isinstance(cs, dict) or not _num(r.get("supply_v")):
        raise DatasheetError(f"garbled input: {p}: the {taps}-tap record has no corners or supply")
    out = {"made_by": d["made_by"], "path": str(STRING_DRAWN), "supply_v": float(r["supply_v"]),
           "i_schematic_ua": {}, "i_extracted_ua": {}, "ratio": {}}
    for c in spec["corners"]:
        x = cs.get(c)
        vals = [x.get(k) if isinstance(x, dict) else None for k in ("i_schematic_ua", "i_extracted_ua")]
        if not all(_num(v) and float(v) > 0 for v in vals):
            raise DatasheetError(f"garbled input: {p}: the {taps}-tap record has no positive string currents "
                                 f"at {c}")
        out["i_schematic_ua"][c], out["i_extracted_ua"][c] = float(vals[0]), float(vals[1])
        out["ratio"][c] = float(vals[1]) / float(vals[0])
    return out


def independent_256(root, spec):
    """The figures of an independent check of the extracted 256-tap ladder (INDEPENDENT, taken from
    elsewhere): None when absent; else the record with each row's verdict against the spec's limit
    (`verdict`: PASS, FAIL, or "undecided" for a lower bound of a max row that lies inside the limit).
    Garbled: DatasheetError."""
    p = Path(root) / INDEPENDENT
    d = optional_json(p, "figures of an independent check of the extracted ladder (taken from elsewhere)")
    if d is None:
        return None
    bad = lambda why: DatasheetError(f"garbled input: {p}: {why}")
    for k in ("source", "method", "netlist"):
        if not isinstance(d.get(k), str) or not d[k].strip():
            raise bad(f"no {k}")
    if d.get("corner") not in spec["corners"] or not _num(d.get("supply_v")):
        raise bad(f"corner {d.get('corner')!r} / supply {d.get('supply_v')!r}")
    rows = d.get("rows")
    if not isinstance(rows, dict) or not rows:
        raise bad("no rows")
    lim = spec_rows(spec)
    judged = {}
    for rid, x in rows.items():
        key = f"value_{str(lim[rid].get('unit', '')).lower()}" if rid in lim else None
        if key is None or not isinstance(x, dict) or not _num(x.get(key)):
            raise bad(f"row {rid!r} (a row of the spec with its value as {key or 'value_<unit>'})")
        v = float(x[key])
        bound = x.get("bound", "equal")
        if bound not in ("equal", "greater"):
            raise bad(f"row {rid}: bound {bound!r}")
        limit, sense = float(lim[rid]["limit"]), lim[rid]["sense"]
        if bound == "equal":
            vd = "PASS" if inside(v, limit, sense) else "FAIL"
        elif sense == "max":            # the value lies above v: past a max limit when v is not inside it
            vd = "FAIL" if not inside(v, limit, sense) else "undecided"
        else:
            vd = "PASS" if inside(v, limit, sense) else "undecided"
        judged[rid] = dict(x, value=v, bound=bound, limit=limit, sense=sense, unit=lim[rid].get("unit", ""),
                           verdict=vd)
    return dict(d, rows=judged, path=str(INDEPENDENT))


def ci_mc_set(spec):
    """The specification's CI Monte Carlo set (monte_carlo.ci): its sample count, seed, corner,
    supply and netlist; garbled: DatasheetError."""
    ci = (spec.get("monte_carlo") or {}).get("ci")
    if not isinstance(ci, dict) or not isinstance(ci.get("samples"), int) or isinstance(ci.get("samples"), bool) \
            or ci["samples"] < 1:
        raise DatasheetError(f"garbled input: spec monte_carlo.ci: {ci!r}")
    return ci


def extraction_words(spec, sd, ind, r1, label_sd, label_ind):
    """The page's sentences about the extracted 256-tap ladder, from what the records hold:
    {"status": head sentence or "", "dc": the DC op's netlist sentence, "not_run": [bullets],
    "line_note": {row: note on the extracted lines at the independent check's supply}}."""
    words = {"status": "", "not_run": [], "line_note": {}}
    if sd is None:
        words["dc"] = ("The schematic netlist: no extraction of the 256-tap layout is recorded in this checkout "
                       "(see What was not run). ")
        words["not_run"].append(
            f"- The extracted netlist at 256 taps: no extraction of the 256-tap layout is recorded in this checkout "
            f"({STRING_DRAWN} holds no 256-tap record; `make string-drawn` makes one); every extracted line of "
            "the matrix is NOT RUN.")
    else:
        cs = list(spec["corners"])
        ratio = " / ".join(f"{sd['ratio'][c]:.3f}" for c in cs)
        i_ext = " / ".join(f"{sd['i_extracted_ua'][c]:.1f}" for c in cs)
        i_sch = " / ".join(f"{sd['i_schematic_ua'][c]:.1f}" for c in cs)
        words["dc"] = (f"The schematic netlist: this project's runs at 256 taps do not read the extracted netlist "
                       f"(the layout was extracted, {label_sd}, outside CI; see What was not run). ")
        words["not_run"].append(
            "- The benches on the extracted netlist at 256 taps: not run to an end by this project, so every "
            f"extracted line of the matrix is NOT RUN in R1. The 256-tap layout was extracted ({label_sd}, `make string-drawn`: "
            "Magic with the kit's magicrc, `ladder.pex --no-compare`, then the string's op on both netlists; "
            f"outside CI, no seed): the string current at {sd['supply_v']:g} V is {ratio} of the schematic's at "
            f"{' / '.join(cs)} ({i_ext} uA against {i_sch} uA): each segment as drawn carries the wiring that its "
            "folding makes the current cross. The project's kickback and c2c benches were run once on that "
            "netlist at ss, outside CI, and both runs failed: the decks read every string tap by its schematic "
            "name, which the extracted tree2 netlist does not carry (its internal nets have no labels), and "
            "ngspice printed singular-matrix warnings, which fail a run (README, \"The chosen design's layout\", "
            "what the extraction shows at 256 taps). The extracted netlist is not kept in a checkout.")
    if ind is not None:
        sup, corner = float(ind["supply_v"]), ind["corner"]
        parts, fails = [], []
        for rid, x in ind["rows"].items():
            u = x["unit"]
            val = f"{'> ' if x['bound'] == 'greater' else ''}{x['value']:g} {u}".strip()
            sch = None
            try:
                sch = entry(r1, rid, corner, sup, "schematic")
            except (KeyError, StopIteration, DatasheetError):
                sch = None
            sch_txt = (f"; the schematic's {fmt(sch['value'])} {u}, R1"
                       if sch is not None and _num(sch.get("value")) else "")
            det = f" ({x['detail']})" if x.get("detail") else ""
            parts.append(f"{rid} {val}{det} (row {'<=' if x['sense'] == 'max' else '>='} {x['limit']:g} {u}: "
                         f"{x['verdict']}{sch_txt})")
            words["line_note"][rid] = (f"by this project; an independent check's figure at {corner}: {val}, "
                                       f"{x['verdict']} ({label_ind})")
            if x["verdict"] == "FAIL":
                fails.append(rid)
        path = ind.get("path_ohm")
        path_txt = ""
        if isinstance(path, dict) and _num(path.get("extracted")) and _num(path.get("schematic")):
            path_txt = (f"; the DC path from {path.get('from')} to {path.get('to')} {float(path['extracted']):g} ohm "
                        f"(schematic {float(path['schematic']):g} ohm)")
        words["not_run"].append(
            f"- What an independent check found on the extracted 256-tap ladder ({label_ind}: figures taken from "
            f"elsewhere, not reproduced by this project's runs; {ind['method']}), at {corner}, {sup:g} V: "
            + "; ".join(parts) + path_txt + "."
            + (f" So the chosen design as drawn does not meet the {' and '.join(fails)} row"
               f"{'s' if len(fails) > 1 else ''} after extraction: the schematic's lines above do not hold for "
               "the layout." if fails else ""))
        if fails:
            words["status"] = (f" After extraction the layout misses the {' and '.join(fails)} row"
                               f"{'s' if len(fails) > 1 else ''} at {corner}, {sup:g} V (an independent check's "
                               f"figures, {label_ind}; see What was not run).")
    return words


def ci_mc_words(spec, r1, build, r3):
    """The bullet about the CI Monte Carlo set at 256 taps: its size from the spec, whether this
    build ran it (the unmet list's own check), and how many sample lines R1 holds."""
    from . import unmet
    ci = ci_mc_set(spec)
    n = ci["samples"]
    ran, why = unmet.samples_ok(spec, str(build), 256, "ci")
    k = len({e.get("netlist") for e in r1["entries"] if str(e.get("netlist", "")).startswith("sample")})
    txt = (f"- The CI Monte Carlo set at 256 taps ({n} samples, spec monte_carlo.ci: seeds {ci.get('seed')} + i, "
           f"{ci.get('corner')}, {float(ci.get('supply_v')):g} V, {ci.get('netlist')}): "
           + ("run by this build's benches." if ran else f"not run by CI (the unmet list: {why}).")
           + f" The {r3['samples']}-sample run (R3) was made by `make tree2-256-mc`, outside CI, and is recorded, "
             "not counted.")
    if k != n:
        txt += (f" R1 holds the CI set's lines for {k} sample{'s' if k != 1 else ''}, the set's size when R1 was "
                "made; the specification's set is " + f"{n} samples.")
    planned = (spec.get("monte_carlo") or {}).get("planned") or []
    if planned:
        txt += f" The {', '.join(str(p) for p in planned)}-sample run is not built."
    return txt, n, k


# ---- the 256-tap specification table (from the committed records) -----------------------------

def entry(r1, row, corner, supply, netlist):
    got = [e for e in r1["entries"] if e["row"] == row and e.get("corner") == corner
           and e.get("netlist") == netlist and _num(e.get("supply")) and abs(e["supply"] - supply) < 1e-9]
    if len(got) != 1:
        raise DatasheetError(f"garbled input: record has {len(got)} entries for {row} {corner} {supply} {netlist}")
    return got[0]


def lines_256(spec, r1, r2, r3, area, signoff):
    """The specification table's lines at 256 taps, 1.08 V: the three corners on the schematic
    (the record's verdict; the value it holds, for DNL, INL and current the levels the four
    channels deliver (tap DC staircase), or, where it holds none, the kickback bench's DC op
    figure of tree2_256_rows, marked as such), the 40-sample Monte Carlo (worst sample) and the
    area (the laid-out ladder's, when its build is there)."""
    rows = spec_rows(spec)
    sup = float(spec["binding"]["supply_v"])
    out = []
    for rid in spec["binding"]["rows"]:
        r = rows[rid]
        lim, sense, unit = float(r["limit"]), r["sense"], r["unit"]
        base = dict(row=rid, limit=lim, sense=sense, unit=unit)
        if rid == "area":
            e = entry(r1, "area", "-", sup, "layout")
            ln = dict(base, corner="-", supply="-", netlist="layout (GDS bounding box)", seed="-")
            if area is None:
                ln.update(value=None, margin=None, verdict="NOT RUN",
                          value_note="not read: build/tree2/ladder256/results/area.json is absent "
                                     "(`make tree2-signoff` not run in this checkout)",
                          run="R4 (absent)", record_verdict=e["verdict"])
            else:
                v = float(area["area_mm2"])
                ok = inside(v, lim, sense)
                signed = bool(signoff and signoff.get("ok") is True)
                vd = "FAIL" if not ok else ("PASS" if signed else "NOT RUN")
                ln.update(value=v, margin=margin(v, lim, sense), verdict=vd,
                          value_note=f"{area.get('source', 'GDS bounding box')}; sign-off "
                                     f"{'clean' if signed else 'not clean or not run'}",
                          run="R4", record_verdict=e["verdict"])
            out.append(ln)
            continue
        for corner in spec["corners"]:
            e = entry(r1, rid, corner, sup, "schematic")
            ln = dict(base, corner=corner, supply=sup, netlist="schematic", seed="none (nominal models)",
                      record_verdict=e["verdict"])
            if "value" in e:
                v = float(e["value"])
                note = e.get("note") or ""
                if rid in TAPDC_ROWS:
                    note = STAIR_NOTE + (f"; {note}" if note else "")
                ln.update(value=v, margin=margin(v, lim, sense), verdict=e["verdict"], run="R1", value_note=note)
            else:
                q = r2["rows"][corner]
                v = float(q["recovery"]["recovery_ns"] if rid == "recovery" else q[R2_KEY[rid]])
                why = ":".join(str(e.get("note", "")).split(":")[:2]).strip() or e["verdict"]
                if rid in TAPDC_ROWS:
                    if stair_corner(r2, corner):    # R2 then holds the staircase's value R1 lacks
                        raise CheckFailed(f"{corner} {rid}: tree2_256_rows.json holds the tap DC staircase's "
                                          "figure, ladder256_rows.json no value: records of different runs")
                    what = "the kickback bench's DC op of the same run (R2); R1's own line (tap DC bench)"
                else:
                    what = f"the {BENCH_OF_ROW[rid]} bench's figure of the same run (R2); R1's own line"
                ln.update(value=v, margin=margin(v, lim, sense), verdict=e["verdict"], run="R2 (value), R1 (verdict)",
                          value_note=f"value: {what}: {why}")
            out.append(ln)
        vals = mc_values(r3, rid)
        i = worst_index([v for _, _, v in vals], sense)
        s, seed, v = vals[i]
        n_in = sum(inside(x, lim, sense) for _, _, x in vals)
        out.append(dict(base, corner=r3["corner"], supply=float(r3["supply_v"]),
                        netlist=f"schematic, Monte Carlo {len(vals)} samples (worst)", value=v,
                        margin=margin(v, lim, sense),
                        verdict=f"inside the limit in {n_in} of {len(vals)} samples",
                        run="R3", seed=f"{r3['seed']} + i, i = 0..{len(vals) - 1}; worst: sample {s}, seed {seed}",
                        value_note="", record_verdict=None))
    return out


def not_run_256(spec, r1):
    """{row: [(corner, supply, netlist, verdict, note)]} of the record's entries that are not in
    the table's lines (extracted, the stretch supply, the CI samples), grouped for the page."""
    sup = float(spec["binding"]["supply_v"])
    out = {}
    for e in r1["entries"]:
        shown = (e["row"] != "area" and e.get("netlist") == "schematic" and abs(float(e["supply"]) - sup) < 1e-9) \
            or (e["row"] == "area" and abs(float(e["supply"]) - sup) < 1e-9)
        if shown:
            continue
        out.setdefault(e["row"], []).append((e.get("corner"), float(e["supply"]), e.get("netlist"),
                                             e["verdict"], e.get("note", "")))
    return out


def verdict_text(ln, recorded):
    """The verdict cell: a record's line verdict is its own word, and a record made outside CI is
    never counted as met."""
    v = ln["verdict"]
    if recorded and ln["run"] != "R4":
        return f"{v} ({RECORDED})" if v in VERDICTS else f"{v} ({RECORDED})"
    return v


# ---- the DC op (tap voltages of every code at 256 taps) ---------------------------------------

def dcop_deck(d, nl_name, spec, corner, supply, netlist_text):
    """One `op` of the ladder with its bench supplies, the span of spec reference: and each
    channel's address at the kickback bench's first address (so the two ends' DC values come from
    OUTc as in that bench's op, which the record's DNL and INL read); nodesets as that bench's."""
    vn, vp = benchrun.reference(spec, supply)
    sec = spec["corners"][corner]
    evs = kickback.events(spec, "kickback", "short", d.taps)
    addr = {c: kickback.first_address(evs, c) for c in range(design.NCH)}
    vec = kickback.op_vectors(d.taps)
    lines = [f"* datasheet dc op: {d.cell} ({d.arch}) {corner} {supply:g} V, schematic netlist, "
             f"addresses {addr}",
             f".lib cornerMOSlv.lib {sec['mos']}", f".lib cornerRES.lib {sec['res']}",
             f".include {nl_name}", f".temp {spec['temperature_c']}",
             f"VDD vdd 0 {supply:g}", f"VREFP vrefp 0 {kickback.fmt_span(vp)}",
             f"VREFN vrefn 0 {kickback.fmt_span(vn)}", "VSS vss 0 0"]
    for c in range(design.NCH):
        for b in range(d.bits):
            lines.append(f"VA{c}_{b} sel{c}_{b} 0 {supply * ((addr[c] >> b) & 1):g}")
    lines.append(f"XDUT {' '.join(p.lower() for p in d.ports)} {d.cell}")
    lines.append(kickback.nodesets(netlist_text, addr, d.taps, supply, (vn, vp)))
    lines += [".control", "set wr_singlescale", "set numdgt=12", "op", "let i_vrefp = -i(vrefp)",
              f'echo "# datasheet dc op: the scale, then {" ".join(vec)}" > dcop.txt',
              "set appendwrite", f"wrdata dcop.txt {' '.join(vec)}", "unset appendwrite",
              f"echo {DCOP_DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", addr, (vn, vp)


def run_dc_op(out, spec, corner=DCOP_CORNER, supply=DCOP_SUPPLY, timeout_s=1800):
    """Run the DC op in <out>/runs/datasheet_dcop_<corner>_<supply>/ and write
    <out>/results/datasheet_dcop.json (the tap voltages of every code)."""
    out = Path(out)
    dj = load_json(out / "design.json", "the compiled design (ladder compile)")
    taps, arch = dj.get("taps"), dj.get("arch", "binary")
    if taps not in ALLOWED_TAPS:
        raise DatasheetError(f"garbled input: {out / 'design.json'}: taps {taps!r}")
    d = design.build(taps, arch, {k: (tuple(v) if isinstance(v, list) else v) for k, v in dj["sizes"].items()})
    nl = out / f"{d.cell}.sim.spice"
    if not nl.is_file():
        raise DatasheetError(f"missing input: {nl} (the schematic netlist: ladder compile)")
    text = nl.read_text()
    benchrun.check_ports(text, d, str(nl))
    ngdir = benchrun.kit_ngspice_dir()
    sec = spec["corners"][corner]
    benchrun.check_sections(ngdir, sec["mos"], sec["res"])
    folder = out / "runs" / f"datasheet_dcop_{corner}_{supply:g}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    nl_name = f"{d.cell}.schematic.spice"
    (folder / nl_name).write_text(text)
    init = (ngdir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* datasheet: one thread\nset num_threads=1\n")
    deck, addr, span = dcop_deck(d, nl_name, spec, corner, supply, text)
    (folder / "dcop.spice").write_text(deck)
    t0 = time.monotonic()
    fallbacks = benchrun.run_ngspice(folder, timeout_s, deck="dcop.spice", done=DCOP_DONE, log_name="ngspice.log")
    secs = time.monotonic() - t0
    vports, i_a, out_dc = kickback.parse_op((folder / "dcop.txt").read_text(errors="replace"), d.taps)
    evs = kickback.events(spec, "kickback", "short", d.taps)
    vdc, ends = kickback.dc_taps(vports, out_dc, evs, d.taps)
    rec = {"taps": d.taps, "arch": d.arch, "cell": d.cell, "netlist": "schematic", "corner": corner,
           "mos": sec["mos"], "res": sec["res"], "supply_v": supply, "vrefn_v": span[0], "vrefp_v": span[1],
           "temp_c": spec["temperature_c"], "addresses": {str(c): a for c, a in addr.items()},
           "string_v": [float(x) for x in vports], "out_v": [float(x) for x in out_dc],
           "taps_v": [float(x) for x in vdc], "ends_from": ends, "i_vrefp_a": float(i_a),
           "op_fallbacks": fallbacks, "seconds": round(secs, 2), "seed": None,
           "folder": str(folder.relative_to(out)),
           "made_by": f".venv/bin/python -m ladder.datasheet --taps {d.taps} --run-dc-op "
                      f"(ngspice op of {nl.name} at {corner} ({sec['mos']}, {sec['res']}), {supply:g} V, "
                      f"{dt.datetime.now(dt.timezone.utc):%Y-%m-%d})"}
    (out / "results").mkdir(parents=True, exist_ok=True)
    (out / "results" / DCOP_FILE).write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def check_dcop(dc, taps, path):
    need(dc, ("taps", "taps_v", "corner", "supply_v", "made_by", "netlist"), path)
    v = dc["taps_v"]
    if dc["taps"] != taps or not isinstance(v, list) or len(v) != taps or not all(_num(x) for x in v):
        raise DatasheetError(f"garbled input: {path}: needs {taps} finite tap voltages")
    try:
        measure.lsb(v)
    except ValueError as e:
        raise DatasheetError(f"garbled input: {path}: {e}") from None
    return np.array(v, dtype=float)


def check_string(dc, taps, path):
    v = dc.get("string_v")
    if not isinstance(v, list) or len(v) != taps or not all(_num(x) for x in v):
        raise DatasheetError(f"garbled input: {path}: needs {taps} finite string node voltages")
    return np.array(v, dtype=float)


def inl_dnl(v):
    """(INL_k for k = 0..N-1, DNL_k for k = 0..N-2) in LSB (the spec's definitions, ladder.measure)."""
    return measure.inl(v), measure.dnl(v)


# ---- kickback run --------------------------------------------------------------------------------

def kick_run(kj, corner, supply, path):
    need(kj, ("runs", "taps"), path)
    rr = [r for r in kj["runs"] if isinstance(r, dict) and r.get("corner") == corner
          and r.get("netlist") == "schematic" and r.get("sample") is None
          and _num(r.get("supply_v")) and abs(r["supply_v"] - supply) < 1e-9]
    if len(rr) != 1:
        raise DatasheetError(f"missing input: {path}: {len(rr)} kickback runs at {corner} {supply:g} V schematic")
    r = rr[0]
    if r.get("status") != "ok":
        raise DatasheetError(f"garbled input: {path}: run {r.get('name')} {r.get('status')}: {r.get('reason')}")
    need(r, ("figures", "events", "dc_taps_v", "lsb_v", "folder"), f"{path} run {r.get('name')}")
    f = r["figures"]
    if not _num(f.get("recovery_ns")) or not isinstance(f.get("event"), int):
        raise DatasheetError(f"garbled input: {path}: run {r.get('name')} figures {f}")
    return r


def kick_trace(build_out, run, taps):
    """(t, cs, out, tap) of the event that sets the run's recovery figure, from its waveform."""
    wave = Path(build_out) / run["folder"] / kickback.WAVEFILE
    if not wave.is_file():
        raise DatasheetError(f"missing input: {wave} (the kickback run's waveform)")
    try:
        t, cs, outv, tw = kickback.parse_wave(wave.read_text(errors="replace"), taps)
    except kickback.KickbackError as e:
        raise DatasheetError(f"garbled input: {wave}: {e}") from None
    ev = next((e for e in run["events"] if e.get("e") == run["figures"]["event"]), None)
    if ev is None:
        raise DatasheetError(f"garbled input: kickback run {run.get('name')}: no event {run['figures']['event']}")
    k = ev["tap"]
    tap = tw[k - 1] if 0 < k < taps - 1 else None
    return t, cs[ev["ch"]], outv[ev["ch"]], tap, ev


# ---- plots ----------------------------------------------------------------------------------------

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_mc(png, inl_vals, dnl_vals, limits, caption):
    plt = _plt()
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for a, vals, name, lim in ((ax[0], inl_vals, "worst |INL|", limits["inl"]),
                               (ax[1], dnl_vals, "worst |DNL|", limits["dnl"])):
        a.hist(vals, bins=min(12, max(3, len(vals) // 3)), color="#4477aa", edgecolor="white")
        w = max(vals)
        a.axvline(w, color="#cc3311", lw=1.2, ls="--", label=f"worst {w:.4g} LSB")
        a.set_xlabel(f"{name} of a sample (LSB); limit {lim:g} LSB")
        a.set_ylabel("samples")
        a.legend(fontsize=8)
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_inl_dnl(png, curves, caption):
    """curves: [(label, INL array, DNL array)]."""
    plt = _plt()
    fig, ax = plt.subplots(2, 1, figsize=(9, 5.2), dpi=90, sharex=True)
    for label, inl, dnl in curves:
        ax[0].plot(np.arange(inl.size), inl, lw=0.9, label=label)
        ax[1].plot(np.arange(dnl.size), dnl, lw=0.9, label=label)
    ax[0].set_ylabel("INL (LSB)")
    ax[1].set_ylabel("DNL (LSB)")
    ax[1].set_xlabel("code k (tap t_k; DNL_k: step t_k -> t_k+1)")
    for a in ax:
        a.grid(alpha=0.3)
        a.ticklabel_format(axis="y", style="sci", scilimits=(-3, 3))
    if len(curves) > 1:
        ax[0].legend(fontsize=7, ncol=1 if len(curves) < 3 else 4)
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_kickback(png, t, cs, outv, tap, ev, vdc, lsb_v, band, rec_ns, T, caption):
    plt = _plt()
    fig, ax = plt.subplots(2, 1, figsize=(9, 5.6), dpi=90, sharex=True)
    t0 = ev["t"]
    m = (t >= t0 - 0.5e-9) & (t <= t0 + T)
    x = (t[m] - t0) * 1e9
    ax[0].plot(x, cs[m] * 1e3, lw=1.0, label=f"V(cs{ev['ch']}) sampling capacitor")
    if tap is not None:
        ax[0].plot(x, tap[m] * 1e3, lw=1.0, label=f"V(t{ev['tap']}) string tap")
    ax[0].axhline(vdc * 1e3, color="k", lw=0.6, ls=":", label=f"DC value {vdc * 1e3:.4f} mV")
    ax[0].set_ylabel("V (mV)")
    ax[0].legend(fontsize=7)
    for y, lab in ((cs, f"cs{ev['ch']}"), (tap, f"t{ev['tap']}")):
        if y is not None:
            ax[1].plot(x, (y[m] - vdc) / lsb_v, lw=1.0, label=lab)
    ax[1].axhspan(-band, band, color="#88cc88", alpha=0.35, label=f"+-{band:g} LSB band")
    ax[1].axvline(rec_ns, color="#cc3311", lw=1.2, ls="--", label=f"recovery {rec_ns:.3f} ns")
    ax[1].set_ylim(-4 * band * 2, 4 * band * 2)
    ax[1].set_ylabel("V - V_DC (LSB)")
    ax[1].set_xlabel(f"time after the event (ns); the window ends at {T * 1e9:.2f} ns")
    ax[1].legend(fontsize=7)
    for a in ax:
        a.grid(alpha=0.3)
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def copy_picture(src, dst, limit=PICTURE_LIMIT_B):
    """A downscaled copy of the layout picture under `limit` bytes; None when none fits."""
    from PIL import Image
    im = Image.open(src).convert("RGB")
    for width in (1400, 1100, 900, 700):
        h = max(1, round(im.height * width / im.width))
        small = im.resize((width, h), Image.LANCZOS).quantize(colors=128)
        small.save(dst, optimize=True)
        if dst.stat().st_size <= limit:
            return width, h, dst.stat().st_size
    dst.unlink()
    return None


# ---- page ---------------------------------------------------------------------------------------

def md_table(hdr, rows):
    out = ["| " + " | ".join(hdr) + " |", "|" + "|".join("---" for _ in hdr) + "|"]
    for r in rows:
        out.append("| " + " | ".join(str(c).replace("|", "/") for c in r) + " |")
    return "\n".join(out)


def group_sel(rows):
    """The pin table with the four channels' select pins of one bit on one line (their function,
    weight and levels the same but for the channel number; kept apart where they differ)."""
    out, sel = [], {}
    for r in rows:
        if r[1].startswith("SEL"):
            c, b = (int(x) for x in r[1][3:].split("_"))
            sel.setdefault(b, []).append((c, r))
        else:
            out.append(list(r))
    for b in sorted(sel):
        rs = sel[b]
        same = {(r[2], r[3], r[4].replace(f"channel {c} ", "channel c "), r[5], r[6]) for c, r in rs}
        if len(same) != 1:
            out += [list(r) for _, r in rs]
            continue
        dr, use, fn, wt, lv = same.pop()
        out.append([", ".join(str(r[0]) for _, r in rs), ", ".join(r[1] for _, r in rs), dr, use, fn, wt, lv])
    return sorted(out, key=lambda r: int(str(r[0]).split(",")[0]))


def section_pins(d, spec, amap):
    rows = pin_table(d, spec, amap)
    w = bit_weights(amap, d.bits)
    G = None
    if d.arch == "tree2":
        from .leaves import tree2
        G, lb = tree2.split(d.taps)
    txt = ["## Pins", "",
           f"{len(d.ports)} pins, in the order of the `.subckt` line (the wrapper, the LEF and the symbol keep it). "
           "Direction and use are read from the devices on each pin's net (only MOS gates: a logic input; a "
           "string end: a reference input; only switch source/drain: an output; a MOS bulk: a supply).", "",
           md_table(("#", "pin", "direction", "use", "function", "bit weight", "logic levels"), group_sel(rows)), "",
           f"**Inputs:** {', '.join(p for _, p, dr, *_ in rows if dr == 'input')}. "
           f"**Outputs:** {', '.join(p for _, p, dr, *_ in rows if dr == 'output')}. "
           f"**Supplies:** {', '.join(p for _, p, dr, *_ in rows if dr == 'supply')}.", "",
           f"**Bit order:** SEL<c>_0 is the LSB and SEL<c>_{d.bits - 1} the MSB on every channel: "
           f"setting SEL<c>_b alone moves channel c from tap 0 to tap {', '.join(str(x) for x in w[0])} "
           f"(b = 0..{d.bits - 1}), found by a switch-level walk of the design's transistors (ladder.design, "
           f"arch {d.arch}), the same on the four channels."]
    if G:
        txt += ["", f"In this design (arch tree2) SEL<c>_0..SEL<c>_{lb - 1} drive the low one-hot decoder (the tap "
                f"i within its group, 0..{G - 1}) and SEL<c>_{lb}..SEL<c>_{d.bits - 1} the high one (the group g, "
                f"0..{G - 1}); tap k = g*{G} + i."]
    lv = [float(s) for s in spec["supplies_v"]]
    txt += ["", f"**Logic levels:** the select inputs are CMOS logic on the VDD rail, VDD = {min(lv):g}..{max(lv):g} V "
            "(the specification's supplies; it names VDD the logic rail, the select inputs swinging 0..VDD): "
            "logic 0 = VSS (0 V), logic 1 = VDD. The benches drive them rail to rail with "
            f"{spec.get('kickback', {}).get('edge_ps', '?')} ps edges; input thresholds (VIL/VIH) and input "
            "capacitance are not characterised (see What was not run)."]
    return "\n".join(txt)


def section_map(d, amap, sp):
    n = d.taps
    s0 = sp[0]
    G = None
    if d.arch == "tree2":
        from .leaves import tree2
        G, lb = tree2.split(n)
    picks = sorted({0, 1, 2, (G or 4) - 1, G or 4, n // 2 - 1, n // 2, n - 2, n - 1})
    rows = []
    for a in picks:
        bits = "".join(str((a >> b) & 1) for b in reversed(range(d.bits)))
        k = amap[0][a]
        extra = [f"{k // G}", f"{k % G}"] if G else []
        rows.append([str(a), bits] + extra + [str(k), f"{tap_voltage(k, n, s0[1], s0[2]) * 1e3:.4f}"])
    hdr = ["address a", f"SEL<c>_{d.bits - 1}..SEL<c>_0"] + (["group g", "line i"] if G else []) + \
          ["tap k", f"V(t_k) at {s0[0]:g} V (mV)"]
    return "\n".join([
        "## Address-to-tap map", "",
        f"Address a on channel c's select bits, a = sum over b of SEL<c>_b * 2^b (b = 0..{d.bits - 1}), selects "
        f"**tap k = a** on OUT<c>, the same on every channel; tap k lies at "
        f"**V(t_k) = VREFN + k (VREFP - VREFN) / (N - 1)**, N = {n}. Checked for all {n} addresses on each of the "
        "four channels by the switch-level walk (each step puts the four channels on different taps, so a bit "
        "read by the wrong channel would show).", "",
        md_table(hdr, rows)])


def section_span(d, sp, dc=None):
    rows = [[f"{s:g}", f"{vn:g}", f"{vp:g}", f"{span:g}", f"{lsb * 1e3:.5g}"] for s, vn, vp, span, lsb in sp]
    txt = ["## Span and LSB", "",
           "The reference span is a design parameter of the specification (its `reference:` section), one entry "
           "per supply; LSB = (VREFP - VREFN) / (N - 1).", "",
           md_table(("VDD (V)", "VREFN (V)", "VREFP (V)", "span (V)", "LSB (mV)"), rows)]
    if "SPAN_V" in d.sizes:
        vn, vp = d.sizes["SPAN_V"]
        txt += ["", f"The chosen design (arch {d.arch}) is sized for the span {vn:g}..{vp:g} V (its sizes, "
                "TREE2_CHOSEN SPAN_V, written by the sizing code): the span the specification applies at every "
                "supply (the compiler refuses a design sized for another)."]
    return "\n".join(txt)


def build_page(taps, parts):
    return "\n\n".join(p for p in parts if p) + "\n"


# ---- the 256-tap datasheet ------------------------------------------------------------------------

def made_date(path):
    return dt.datetime.fromtimestamp(Path(path).stat().st_mtime, dt.timezone.utc).strftime("%Y-%m-%d")


def datasheet_256(root, build, outdir, run_dc=False):
    taps = 256
    root, build = Path(root), Path(build)
    spec = load_spec(root)
    if spec["binding"]["taps"] != taps:
        raise DatasheetError(f"garbled input: spec binding taps {spec['binding']['taps']}, not {taps}")
    p1, p2, p3 = (root / "reports" / f for f in ("ladder256_rows.json", "tree2_256_rows.json", "tree2_256_mc40.json"))
    r1 = load_json(p1, "speccheck record of make tree2-256")
    check_record(r1, taps, spec, p1)
    r2 = load_json(p2, "rows of make tree2-256 (sizing_check bench-rows)")
    check_rows2(r2, p2)
    r3 = load_json(p3, "40-sample Monte Carlo of make tree2-256-mc")
    check_mc(r3, p3)
    p4 = root / "reports" / "tapdc256.json"
    td = optional_json(p4, "tap DC staircase record of make tree2-256 (ladder.sample tapdc-record)")
    if td is not None:
        check_tapdc(td, taps, p4)
    src = tapdc_sources(spec, r1, r2, td, p4)     # per corner: R1's staircase values or R2's DC op figure
    ds = build / "datasheet" / "ladder256"
    if run_dc:
        run_dc_op(ds, spec)
    dcp = ds / "results" / DCOP_FILE
    dc = load_json(dcp, "the datasheet's DC op (--run-dc-op)")
    v = check_dcop(dc, taps, dcp)
    kp = ds / "results" / "kickback.json"
    kj = load_json(kp, "the datasheet's kickback run at ss (ladder.benchrun)")
    krun = kick_run(kj, KICK_CORNER, KICK_SUPPLY, kp)
    if kj.get("taps") != taps:
        raise DatasheetError(f"garbled input: {kp}: taps {kj.get('taps')}")
    t, cs, outv, tap, ev = kick_trace(ds, krun, taps)
    t2 = build / "tree2" / "ladder256"
    area = optional_json(t2 / "results" / "area.json", "area of the laid-out ladder (make tree2-signoff)")
    if area is not None and (area.get("taps") != taps or not _num(area.get("area_mm2"))):
        raise DatasheetError(f"garbled input: {t2 / 'results' / 'area.json'}")
    signoff = optional_json(t2 / "results" / "signoff.json", "sign-off verdict (make tree2-signoff)")
    picture = t2 / "ladder256.png"
    sd = string_drawn(root, spec, taps)          # the project's extraction of the drawn ladder, when recorded
    ind = independent_256(root, spec)            # an independent check's figures after extraction, when there

    d = design.build(taps, "tree2")
    if tuple(d.sizes["SPAN_V"]) != tuple(float(x) for x in r2["sizes"]["SPAN_V"]):
        raise CheckFailed("the record's sizes are for another span than the design's (rerun make tree2-256)")
    amap = address_map(d)
    check_binary(amap, d.bits)
    sp = spans(spec, taps)
    for sup, vn, vp, _, _ in sp:
        if abs(vn - d.sizes["SPAN_V"][0]) > 1e-12 or abs(vp - d.sizes["SPAN_V"][1]) > 1e-12:
            raise CheckFailed(f"the design is sized for the span {d.sizes['SPAN_V']}, the specification applies "
                              f"{vn:g}..{vp:g} V at {sup:g} V (rerun make sizing)")

    # the DC op against the record at tt: the string's DC op (ends read at OUTc) against the record's
    # own DC op figure, or against the levels the four channels deliver (the staircase), as it holds
    inl, dnl = inl_dnl(v)
    sv = check_string(dc, taps, dcp)            # the string's own nodes, the ends at the ports
    s_inl, s_dnl = inl_dnl(sv)
    ws_inl, ws_dnl = worst(np.abs(s_inl), "max"), worst(np.abs(s_dnl), "max")
    cmp = dcop_against_record(v, spec, r1, r2, td, src)
    w_inl, w_dnl = cmp["inl"], cmp["dnl"]
    cur_ua = dc["i_vrefp_a"] * 1e6
    words = tapdc_words(spec, r1, td, src)
    # the kickback run against the record's ss recovery
    rec_ss = entry(r1, "recovery", KICK_CORNER, KICK_SUPPLY, "schematic")
    fig = krun["figures"]
    if not fig.get("recovered") or abs(fig["recovery_ns"] - rec_ss["value"]) > KICK_TOL_NS:
        raise CheckFailed(f"kickback run at ss: recovery {fig['recovery_ns']:.6g} ns, the record's "
                          f"{rec_ss['value']:.6g} ns (tolerance {KICK_TOL_NS:g} ns)")

    from . import unmet
    try:
        status = {rid: (ok, txt) for rid, ok, txt in unmet.binding_rows(spec, str(build), str(root))}
    except (unmet.UnmetError, KeyError, TypeError, ValueError) as e:
        raise DatasheetError(f"the unmet list's binding rows cannot be read: {e}") from None
    lines = lines_256(spec, r1, r2, r3, area, signoff)
    # never show as met what the unmet list prints as unmet
    for ln in lines:
        if ln["verdict"] == "PASS" and not status.get(ln["row"], (False,))[0] and ln["run"] == "R4":
            ln["verdict"] = "inside the limit; row unmet (see the unmet list)"

    img = Path(outdir) / "ladder256"
    img.mkdir(parents=True, exist_ok=True)
    rows = spec_rows(spec)
    inl_mc = [x for _, _, x in mc_values(r3, "inl")]
    dnl_mc = [x for _, _, x in mc_values(r3, "dnl")]
    plot_mc(img / "mc_inl_dnl.png", inl_mc, dnl_mc, {k: float(rows[k]["limit"]) for k in ("inl", "dnl")},
            f"ladder256 (tree2), tt, {float(r3['supply_v']):g} V, schematic: {len(inl_mc)} Monte Carlo samples, "
            f"seeds {r3['seed']} + i (R3)")
    plot_inl_dnl(img / "inl_dnl_code.png", [("inner taps at the string, ends read at OUTc (the record's)", inl, dnl),
                                             ("the string's own nodes (ends at the VREFN/VREFP ports)", s_inl, s_dnl)],
                 f"ladder256 (tree2), DC op at {DCOP_CORNER} ({dc.get('mos')}, {dc.get('res')}), "
                 f"{dc['supply_v']:g} V, schematic netlist, nominal (no seed) (R6)")
    tm = kickback.timing(spec)
    vdc = float(krun["dc_taps_v"][ev["tap"]])
    plot_kickback(img / "kickback_ss.png", t, cs, outv, tap, ev, vdc, float(krun["lsb_v"]), tm["band_lsb"],
                  fig["recovery_ns"], tm["T"],
                  f"ladder256 (tree2), kickback bench, {KICK_CORNER}, {KICK_SUPPLY:g} V, schematic, nominal: "
                  f"event {ev['e']} (channel {ev['ch']} to tap {ev['tap']}), the event that sets the figure (R5)")
    pic = None
    if picture.is_file():
        pic = copy_picture(picture, img / "layout.png")
    elif (img / "layout.png").exists():        # a copy of an earlier picture is not this page's
        (img / "layout.png").unlink()

    # ---- page
    kdate = made_date(kp)
    runs = [
        ("R1", f"reports/ladder256_rows.json, made by (the record's words): \"{r1['made_by']}\"; then `ladder.speccheck "
               "--record` of those results. "
               "Seed: none (nominal corner models)."),
        ("R2", f"reports/tree2_256_rows.json, made by (the record's words): \"{r2['made_by']}\". Seed: none."),
        ("R3", f"reports/tree2_256_mc40.json, made by (the record's words): \"{r3['made_by']}\". Seeds {r3['seed']} + i, i = 0..{r3['samples'] - 1} "
               f"(`.option seed` / `setseed`, one draw a sample), {r3['corner']}, {float(r3['supply_v']):g} V, schematic."),
        ("R4", ("build/tree2/ladder256/results/area.json (written " + made_date(t2 / "results" / "area.json")
                + "): the steps of `make tree2-signoff` at 256 taps (its compile, `.venv/bin/python -m ladder compile --taps "
                  "256 --arch tree2 --out build/tree2/ladder256`, writes the GDS bounding box; then DRC, LVS, the "
                  "guard ring, the area cross-check and `ladder.blocks`); sign-off "
                + ("clean" if signoff and signoff.get("ok") is True else
                   "NOT clean" if signoff else "verdict not there (signoff.json absent)") + ". No seed.")
         if area is not None else "build/tree2/ladder256/results/area.json: absent in this checkout; the area "
                                  "was not read (`make tree2-signoff` makes it)."),
        ("R5", f"build/datasheet/ladder256/results/kickback.json (written {kdate}): `.venv/bin/python -m ladder "
               f"compile --taps 256 --arch tree2 --no-layout --out build/datasheet/ladder256` then "
               f"`.venv/bin/python -m ladder.benchrun --out build/datasheet/ladder256 --netlist schematic "
               f"--bench kickback --corners ss --supplies 1.08 --no-mc --jobs 1` (run {krun['name']}, "
               f"{krun.get('seconds', 0):.0f} s on one core). Seed: none."),
        ("R6", f"build/datasheet/ladder256/results/{DCOP_FILE}: {dc['made_by']} ({dc.get('seconds', '?')} s, "
               f"{dc.get('op_fallbacks', '?')} op fallback methods). Seed: none."),
    ]
    if td is not None:
        def one(c, x):
            if not x.get("ok"):
                return f"{c} not ok ({x.get('reason') or x.get('why') or x.get('status')})"
            sec = f", {x['seconds']:.0f} s" if _num(x.get("seconds")) else ""
            return (f"{c} ok{sec}, hold {x['hold_s'] * 1e9:g} ns, second reader's worst difference "
                    f"{x['second_reader_worst_v'] * 1e6:.3g} uV (tolerance {x['second_reader_tolerance_v'] * 1e6:.3g} uV)")
        runs.append(("R7", f"reports/tapdc256.json (`ladder.sample tapdc-record` of the tap DC runs of make "
                           f"tree2-256), made by (the record's words): \"{td.get('made_by')}\"; record "
                           f"{'ok' if td['ok'] else 'NOT ok'}: "
                           + "; ".join(one(c, x) for c, x in td["corners"].items()) + ". Seed: none."))
    label_sd = label_ind = None
    if sd is not None:
        label_sd = f"R{len(runs) + 1}"
        runs.append((label_sd, f"{sd['path']} (`make string-drawn`, `ladder.string_drawn measure`), made by (the "
                               f"record's words): \"{sd['made_by']}\"; its {taps}-tap record: the string current "
                               "of the schematic and of Magic's extracted netlist at every corner. Seed: none."))
    if ind is not None:
        label_ind = f"R{len(runs) + 1}"
        runs.append((label_ind, f"{ind['path']}: {ind.get('what', 'figures taken from elsewhere')}. Source: "
                                f"{ind['source']}. Method: {ind['method']}. Seed: "
                                f"{ind.get('seed') if ind.get('seed') is not None else 'none'}."))
    xw = extraction_words(spec, sd, ind, r1, label_sd, label_ind)
    mc_txt, ci_n, _ = ci_mc_words(spec, r1, build, r3)
    rn = f"R1..R{len(runs)}"
    tbl = []
    for ln in lines:
        tbl.append([ln["row"], ln["corner"], ln["supply"] if ln["supply"] == "-" else f"{ln['supply']:g} V",
                    ln["netlist"], fmt(ln["value"]) + (f" {ln['unit']}" if ln["value"] is not None else ""),
                    f"{'<=' if ln['sense'] == 'max' else '>='} {ln['limit']:g} {ln['unit']}",
                    fmt_margin(ln["margin"]), verdict_text(ln, True), ln["run"], ln["seed"],
                    ln.get("value_note", "")])
    summ = []
    r1rows = {r["row"]: r for r in r1["rows"]}
    for rid in spec["binding"]["rows"]:
        ok, txt = status[rid]
        summ.append([rid, r1rows[rid]["verdict"], "met" if ok else "**unmet**", txt])
    nr = not_run_256(spec, r1)
    nr_lines = []
    for rid in spec["binding"]["rows"]:
        groups = {}
        for corner, sup, netlist, vd, note in nr.get(rid, []):
            groups.setdefault((netlist if not str(netlist).startswith("sample") else "CI Monte Carlo samples",
                               sup, vd), []).append(corner if not str(netlist).startswith("sample") else netlist)
        for (netlist, sup, vd), what in sorted(groups.items(), key=str):
            if netlist == "CI Monte Carlo samples":
                what = [f"R1's lines for {len(what)} sample{'s' if len(what) != 1 else ''}: "
                        + ", ".join(str(w) for w in what)
                        + ("" if len(what) == ci_n else f"; the specification's set is {ci_n} samples")]
            note = ""
            if netlist == "extracted" and rid in xw["line_note"] and ind is not None \
                    and abs(sup - float(ind["supply_v"])) < 1e-9:
                note = f" ({xw['line_note'][rid]})"
            nr_lines.append(f"- {rid}, {netlist}, {sup:g} V ({', '.join(str(w) for w in what)}): {vd}{note}")
    area_txt = (f"{float(area['area_mm2']):.5f} mm2 (GDS bounding box, R4): **FAIL** against the {rows['area']['limit']:g} "
                f"mm2 row (over by {float(area['area_mm2']) / float(rows['area']['limit']) - 1:.0%})"
                if area is not None and not inside(area["area_mm2"], rows["area"]["limit"], rows["area"]["sense"])
                else (f"{float(area['area_mm2']):.5f} mm2 (R4)" if area is not None else
                      "**not read**: build/tree2/ladder256/results/area.json is absent in this checkout "
                      "(`make tree2-signoff` writes it)"))
    if pic:
        pic_txt = (f"![layout of ladder256](ladder256/layout.png)\n\nA {pic[0]} x {pic[1]} px copy ({pic[2] / 1024:.0f} kB) "
                   "of the picture `make picture` draws (build/tree2/ladder256/ladder256.png, 2400 px wide, with "
                   "the kit's layer colours; not committed: regenerate it there).")
    elif picture.is_file():
        pic_txt = ("The picture `make picture` draws is at build/tree2/ladder256/ladder256.png (not committed); "
                   f"no downscaled copy fits under {PICTURE_LIMIT_B // 1024} kB, so none is kept here.")
    else:
        pic_txt = ("Not drawn in this checkout: build/tree2/ladder256/ladder256.png is absent (`make picture` "
                   "draws it after `make tree2-signoff`).")
    worst_mc = {k: worst([x for _, _, x in mc_values(r3, k)], "max") for k in ("inl", "dnl")}
    met = [rid for rid in spec["binding"]["rows"] if status[rid][0]]
    status_txt = ("no binding row is met." if not met else
                  f"binding rows met: {', '.join(met)}; not met: "
                  f"{', '.join(r for r in spec['binding']['rows'] if r not in met) or 'none'}.")
    head = "\n".join([
        "# ladder256: datasheet of the 256-tap reference ladder (arch tree2)", "",
        f"Shared resistor-string reference ladder for a four-channel time-interleaved converter, {KIT}, "
        f"VDD {min(float(s) for s in spec['supplies_v']):g}..{max(float(s) for s in spec['supplies_v']):g} V, "
        f"{spec['temperature_c']} C. The chosen design (arch tree2: a two-level tree of sqrt(N) groups with "
        "one-hot decoders a channel, sizes from the sizing code). Written by `.venv/bin/python -m ladder.datasheet "
        f"--taps 256` (`make datasheet TAPS=256`) from the records and runs listed under Runs ({rn}); every figure "
        "names its run and seed.", "",
        f"**Status: {status_txt}** The figures of R1..R3"
        f"{(', R7 and ' + label_sd) if td is not None and label_sd else ' and R7' if td is not None else ''}"
        f"{(' and ' + label_sd) if label_sd and td is None else ''} come from runs made outside CI: they are "
        f"{RECORDED}{('; those of ' + label_ind + ' are taken from elsewhere') if label_ind else ''}. The area, {area_txt}.{xw['status']} The row-by-row status below is the project's unmet "
        "list's.",
    ])
    spec_sec = "\n".join([
        "## Specification table (256 taps, 1.08 V: the binding rows)", "",
        "Margin = limit - value for a max row (positive: inside). Verdict: the record's own word for its line "
        f"(R1), never counted as met ({RECORDED}). " + words["table"], "",
        md_table(("row", "corner", "supply", "netlist", "value", "limit", "margin", "verdict", "run", "seed", "note"), tbl),
        "", "Row status (row verdict of R1; met or unmet as the unmet list, `.venv/bin/python -m ladder.unmet "
            "--build build`, prints it):", "",
        md_table(("row", "R1 row verdict", "unmet list", "unmet list's line"), summ),
        "", "Lines of the specification's matrix at 256 taps that R1 holds as not run or failed and the table "
            "above does not show:", "",
        "\n".join(nr_lines)])
    if cmp["kind"] == "dcop":
        dc_why = (f"The tap DC bench through the trees (every address read at OUT0..3) holds no value at "
                  f"{DCOP_CORNER} in R1 ({failed_why(r1, spec, DCOP_CORNER)}), so this plot is the string's, read at "
                  "the ends through the trees; no DC current flows in a tree.")
        dc_cmp = (f"The record's figures at {DCOP_CORNER} (R2, the kickback bench's DC op of make tree2-256): INL "
                  f"{cmp['rec_inl']:.6g}, DNL {cmp['rec_dnl']:.6g} LSB, current {cmp['rec_current_ua']:.4f} uA; "
                  f"they agree within {max(cmp['di'], cmp['dd']):.2g} LSB (asked: {DCOP_TOL_LSB:g} LSB).")
    else:
        dc_why = (f"This plot is the string's DC op, read at the ends through the trees (no DC current flows in a "
                  f"tree); the table's DNL, INL and current at {DCOP_CORNER} are the levels the four channels "
                  "deliver at every address (R1, tap DC staircase), compared with this op below.")
        dc_cmp = (f"The record's figures at {DCOP_CORNER} (R1, the levels the four channels deliver, the worst over "
                  f"the channels; the tap DC staircase of make tree2-256): INL {cmp['rec_inl']:.6g}, DNL "
                  f"{cmp['rec_dnl']:.6g} LSB, current {cmp['rec_current_ua']:.4f} uA. The delivered levels and this "
                  f"op agree: their worst |INL| and |DNL| differ by {cmp['di']:.2g} and {cmp['dd']:.2g} LSB, "
                  f"inside the {cmp['tol_inl']:.2g} / {cmp['tol_dnl']:.2g} LSB that the second reader's worst "
                  f"difference at {DCOP_CORNER} ({cmp['eps_v'] * 1e6:.3g} uV between a delivered level and the "
                  f"string's DC tap, R7) allows (outside it the check fails); the current differs by "
                  f"{cmp['rec_current_ua'] - cur_ua:+.4g} uA ("
                  f"{(cmp['rec_current_ua'] / cur_ua - 1) * 100:+.2g} %; the staircase's figure is the largest "
                  "over the addresses, read at the holds' ends).")
    dcsec = "\n".join([
        "## INL and DNL against code", "",
        f"![INL and DNL against code](ladder256/inl_dnl_code.png)", "",
        f"The tap voltages of every code from one ngspice `op` (R6) of the schematic netlist "
        f"(`ladder256.sim.spice`, compiled with `--no-layout`) at {dc['corner']} ({dc.get('mos')} with "
        f"{dc.get('res')}), {dc['supply_v']:g} V, span {dc.get('vrefn_v'):g}..{dc.get('vrefp_v'):g} V, "
        f"{dc.get('temp_c')} C: the inner taps t1..t254 at the string's own nodes, the two ends at the OUTc of a "
        "channel addressed to them (each channel at the kickback bench's first address: "
        f"{', '.join(f'OUT{c} at tap {a}' for c, a in dc.get('addresses', {}).items())}), as the kickback bench's "
        "DC op reads them. " + xw["dc"] + dc_why, "",
        f"Worst |INL| {w_inl:.6g} LSB, worst |DNL| {w_dnl:.6g} LSB (LSB measured {measure.lsb(v) * 1e3:.6g} mV), "
        f"ladder current {cur_ua:.4f} uA. " + dc_cmp + " "
        f"The string's own nodes alone (the ends at the VREFN/VREFP ports): worst |INL| {ws_inl:.6g} LSB, worst "
        f"|DNL| {ws_dnl:.6g} LSB; the larger DNL of the first is the end steps, where the value is read at OUTc "
        "through a tree."])
    mcsec = "\n".join([
        "## Monte Carlo: INL and DNL", "",
        "![Monte Carlo histograms of INL and DNL](ladder256/mc_inl_dnl.png)", "",
        f"{r3['samples']} samples (R3; seeds {r3['seed']} + i) at {r3['corner']}, {float(r3['supply_v']):g} V, "
        "schematic, kit mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`): the worst |INL| and |DNL| of "
        f"each sample's string DC op. Worst over the samples: INL {worst_mc['inl']:.4g} LSB (limit "
        f"{rows['inl']['limit']:g}), DNL {worst_mc['dnl']:.4g} LSB (limit {rows['dnl']['limit']:g}). The "
        "specification's 500-sample run is not built."])
    ksec = "\n".join([
        "## Kickback at ss", "",
        "![kickback waveform at ss](ladder256/kickback_ss.png)", "",
        f"One run of the kickback bench (R5) at {KICK_CORNER}, {KICK_SUPPLY:g} V, schematic, the short event list "
        f"({len(krun['events'])} events, T = {tm['T'] * 1e9:.2f} ns, 0.5 pF a channel). The event that sets the "
        f"figure: event {ev['e']}, channel {ev['ch']} to tap {ev['tap']}, its capacitor precharged to "
        f"{'VREFP' if ev['pre'] == 1.0 else 'VREFN' if ev['pre'] == 0.0 else ev['pre']}. Plotted: that channel's "
        f"sampling-capacitor voltage and the string tap t{ev['tap']} against time, with the +-{tm['band_lsb']:g} "
        f"LSB band around the tap's DC value. Recovery (the project's measure, the later of the capacitor's and "
        f"every string tap's time into the band, staying there to the window's end): **{fig['recovery_ns']:.4f} "
        f"ns** (term {fig['term']}), limit {rows['recovery']['limit']:g} ns; the record's at ss (R1): "
        f"{rec_ss['value']:.4f} ns. The waveform file stays in build/ (not committed)."])
    psec = "\n".join(["## Layout", "", pic_txt, "", f"Area: {area_txt}."])
    nrsec = "\n".join([
        "## What was not run, and why", "",
    ] + xw["not_run"] + [
        "- 1.32 V at 256 taps (a stretch supply): `make tree2-256` ran --supplies 1.08 only.",
    ] + words["not_run"] + [
        mc_txt,
        "- The full kickback and c2c event lists at 256 taps (only the short lists ran).",
        "- Input thresholds (VIL/VIH) and input capacitance of the select pins, supply current of the decoders: "
        "not characterised by any bench.",
        "- Any temperature but 27 C (the specification names one).",
    ] + (["- The area: build/tree2/ladder256/results/area.json is absent in this checkout (not read)."]
         if area is None else []) + (["- The layout picture: not drawn in this checkout."] if not picture.is_file() else []))
    runsec = "\n".join(["## Runs", ""] + [f"- **{k}**: {t}" for k, t in runs])
    page = build_page(taps, [head, section_pins(d, spec, amap), section_map(d, amap, sp), section_span(d, sp),
                             spec_sec, mcsec, dcsec, ksec, psec, nrsec, runsec])
    return page, {"lines": lines, "status": status, "inl": w_inl, "dnl": w_dnl, "recovery_ns": fig["recovery_ns"],
                  "area": area, "picture": pic,
                  "said": (f"the DC op's at {DCOP_CORNER}; the record's at {DCOP_CORNER} ({cmp['kind']}): INL "
                           f"{cmp['rec_inl']:.4g}, DNL {cmp['rec_dnl']:.4g} LSB")}


# ---- other sizes: the flow's results ---------------------------------------------------------------

BENCH_OF_ROW = {"dnl": "tapdc", "inl": "tapdc", "current": "tapdc", "recovery": "kickback", "c2c": "c2c"}


def check_speccheck(sc, taps, spec, path):
    need(sc, ("taps", "lines", "rows"), path)
    if sc["taps"] != taps or not isinstance(sc["lines"], list):
        raise DatasheetError(f"garbled input: {path}: not a {taps}-tap speccheck with lines")
    rows = spec_rows(spec)
    for x in sc["lines"]:
        if not isinstance(x, dict) or x.get("row") not in rows or x.get("verdict") not in VERDICTS:
            raise DatasheetError(f"garbled input: {path}: line {str(x)[:80]}")
        if x.get("value") is not None and not _num(x["value"]):
            raise DatasheetError(f"garbled input: {path}: value {x['value']!r}")


def flow_run_name(x):
    b = BENCH_OF_ROW.get(x["row"])
    if b is None:
        return "ladder compile (area.json)"
    form = "schematic" if str(x["netlist"]).startswith("sample") else x["netlist"]
    s = f"_s{x['netlist'].split()[1]}" if str(x["netlist"]).startswith("sample") else ""
    return f"{b}_{form}_{x['corner']}_{x['supply_v']:g}{s}"


def rel(p, root):
    """A path as the page prints it: relative to the repository when under it."""
    try:
        return str(Path(p).resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(p)


def datasheet_flow(taps, root, build, outdir):
    root, build = Path(root), Path(build)
    spec = load_spec(root)
    out = build / f"ladder{taps}"
    shown = rel(out, root)
    res = out / "results"
    dj = load_json(out / "design.json", "the flow's compiled design")
    arch = dj.get("arch", "binary")
    try:
        sizes = {k: (tuple(v) if isinstance(v, list) else v) for k, v in dj["sizes"].items()}
        d = design.build(taps, arch, sizes)
    except (KeyError, TypeError, AttributeError, design.DesignError) as e:
        raise DatasheetError(f"garbled input: {out / 'design.json'}: {e}") from None
    sc = load_json(res / "speccheck.json", "the flow's specification table (make check)")
    check_speccheck(sc, taps, spec, res / "speccheck.json")
    bench = load_json(res / "bench.json", "the tap DC sweep (make bench)")
    kj = load_json(res / "kickback.json", "the kickback bench (make bench)")
    area = optional_json(res / "area.json", "the compiler's area")
    krun = kick_run(kj, KICK_CORNER, KICK_SUPPLY, res / "kickback.json")
    t, cs, outv, tap, ev = kick_trace(out, krun, taps)
    amap = address_map(d)
    check_binary(amap, d.bits)
    sp = spans(spec, taps)
    rows = spec_rows(spec)

    # INL/DNL against code: the tap DC sweep's run at tt, 1.08 V, schematic, every address at OUT0..3
    tr = [r for r in bench.get("runs", []) if isinstance(r, dict) and r.get("corner") == DCOP_CORNER
          and r.get("netlist") == "schematic" and _num(r.get("supply_v"))
          and abs(r["supply_v"] - DCOP_SUPPLY) < 1e-9]
    if len(tr) != 1 or tr[0].get("status") != "ok" or not isinstance(tr[0].get("taps_v"), dict):
        raise DatasheetError(f"missing input: {res / 'bench.json'}: no ok tapdc run at tt 1.08 V schematic")
    tr = tr[0]
    curves = []
    try:
        for c in range(design.NCH):
            vc = np.array(tr["taps_v"][f"OUT{c}"], dtype=float)
            if vc.shape != (taps,):
                raise ValueError(f"OUT{c}: {vc.shape}")
            i, dn = inl_dnl(vc)
            curves.append((f"OUT{c}", i, dn))
    except (KeyError, ValueError, TypeError) as e:
        raise DatasheetError(f"garbled input: {res / 'bench.json'}: {tr.get('name')}: {e}") from None
    w_inl = worst([np.max(np.abs(i)) for _, i, _ in curves], "max")
    w_dnl = worst([np.max(np.abs(dn)) for _, _, dn in curves], "max")
    fig_tr = tr.get("figures") or {}
    if not (_num(fig_tr.get("inl_lsb")) and abs(w_inl - fig_tr["inl_lsb"]) <= 1e-9
            and _num(fig_tr.get("dnl_lsb")) and abs(w_dnl - fig_tr["dnl_lsb"]) <= 1e-9):
        raise CheckFailed(f"{tr['name']}: INL {w_inl:.6g} / DNL {w_dnl:.6g} from its taps differ from its stored "
                          f"figures {fig_tr.get('inl_lsb')} / {fig_tr.get('dnl_lsb')}")
    samples = [x for x in sc["lines"] if str(x["netlist"]).startswith("sample") and x["row"] in ("inl", "dnl")]
    mc = {k: [x["value"] for x in samples if x["row"] == k and x["value"] is not None] for k in ("inl", "dnl")}
    img = Path(outdir) / f"ladder{taps}"
    img.mkdir(parents=True, exist_ok=True)
    seeds = sorted({x.get("seed") for x in samples if x.get("seed") is not None})
    if mc["inl"] and mc["dnl"]:
        plot_mc(img / "mc_inl_dnl.png", mc["inl"], mc["dnl"], {k: float(rows[k]["limit"]) for k in ("inl", "dnl")},
                f"ladder{taps} ({d.arch}): {len(mc['inl'])} Monte Carlo samples of the tap DC sweep, seeds "
                f"{', '.join(str(s) for s in seeds)}")
    plot_inl_dnl(img / "inl_dnl_code.png", curves,
                 f"ladder{taps} ({d.arch}), tap DC sweep {tr['name']} (every address at OUT0..3), nominal")
    tm = kickback.timing(spec)
    fig = krun["figures"]
    vdc = float(krun["dc_taps_v"][ev["tap"]])
    plot_kickback(img / "kickback_ss.png", t, cs, outv, tap, ev, vdc, float(krun["lsb_v"]), tm["band_lsb"],
                  fig["recovery_ns"], tm["T"],
                  f"ladder{taps} ({d.arch}), kickback {krun['name']}: event {ev['e']} (channel {ev['ch']} to "
                  f"tap {ev['tap']})")
    pic = out / f"ladder{taps}.png"
    tbl = []
    for x in sc["lines"]:
        sup = "-" if x.get("supply_v") is None else f"{x['supply_v']:g} V"
        tbl.append([x["row"], x["corner"], sup, x["netlist"],
                    ("> " if x.get("recovered") is False else "") + fmt(x.get("value"))
                    + (f" {x['unit']}" if x.get("value") is not None else ""),
                    f"{'<=' if x['sense'] == 'max' else '>='} {x['limit']:g} {x['unit']}",
                    fmt_margin(margin(x.get("value"), x["limit"], x["sense"])), x["verdict"], x["cls"],
                    flow_run_name(x), "none" if x.get("seed") is None else str(x["seed"]),
                    str(x.get("note", ""))[:90]])
    forms = sorted(k for k, v in (bench.get("netlists") or {}).items() if isinstance(v, dict) and v.get("status") == "ok")
    head = "\n".join([
        f"# ladder{taps}: datasheet of the {taps}-tap reference ladder (arch {d.arch})", "",
        f"{KIT}, VDD {min(float(s) for s in spec['supplies_v']):g}..{max(float(s) for s in spec['supplies_v']):g} V, "
        f"{spec['temperature_c']} C. Written by `.venv/bin/python -m ladder.datasheet --taps {taps}` from the flow's "
        f"results in {shown} (`make TAPS={taps} check`: `ladder.benchrun --out {shown}` on "
        f"the {' and '.join(forms) or 'no'} netlist(s), then `ladder.speccheck`). At {taps} taps every row is "
        "stretch: measured and printed, gating nothing. This page is regenerated by the flow, not committed."])
    spec_sec = "\n".join([
        f"## Specification table ({taps} taps)", "",
        "Margin = limit - value for a max row (positive: inside). Verdict: the flow's speccheck. Run: the "
        f"benchrun run folder ({shown}/runs/<run>); seed: `.option seed` of a Monte Carlo sample.", "",
        md_table(("row", "corner", "supply", "netlist", "value", "limit", "margin", "verdict", "class", "run",
                  "seed", "note"), tbl)])
    mcsec = "\n".join(["## Monte Carlo: INL and DNL", "",
                       "![Monte Carlo histograms](" + f"ladder{taps}/mc_inl_dnl.png)" if mc["inl"] else
                       "No Monte Carlo sample in the speccheck (not run).", "",
                       f"Samples: {len(mc['inl'])} (seeds {', '.join(str(s) for s in seeds) or '-'}), tt, 1.08 V, "
                       "schematic, the tap DC sweep of each sample." if mc["inl"] else ""])
    dcsec = "\n".join(["## INL and DNL against code", "", f"![INL and DNL](ladder{taps}/inl_dnl_code.png)", "",
                       f"Tap DC sweep run {tr['name']} (seed none): every address read at OUT0..3. Worst |INL| "
                       f"{w_inl:.4g} LSB, worst |DNL| {w_dnl:.4g} LSB (equal to the run's stored figures)."])
    ksec = "\n".join(["## Kickback at ss", "", f"![kickback](ladder{taps}/kickback_ss.png)", "",
                      f"Run {krun['name']} (seed none): recovery {fig['recovery_ns']:.4f} ns (event {ev['e']}, "
                      f"channel {ev['ch']} to tap {ev['tap']}, term {fig['term']}); band +-{tm['band_lsb']:g} LSB."])
    atxt = (f"{float(area['area_mm2']):.5f} mm2 ({area.get('source')})" if area and _num(area.get("area_mm2"))
            else "not read: area.json absent")
    psec = "\n".join(["## Layout", "",
                      (f"Picture: {rel(pic, root)} (not committed)." if pic.is_file()
                       else f"No picture drawn for ladder{taps} ({rel(pic, root)} absent)."),
                      "", f"Area: {atxt}."])
    groups = {}
    for x in sc["lines"]:
        if x["verdict"] == "NOT RUN":
            sup = "-" if x.get("supply_v") is None else f"{x['supply_v']:g} V"
            g = groups.setdefault((x["netlist"], str(x.get("note", ""))), [set(), set(), set()])
            g[0].add(x["row"]), g[1].add(x["corner"]), g[2].add(sup)
    nrsec = "\n".join(["## What was not run, and why", ""] +
                      [f"- {netlist}: rows {', '.join(sorted(g[0]))}; corners {', '.join(sorted(g[1]))}; "
                       f"supplies {', '.join(sorted(g[2]))}: NOT RUN ({note})" for (netlist, note), g in sorted(groups.items())]
                      + ["- Input thresholds (VIL/VIH) and input capacitance of the select pins: not characterised."])
    page = build_page(taps, [head, section_pins(d, spec, amap), section_map(d, amap, sp), section_span(d, sp),
                             spec_sec, mcsec, dcsec, ksec, psec, nrsec])
    return page, {"inl": w_inl, "dnl": w_dnl, "recovery_ns": fig["recovery_ns"]}


# ---- command line ---------------------------------------------------------------------------------

def write(taps, root=ROOT, build=None, outdir=None, run_dc=False):
    root = Path(root)
    build = Path(build) if build else root / "build"
    outdir = Path(outdir) if outdir else root / "datasheet"
    if taps == 256:
        page, info = datasheet_256(root, build, outdir, run_dc)
    else:
        page, info = datasheet_flow(taps, root, build, outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"ladder{taps}.md"
    path.write_text(page)
    return path, info


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m ladder.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("--taps", required=True, help="16, 64 or 256")
    ap.add_argument("--root", default=str(ROOT), help="the repository (spec/, reports/)")
    ap.add_argument("--build", help="build folder (default <root>/build)")
    ap.add_argument("--out", help="where the page and its plots go (default <root>/datasheet)")
    ap.add_argument("--run-dc-op", action="store_true",
                    help="256 taps: run the DC op of build/datasheet/ladder256 first (ngspice, a minute or so)")
    a = ap.parse_args(argv)
    try:
        taps = design.check_taps(a.taps)
        path, info = write(taps, a.root, a.build, a.out, a.run_dc_op)
    except (DatasheetError, design.DesignError) as e:
        print(f"datasheet: error: {e}", file=sys.stderr)
        return 2
    except CheckFailed as e:
        print(f"datasheet: check failed: {e}", file=sys.stderr)
        return 1
    except (benchrun.BenchError, kickback.KickbackError, OSError) as e:   # a run or file the page needs
        print(f"datasheet: error: {type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}", file=sys.stderr)
        return 2
    print(f"datasheet: wrote {path} (INL {info['inl']:.4g} LSB, DNL {info['dnl']:.4g} LSB"
          + (f", {info['said']}" if info.get("said") else "") + f"; recovery at ss {info['recovery_ns']:.4f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
