"""Parasitic extraction of the ladder with Magic (signoff/pex.tcl), post-processed and checked.

    python3 -m ladder.pex --out build/ladder16 --top ladder16
        [--gds <out>/<top>.gds] [--schematic <out>/<top>.sim.spice]
        [--no-compare] [--stim PORT=V ...] [--load PORT=OHM ...] [--timeout S]

One run folder, <out>/pex/ (wiped first):
  magic.log, the .ext files, schematic.spice (the ports and devices checked against),
  <top>.magic.spice (Magic's netlist as written), <top>.pex.spice (the netlist the benches use),
  compare/ (the DC check decks and logs), summary.json (also copied to <out>/results/pex.json).

Post-processing of Magic's netlist:
  * the `.subckt <top>` line gets exactly the schematic's ports in the schematic's order (a port
    missing from, or extra in, the layout fails);
  * rppd calls get `b=0` (the kit model's bend count; Magic writes only w and l) and, unless
    --rppd-postsim 0, `postsim=1` (the model's post-layout mode: it then leaves out the head
    contact resistance and head parasitics that the extraction already holds);
  * capacitors on floating nodes (nodes that only capacitors touch: the rppd body regions that
    Magic extracts but does not connect to the device call) are dropped and counted: the rppd
    model carries its own body capacitance, and a node with no DC path stops ngspice's plain op;
  * zero-valued capacitors are dropped and counted; Magic's `$ **FLOATING` comments removed.

Checks (any failure: summary.json with ok=false and the reasons, exit status 1; a check that
cannot run fails):
  Magic's exit status is 0 and its log holds PEX_TCL_DONE, no PEX_TCL_ERROR and no "shorted";
  the netlist exists and defines only `.subckt <top>` (no `.subckt rppd`/`nmos`/`pmos`/kit model
  shadowing the kit's models); header = schematic ports in order; device count by model, and the
  multiset of (model, w, l), equal the schematic's; at least one parasitic R and one C;
  a DC operating point of the extracted netlist agrees with the schematic's (ngspice, kit
  models, mos_tt/res_typ): output voltages within --tol-mv, source currents within --tol-pct.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from .netlister import wrap_lines as wrap

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "signoff" / "pex.tcl"
KIT = "ihp-sg13g2"

# Kit device subcircuits the netlists call, and cell names that must never be defined as
# subcircuits in the extracted netlist (they would shadow the kit's models).
KIT_MODELS = ("rppd", "rsil", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
              "sg13_hv_pmos", "cap_cmim")
SHADOW_NAMES = ("rppd", "nmos", "pmos", "ptap1", "ntap1") + KIT_MODELS

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class PexError(RuntimeError):
    pass


# ---- SPICE text ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with `+` continuations joined; comment and blank lines kept as they are."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] = out[-1].rstrip() + " " + s[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def strip_inline_comment(line):
    """Drop a `$ ...` or `; ...` inline comment (ngspice's), keep the rest."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def spice_value(tok):
    """A SPICE number with an optional scale suffix (1.5f, 2u, 3meg, 0.1e-12) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok.strip())
    if not m:
        raise PexError(f"not a SPICE number: {tok!r}")
    v, suf = float(m.group(1)), m.group(2).lower()
    if not suf:
        return v
    for s in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(s):
            return v * SUFFIX[s]
    return v   # a unit alone (e.g. "F", "ohm") scales nothing


def subckt_ports(text, cell):
    """Ports of `.subckt <cell>` in order (parameters dropped), or None if it is not defined."""
    for line in logical_lines(text):
        w = strip_inline_comment(line).split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [x for x in w[2:] if "=" not in x]
    return None


def subckt_names(text):
    return [w[1] for w in (strip_inline_comment(l).split() for l in logical_lines(text))
            if len(w) >= 2 and w[0].lower() == ".subckt"]


def device_of(line):
    """(model, params dict) if the line is a kit device, else None.

    X-calls (simulation form, Magic): `X.. nodes.. model k=v..`; LVS form: `M.. d g s b model ..`,
    `R.. a b bn model ..` (an R line whose 5th word is a name; a parasitic R has a number there
    or only four words)."""
    w = strip_inline_comment(line).split()
    if not w:
        return None
    c = w[0][0].upper()
    pos = [x for x in w[1:] if "=" not in x]
    params = {}
    for x in w[1:]:
        if "=" in x:
            k, v = x.split("=", 1)
            params[k.lower()] = v
    if c == "X" and pos:
        return pos[-1], params
    if c == "M" and len(pos) >= 5:
        return pos[4], params
    if c == "R" and len(pos) >= 4 and pos[3] in KIT_MODELS:
        return pos[3], params
    return None


def devices(text, cell):
    """[(model, params)] of the kit devices inside `.subckt <cell>` (whole text if no subckt)."""
    inside = subckt_ports(text, cell) is None
    out = []
    for line in logical_lines(text):
        w = strip_inline_comment(line).split()
        if not w:
            continue
        k = w[0].lower()
        if k == ".subckt":
            inside = len(w) >= 2 and w[1].lower() == cell.lower()
            continue
        if k == ".ends":
            inside = False
            continue
        if inside and not line.lstrip().startswith("*"):
            d = device_of(line)
            if d:
                out.append(d)
    return out


def mult(params):
    """A device line's multiplicity (m=, default 1): a segment of m parallel fingers is m devices
    once drawn (Magic extracts each finger)."""
    if "m" not in params:
        return 1
    v = spice_value(params["m"])
    if v != int(v) or v < 1:
        raise PexError(f"device multiplicity m={params['m']}: not a whole number >= 1")
    return int(v)


def count_devices(text, cell):
    c = Counter()
    for m, p in devices(text, cell):
        c[m] += mult(p)
    return dict(c)


def size_key(model, params):
    """(model, w in nm, l in nm): rounded to 1 nm so 1u, 1.0u and 1e-6 compare equal."""
    def nm(k):
        if k not in params:
            return None
        return round(spice_value(params[k]) * 1e9)
    return (model, nm("w"), nm("l"))


def size_hist(text, cell):
    c = Counter()
    for m, p in devices(text, cell):
        c[size_key(m, p)] += mult(p)
    return c


# ---- post-processing -------------------------------------------------------------------------

def postprocess(raw, top, ports, rppd_postsim=1):
    """Magic's netlist -> (netlist for the benches, stats). Raises PexError on a port problem.

    rppd_postsim=1 adds `postsim=1` to each rppd call: the kit model's post-layout mode, which
    leaves out of the model the head contact resistance (4.5 ohm*um / w) and the head parasitic
    area/perimeter that the extraction itself supplies (Magic writes the contact resistance as
    an R in the terminal net). 0 leaves the model in its schematic mode."""
    lines = logical_lines(raw)
    names = subckt_names(raw)
    if top.lower() not in [n.lower() for n in names]:
        raise PexError(f"Magic's netlist defines no .subckt {top} (it defines {names or 'none'})")
    others = [n for n in names if n.lower() != top.lower()]
    shadow = [n for n in others if n.lower() in SHADOW_NAMES or n.lower().startswith("sg13_")]
    if shadow:
        raise PexError(f"Magic's netlist defines .subckt {', '.join(shadow)}: it would shadow the "
                       f"kit's model (flatten the kit's PCell cells on read: gds flatglob)")
    if others:
        raise PexError(f"Magic's netlist defines subcircuits other than {top}: {others} "
                       f"(the extraction must be flat)")
    got = subckt_ports(raw, top)
    missing = [p for p in ports if p not in got]
    extra = [p for p in got if p not in ports]
    if missing or extra:
        msg = []
        if missing:
            msg.append(f"schematic port(s) missing from the extracted .subckt {top}: {missing}")
        if extra:
            msg.append(f"extracted .subckt {top} has port(s) the schematic lacks: {extra}")
        raise PexError("; ".join(msg))
    if len(set(got)) != len(got):
        raise PexError(f"extracted .subckt {top} lists a port twice: {got}")

    # nodes touched by anything but a capacitor: a node touched only by capacitors floats
    body, caps = [], []
    dc_nodes = set(ports)
    inside = False
    for line in lines:
        s = strip_inline_comment(line)
        w = s.split()
        if not w or line.lstrip().startswith("*"):
            continue
        k = w[0].lower()
        if k == ".subckt":
            inside = True
            continue
        if k == ".ends":
            inside = False
            continue
        if not inside or k.startswith("."):
            continue
        c = w[0][0].upper()
        if c == "C":
            if len(w) < 4:
                raise PexError(f"capacitor line not understood: {line!r}")
            caps.append((w[0], w[1], w[2], spice_value(w[3])))
            body.append(("C", len(caps) - 1))
            continue
        if c == "X":
            nodes = [x for x in w[1:] if "=" not in x][:-1]
        elif c == "R":
            nodes = w[1:3]
        else:
            nodes = [x for x in w[1:] if "=" not in x][:4]
        dc_nodes.update(nodes)
        body.append(("L", s))

    out = [f"* {top}: extracted by Magic (signoff/pex.tcl), post-processed by ladder.pex",
           "* devices: X-calls of the kit subcircuits; R: extresist; C: to substrate + coupling"]
    out += wrap([".subckt", top] + list(ports))
    st = dict(devices=Counter(), n_r=0, n_c=0, c_total_f=0.0, c_dropped_floating=0,
              c_dropped_floating_f=0.0, c_dropped_zero=0, floating_nodes=[], r_total_ohm=0.0)
    floating = set()
    for kind, item in body:
        if kind == "C":
            name, a, b, v = caps[item]
            fl = [n for n in (a, b) if n not in dc_nodes]
            if fl:
                floating.update(fl)
                st["c_dropped_floating"] += 1
                st["c_dropped_floating_f"] += v
                continue
            if v == 0.0:
                st["c_dropped_zero"] += 1
                continue
            st["n_c"] += 1
            st["c_total_f"] += v
            out.append(f"{name} {a} {b} {v:.6g}")
            continue
        s = item
        c = s[0].upper()
        if c == "X":
            model, params = device_of(s)
            st["devices"][model] += 1
            if model == "rppd":
                if "b" not in params:
                    s += " b=0"
                if rppd_postsim and "postsim" not in params:
                    s += " postsim=1"
        elif c == "R":
            w = s.split()
            st["n_r"] += 1
            st["r_total_ohm"] += spice_value(w[3])
        out.extend(wrap(s.split()))
    out.append(f".ends {top}")
    st["devices"] = dict(st["devices"])
    st["floating_nodes"] = sorted(floating)
    return "\n".join(out) + "\n", st


RES_BODY_TYPES = ("pres", "nres", "xres")


def ext_node_types(ext_text):
    """{node name: Magic layer type} from the `node` lines of a .ext file."""
    out = {}
    for m in re.finditer(r'^node\s+"([^"]+)"\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)', ext_text, re.M):
        out[m.group(1)] = m.group(2)
    return out


def floating_not_bodies(floating, ext_text):
    """The floating nodes that are not resistor bodies (rppd & co.) in Magic's .ext."""
    types = ext_node_types(ext_text)
    return [n for n in floating if types.get(n) not in RES_BODY_TYPES]


def check_log(log, rc):
    """Failures read from Magic's exit status and log."""
    bad = []
    if rc != 0:
        bad.append(f"Magic exited with status {rc}" + (" (crashed)" if rc < 0 or rc > 128 else ""))
    for m in re.finditer(r"PEX_TCL_ERROR: (.*)", log):
        bad.append(f"pex.tcl: {m.group(1).strip()}")
    shorted = [l.strip() for l in log.splitlines() if "shorted" in l.lower()]
    if shorted:
        bad.append("Magic reports shorted ports: " + " | ".join(shorted[:10]))
    if "PEX_TCL_DONE" not in log:
        bad.append("Magic's log has no PEX_TCL_DONE: the extraction script did not finish")
    return bad


def check_netlist(text, top, sch_text):
    """Failures from comparing the post-processed netlist with the schematic."""
    bad = []
    ports = subckt_ports(sch_text, top)
    if ports is None:
        return [f"schematic has no .subckt {top}"]
    got = subckt_ports(text, top)
    if got is None:
        return [f"extracted netlist has no .subckt {top}"]
    if got != ports:
        bad.append(f"extracted .subckt {top} ports {got} differ from the schematic's {ports}")
    names = subckt_names(text)
    shadow = [n for n in names if n.lower() != top.lower()]
    if shadow:
        bad.append(f"extracted netlist defines .subckt {shadow} besides {top} "
                   f"(a kit model would be shadowed)")
    ce, cs = count_devices(text, top), count_devices(sch_text, top)
    if not cs:
        bad.append("schematic has no kit devices: nothing to compare with")
    for m in sorted(set(ce) | set(cs)):
        if ce.get(m, 0) != cs.get(m, 0):
            bad.append(f"device count {m}: extracted {ce.get(m, 0)}, schematic {cs.get(m, 0)}")
    if ce == cs:
        he, hs = size_hist(text, top), size_hist(sch_text, top)
        if he != hs:
            diff = sorted(set(he) | set(hs), key=str)
            d = [f"{k}: extracted {he.get(k, 0)}, schematic {hs.get(k, 0)}"
                 for k in diff if he.get(k, 0) != hs.get(k, 0)]
            bad.append("device sizes differ (model, w nm, l nm): " + "; ".join(d[:10]))
    for line in logical_lines(text):
        w = strip_inline_comment(line).split()
        if w and w[0][0].upper() == "X":
            d = device_of(line)
            if d and d[0] == "rppd" and d[1].get("b") not in ("0",):
                bad.append(f"rppd call without b=0: {line.strip()}")
                break
    nr = sum(1 for l in logical_lines(text) if l[:1].upper() == "R" and device_of(l) is None)
    nc = sum(1 for l in logical_lines(text) if l[:1].upper() == "C")
    if nr < 1:
        bad.append("no parasitic resistor in the extracted netlist")
    if nc < 1:
        bad.append("no parasitic capacitor in the extracted netlist")
    return bad


# ---- schematic -------------------------------------------------------------------------------

def schematic_text(out, top, given):
    """(text, where from) of the schematic netlist to check against."""
    if given:
        p = Path(given)
        if not p.is_file():
            raise PexError(f"schematic netlist not found: {p}")
        return p.read_text(), str(p)
    p = out / f"{top}.sim.spice"
    if p.is_file():
        return p.read_text(), str(p)
    m = re.fullmatch(r"ladder(\d+)", top)
    if not m:
        raise PexError(f"no schematic: give --schematic (no {p}, and {top} is not ladder<N>)")
    from . import design, netlister
    return netlister.sim(design.build(int(m.group(1)))), "ladder.netlister.sim(design.build(%s))" % m.group(1)


# ---- DC comparison ---------------------------------------------------------------------------

def ladder_stimulus(ports, supply):
    """Four instances; channel c of instance k set to code (4k+c)*(N-1)/15: for 16 taps every
    code once. Returns (instances [dict port -> volts], loads {})."""
    sel = [p for p in ports if re.fullmatch(r"SEL\d+_\d+", p)]
    bits = 1 + max(int(p.split("_")[1]) for p in sel)
    taps = 1 << bits
    chans = sorted({int(p[3:].split("_")[0]) for p in sel})
    insts = []
    for k in range(4):
        v = {"VREFP": supply, "VREFN": 0.0, "VDD": supply, "VSS": 0.0}
        for c in chans:
            code = (4 * k + c) * (taps - 1) // 15
            for b in range(bits):
                v[f"SEL{c}_{b}"] = supply if (code >> b) & 1 else 0.0
        insts.append(v)
    return insts


def deck(netlist_name, top, ports, insts, loads, corner=("mos_tt", "res_typ")):
    # KLU: the extracted netlist's op is 15x faster than with the default Sparse 1.3 solver
    # (ladder64: 14 s against 208 s of analysis), same values to 1e-10 V
    lines = [f"* ladder.pex DC comparison: {netlist_name}",
             f".lib cornerMOSlv.lib {corner[0]}", f".lib cornerRES.lib {corner[1]}",
             ".option klu", f".include {netlist_name}"]
    meas_v, meas_i = [], []
    for k, drive in enumerate(insts):
        nodes = [f"i{k}_{p}" for p in ports]
        lines += wrap([f"X{k}"] + nodes + [top])
        for p in ports:
            if p in drive:
                lines.append(f"V{k}_{p} i{k}_{p} 0 DC {drive[p]}")
                meas_i.append(f"V{k}_{p}")
            else:
                meas_v.append(f"i{k}_{p}")
                if p in loads:
                    lines.append(f"RL{k}_{p} i{k}_{p} 0 {loads[p]}")
    lines += [".control", "op"]
    lines += [f"echo PEXV {n} $&v({n})" for n in meas_v]
    lines += [f"echo PEXI {n} $&{n}#branch" for n in meas_i]
    lines += ["echo PEX_OP_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, timeout):
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (folder / (deck_name + ".log")).write_text(log)
    if p.returncode != 0 or "PEX_OP_DONE" not in log:
        raise PexError(f"ngspice failed on {deck_name} (status {p.returncode}); see {folder / (deck_name + '.log')}")
    vals = {}
    for m in re.finditer(r"^PEX([VI]) (\S+) (\S+)\s*$", log, re.M):
        try:
            vals[(m.group(1), m.group(2).lower())] = float(m.group(3))
        except ValueError:
            raise PexError(f"ngspice printed an unparsable value in {deck_name}: {m.group(0)!r}")
    notes = [l.strip() for l in log.splitlines()
             if re.search(r"gmin stepping failed|source stepping failed|singular matrix|"
                          r"timestep too small|error", l, re.I)]
    return vals, notes, time.time() - t0


def compare(run, top, sch_text, pex_text, ports, insts, loads, tol_mv, tol_pct, timeout):
    folder = run / "compare"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PexError("PDK_ROOT is not set: cannot find the kit's ngspice set-up")
    init = Path(pdk) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise PexError(f"kit .spiceinit not found: {init}")
    if not shutil.which("ngspice"):
        raise PexError("ngspice not found on PATH")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "schematic.spice").write_text(sch_text)
    (folder / f"{top}.pex.spice").write_text(pex_text)
    res = {}
    for form, name in (("schematic", "schematic.spice"), ("extracted", f"{top}.pex.spice")):
        (folder / f"tb_{form}.sp").write_text(deck(name, top, ports, insts, loads))
        vals, notes, dt = run_ngspice(folder, f"tb_{form}.sp", timeout)
        res[form] = dict(vals=vals, notes=notes, seconds=round(dt, 3))
    s, e = res["schematic"]["vals"], res["extracted"]["vals"]
    judged, bad = judge_dc(s, e, tol_mv, tol_pct)
    out = dict(corner="mos_tt/res_typ", instances=len(insts), loads=loads, **judged,
               seconds={k: v["seconds"] for k, v in res.items()},
               ngspice_notes={k: v["notes"][:10] for k, v in res.items()})
    return out, bad


def judge_dc(s, e, tol_mv, tol_pct):
    """The DC comparison's verdict on the two runs' values ({(kind "V"|"I", name): value} for
    the schematic s and the extracted e): (figures dict, failures). Voltages fail past tol_mv
    (mV); currents of at least 1 uA in the schematic fail past tol_pct (%); the worst node is the
    one of greatest |difference|. Raises PexError if the runs measured different things or
    nothing."""
    if set(s) != set(e) or not s:
        raise PexError(f"the two DC runs measured different things: {sorted(set(s) ^ set(e))}")
    odd = sorted(k for k in s if not (math.isfinite(s[k]) and math.isfinite(e[k])))
    if odd:   # a NaN compares false with any limit: it would pass
        raise PexError(f"DC: non-finite value(s) measured: "
                       + ", ".join(f"{t} {n} (schematic {s[(t, n)]}, extracted {e[(t, n)]})"
                                   for t, n in odd[:10]))
    dv = {n: (e[(t, n)] - s[(t, n)]) for t, n in s if t == "V"}
    # currents compared in percent: those of at least 1 uA (the reference currents); supply,
    # select and bulk currents are leakage, whose extracted junction areas legitimately change
    di = {}
    for t, n in s:
        if t == "I" and abs(s[(t, n)]) >= 1e-6:
            di[n] = 100.0 * (e[(t, n)] - s[(t, n)]) / s[(t, n)]
    worst_v = max(dv, key=lambda n: abs(dv[n])) if dv else None
    worst_i = max(di, key=lambda n: abs(di[n])) if di else None
    out = dict(
        n_voltages=len(dv), n_currents=len(di),
        max_abs_dv_mv=round(1e3 * abs(dv[worst_v]), 4) if dv else None, worst_v_node=worst_v,
        max_abs_di_pct=round(abs(di[worst_i]), 4) if di else None, worst_i_source=worst_i,
        tol_mv=tol_mv, tol_pct=tol_pct,
        values=[dict(kind=t, name=n, schematic=s[(t, n)], extracted=e[(t, n)]) for t, n in sorted(s)],
    )
    bad = []
    if dv and abs(dv[worst_v]) * 1e3 > tol_mv:
        bad.append(f"DC: {worst_v} differs by {1e3 * dv[worst_v]:.3f} mV (limit {tol_mv} mV)")
    if di and abs(di[worst_i]) > tol_pct:
        bad.append(f"DC: current of {worst_i} differs by {di[worst_i]:.3f} % (limit {tol_pct} %)")
    if not dv and not di:
        bad.append("DC: nothing measured")
    return out, bad


# ---- the step --------------------------------------------------------------------------------

def run_magic(run, gds, top, ports_file, timeout):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PexError("PDK_ROOT is not set")
    rc_file = Path(pdk) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc_file.is_file():
        raise PexError(f"kit magicrc not found: {rc_file}")
    magic = shutil.which("magic")
    if not magic:
        raise PexError("magic not found on PATH")
    if not TCL.is_file():
        raise PexError(f"extraction script missing: {TCL}")
    env = dict(os.environ, PEX_GDS=str(gds), PEX_TOP=top, PEX_OUT=str(run),
               PEX_PORTS=str(ports_file), PEX_FLATTEN="1")
    t0 = time.time()
    try:
        p = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), str(TCL)],
                           cwd=run, env=env, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
        rc, log = p.returncode, p.stdout + p.stderr
    except subprocess.TimeoutExpired as e:
        rc = None
        log = ((e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or ""))
        log += f"\nPEX_TCL_ERROR: Magic timed out after {timeout} s\n"
    dt = time.time() - t0
    (run / "magic.log").write_text(log)
    version = ""
    m = re.search(r"Magic (\d+\.\d+) revision (\d+)", log)
    if m:
        version = f"{m.group(1)}.{m.group(2)}"
    return (rc if rc is not None else -1), log, dt, version


def parse_kv(items, what):
    d = {}
    for it in items or []:
        if "=" not in it:
            raise PexError(f"{what} {it!r}: give PORT=VALUE")
        k, v = it.split("=", 1)
        d[k] = spice_value(v) if what == "--stim" else v
    return d


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="build folder of the cell, e.g. build/ladder16")
    ap.add_argument("--top", required=True, help="top cell, e.g. ladder16")
    ap.add_argument("--gds", help="GDS (default <out>/<top>.gds)")
    ap.add_argument("--schematic", help="schematic netlist holding .subckt <top> "
                    "(default <out>/<top>.sim.spice, else ladder.netlister for ladder<N>)")
    ap.add_argument("--timeout", type=float, default=3600.0, help="Magic time limit, s")
    ap.add_argument("--no-compare", action="store_true", help="skip the DC comparison")
    ap.add_argument("--supply", type=float, default=1.08, help="ladder DC check supply, V")
    ap.add_argument("--stim", nargs="*", help="DC check drive PORT=V (default: the ladder's)")
    ap.add_argument("--load", nargs="*", help="DC check load resistor PORT=OHM to ground")
    ap.add_argument("--tol-mv", type=float, default=5.0, help="DC check voltage limit, mV")
    ap.add_argument("--tol-pct", type=float, default=2.0, help="DC check current limit, %%")
    ap.add_argument("--rppd-postsim", type=int, choices=(0, 1), default=1,
                    help="add postsim=1 to rppd calls (the kit model's post-layout mode)")
    ap.add_argument("--json", help="copy of summary.json (default <out>/results/pex.json)")
    a = ap.parse_args(argv)

    out = Path(a.out)
    run = out / "pex"
    t_start = time.time()
    summary = dict(ok=False, top=a.top, run_dir=str(run), failures=[], checks={})
    fails = summary["failures"]
    try:
        gds = Path(a.gds) if a.gds else out / f"{a.top}.gds"
        summary["gds"] = str(gds)
        if not gds.is_file():
            raise PexError(f"GDS not found: {gds}")
        sch, sch_from = schematic_text(out, a.top, a.schematic)
        summary["schematic"] = sch_from
        ports = subckt_ports(sch, a.top)
        if not ports:
            raise PexError(f"schematic ({sch_from}) has no .subckt {a.top} with ports")
        summary["ports"] = ports
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        (run / "schematic.spice").write_text(sch)

        rc, log, dt, ver = run_magic(run.resolve(), gds.resolve(), a.top,
                                     (run / "schematic.spice").resolve(), a.timeout)
        summary.update(magic_rc=rc, magic_seconds=round(dt, 2), magic_version=ver,
                       magic_feedback=re.findall(r"^Feedback #\d+: (.*)$", log, re.M)[:50])
        bad = check_log(log, rc)
        summary["checks"]["magic"] = not bad
        fails += bad
        raw_p = run / f"{a.top}.pex.spice"
        if not raw_p.is_file():
            fails.append(f"Magic wrote no netlist {raw_p}")
            raise PexError("no netlist")
        raw = raw_p.read_text()
        (run / f"{a.top}.magic.spice").write_text(raw)
        raw_p.unlink()   # a netlist that did not pass post-processing is never left for the benches
        text, st = postprocess(raw, a.top, ports, a.rppd_postsim)
        summary["rppd_postsim"] = a.rppd_postsim
        bad = check_netlist(text, a.top, sch)
        summary["checks"]["netlist"] = not bad
        fails += bad
        sch_counts = count_devices(sch, a.top)
        summary.update(
            netlist=str(raw_p),
            devices=st["devices"], devices_schematic=sch_counts,
            n_devices=sum(st["devices"].values()),
            n_r=st["n_r"], n_c=st["n_c"],
            c_total_ff=round(st["c_total_f"] * 1e15, 4),
            c_dropped_floating=st["c_dropped_floating"],
            c_dropped_floating_ff=round(st["c_dropped_floating_f"] * 1e15, 4),
            c_dropped_zero=st["c_dropped_zero"],
            floating_nodes=st["floating_nodes"][:50], n_floating_nodes=len(st["floating_nodes"]),
            r_sum_ohm=round(st["r_total_ohm"], 3),
        )
        ext_p = run / f"{a.top}.ext"
        odd = floating_not_bodies(st["floating_nodes"], ext_p.read_text() if ext_p.is_file() else "")
        summary["floating_not_resistor_body"] = odd[:50]
        if odd:
            print(f"  warning: {len(odd)} floating node(s) are not resistor bodies (their C was "
                  f"dropped): {odd[:10]}", file=sys.stderr)
        if not fails:
            raw_p.write_text(text)
        if not fails and not a.no_compare:
            if a.stim:
                insts, loads = [parse_kv(a.stim, "--stim")], parse_kv(a.load, "--load")
            elif re.fullmatch(r"ladder\d+", a.top):
                insts, loads = ladder_stimulus(ports, a.supply), parse_kv(a.load, "--load")
            else:
                raise PexError("DC check: give --stim PORT=V ... (or --no-compare) for a cell "
                               "that is not a ladder")
            cmp_, bad = compare(run, a.top, sch, text, ports, insts, loads, a.tol_mv,
                                a.tol_pct, timeout=max(600.0, a.timeout))
            summary["compare"] = cmp_
            summary["checks"]["dc_compare"] = not bad
            fails += bad
        elif a.no_compare:
            summary["compare"] = "skipped (--no-compare)"
    except PexError as e:
        if str(e) != "no netlist":
            fails.append(str(e))
    except Exception as e:   # a check that cannot run fails
        fails.append(f"{type(e).__name__}: {e}")
    if fails:
        p = run / f"{a.top}.pex.spice"
        if p.exists():
            p.unlink()
        summary["netlist"] = None
    summary["ok"] = not fails
    summary["seconds_total"] = round(time.time() - t_start, 2)
    js = json.dumps(summary, indent=1, default=str)
    run.mkdir(parents=True, exist_ok=True)
    (run / "summary.json").write_text(js + "\n")
    jp = Path(a.json) if a.json else out / "results" / "pex.json"
    jp.parent.mkdir(parents=True, exist_ok=True)
    jp.write_text(js + "\n")

    print(f"pex {a.top}: {'OK' if not fails else 'FAILED'} ({summary['seconds_total']} s; "
          f"Magic {summary.get('magic_seconds')} s)")
    if "devices" in summary:
        print(f"  devices {summary['devices']} (schematic {summary['devices_schematic']}); "
              f"R {summary['n_r']}, C {summary['n_c']}, total C {summary['c_total_ff']} fF; "
              f"dropped {summary['c_dropped_floating']} C on {summary['n_floating_nodes']} floating "
              f"nodes ({summary['c_dropped_floating_ff']} fF), {summary['c_dropped_zero']} zero C")
    if isinstance(summary.get("compare"), dict):
        c = summary["compare"]
        print(f"  DC vs schematic: max |dV| {c['max_abs_dv_mv']} mV at {c['worst_v_node']}, "
              f"max |dI| {c['max_abs_di_pct']} % at {c['worst_i_source']}")
    for f in fails:
        print(f"  FAIL: {f}", file=sys.stderr)
    return 0 if not fails else 1


if __name__ == "__main__":
    sys.exit(main())
