"""Fill the ngspice bench templates (benches/*.spice), run them, collect bench.json.

    python3 -m ladder.benchrun --out build/ladder16 [--netlist schematic|extracted|both]
                               [--bench tapdc,kickback,c2c] [--events short|full]
                               [--corners tt,ss,ff] [--supplies 1.08] [--no-mc]
                               [--jobs N] [--timeout S] [--taps N] [--spec spec/ladder.yaml]
                               [--setting fast|reference]

Benches (decks in benches/): tapdc (the tap DC levels through the trees as a transient
staircase, tapdc_stair.spice), kickback (tap recovery) and c2c (dynamic channel-to-channel), the
last two on kickback.spice with the spec's event lists (kickback.recovery / kickback.c2c, form
--events: short in CI, full behind a make target). --setting reference runs the decks the fast
ones replaced (the DC sweep tapdc.spice; kickback.spice with Sparse, 25 ps and a separate op),
which ladder.accuracy holds the fast ones to; their run names and result files end in
_reference.

Matrix (every corner, supply and temperature from spec/ladder.yaml, never typed here), per bench:
  * each selected netlist form x each spec corner x each spec supply;
  * the spec's CI Monte Carlo (monte_carlo.ci): `samples` runs at its corner and supply on
    its netlist form, with each library section's *_mismatch form and `.option seed=` spec
    seed + sample index; one ngspice process (a fresh parse) per sample.
--corners / --supplies / --no-mc run a part of the matrix (the lines left out are then "not
in bench.json" for ladder.speccheck: NOT RUN, never a pass).

Levels: VDD = the supply and VSS = 0 (the select inputs are logic, 0..VDD); VREFN and VREFP are
the spec's reference span for the run's supply (spec reference:, read by reference(); a design
parameter, not a limit). Everything that follows the reference takes the span: the string's
ends, the kickback precharge levels, the nodesets, the kit-formula current (the span over the
string's resistance). Each run record carries vrefn_v and vrefp_v.

The design under test: design.build(taps), or design.build(taps, arch=A) when <out>/design.json
names an "arch" other than "binary".

Netlists: schematic = <out>/<cell>.sim.spice (the compiler's file; missing: its runs fail);
extracted = <out>/pex/<cell>.pex.spice: if missing, its runs are recorded "not run" (never
a pass: exit status 1, a "NOT RUN" line on stderr). Either file must define .subckt <cell>
with the design's port order.

Each run gets its own folder <out>/runs/<bench>_<netlist>_<corner>_<supply>[_s<i>]/ with the
filled deck, a copy of the netlist, the kit's .spiceinit + `set num_threads=1`, ngspice.log
and the result file. ngspice runs with PDK=ihp-sg13g2 and OMP_NUM_THREADS=1.

A run FAILS (status "fail", non-zero exit) if ngspice is missing, exits non-zero, times out,
prints an error, never reaches its DONE line, or its result file misses a value or holds an
unparsable line, or (kickback, c2c) the second reader or the cross-check disagrees with the
figures. A failed run carries no figures: never a zero. Each run prints one line as it ends.
Writes <out>/results/bench.json (tapdc), kickback.json, c2c.json (kickback_full.json and
c2c_full.json for --events full; bench_reference.json etc. for --setting reference).
"""
import argparse
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from . import KIT, design, kickback, measure, netlister, pathcheck

REPO = Path(__file__).resolve().parent.parent
BENCHES = REPO / "benches"
SPEC = REPO / "spec" / "ladder.yaml"
NCH = design.NCH
OUTFILE = "tapdc.out.txt"
DONE = "TAPDC_DONE"
BENCH_NAMES = ("tapdc", "kickback", "c2c")
# Settings: "fast" is the benches' own (the tap DC as a transient staircase, tapdc_stair.spice;
# kickback and c2c with KLU and the op read from the transient, ladder.kickback.SETTINGS); "reference"
# is the decks as they were before (the DC sweep, tapdc.spice; kickback with Sparse, 25 ps and a
# separate op), kept for the accuracy checks (ladder.accuracy) that hold the fast setting to it.
SETTING_NAMES = ("fast", "reference")
DECKS = {("tapdc", "fast"): "tapdc_stair.spice", ("tapdc", "reference"): "tapdc.spice",
         ("kickback", "fast"): "kickback.spice", ("kickback", "reference"): "kickback.spice",
         ("c2c", "fast"): "kickback.spice", ("c2c", "reference"): "kickback.spice"}

# The staircase (tapdc_stair.spice): each address held HOLD, the changing bit's edge, the
# transient's largest step and truncation-error factor. HOLD is chosen per design by the measured
# error budget (ladder.stairhold, `make stair-hold`: the shortest hold whose levels lie within
# STAIR_BUDGET_V of the string's DC taps at every address, channel and corner).
STAIR = {"edge_s": 50e-12, "tmax_s": 400e-12, "trtol": 50}
# (arch, taps) -> hold, each the choice of `make stair-hold` (reports/stair_hold_<arch>_<taps>.md);
# a design not in the table has no staircase (refused: measure its hold first)
STAIR_HOLD_S = {("binary", 16): 14e-9, ("tree2", 16): 2e-9, ("tree2", 64): 3e-9, ("tree2", 256): 6e-9}
STAIR_BUDGET_V = 7.8e-6          # 0.01 LSB at 256 taps on the 0.2 V span
STAIR_WAVE, STAIR_OP = "tapdc_stair.wave.txt", "tapdc_stair.op.txt"
# the second reader of the staircase: every delivered level within this many LSB of the string's
# DC tap of the same address (no DC current flows through a tree), or the run fails
STAIR_READER_LSB = 0.01


def stair_setting(d):
    """The staircase's setting of a design: STAIR and the hold chosen for its arch and taps."""
    key = (getattr(d, "arch", "binary"), d.taps)
    if key not in STAIR_HOLD_S:
        raise BenchError(f"no staircase hold chosen for arch {key[0]} at {key[1]} taps (STAIR_HOLD_S holds "
                         f"{sorted(STAIR_HOLD_S)}): measure it first (make stair-hold)")
    return dict(STAIR, hold_s=STAIR_HOLD_S[key])

DONE_OF = {"tapdc": DONE, "kickback": kickback.DONE, "c2c": kickback.DONE,
           "switch_path": pathcheck.DONE}
DEFAULT_TIMEOUT_S = 900

# lines of ngspice output that make a run fail (case-insensitive)
BAD_LINE = re.compile(r"error|abort|singular|failed|no such|not found|cannot|can't|could not|"
                      r"unknown|undefined|timestep too small|fatal", re.I)


class BenchError(RuntimeError):
    pass


# ---- inputs -----------------------------------------------------------------------------------

def load_spec(path=SPEC):
    with open(path) as f:
        spec = yaml.safe_load(f)
    if not isinstance(spec, dict):
        raise BenchError(f"{path}: not a mapping")
    for key in ("corners", "supplies_v", "temperature_c", "monte_carlo", "reference"):
        if key not in spec:
            raise BenchError(f"{path}: no '{key}'")
    try:
        references(spec)
    except BenchError as e:
        raise BenchError(f"{path}: {e}") from None
    return spec


REFERENCE_KEYS = ("supply_v", "vrefn_v", "vrefp_v")
SAME_V = 1e-9      # two supplies are the same one within this


def _number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not np.isfinite(x):
        raise BenchError(f"{what}: {x!r} is not a finite number")
    return float(x)


def references(spec):
    """The spec's reference span, checked whole: {supply (float, as in supplies_v): (VREFN,
    VREFP)}. Refuses (BenchError naming the fault): no reference section, an entry that is not
    {supply_v, vrefn_v, vrefp_v} of finite numbers, an entry for a supply not in supplies_v, a
    supply with no entry or two, VREFN >= VREFP, a level outside 0..supply. Never a default."""
    if not isinstance(spec, dict):
        raise BenchError("spec: not a mapping")
    if "reference" not in spec or spec["reference"] is None:
        raise BenchError("spec: no 'reference' section (the VREFN/VREFP span per supply); "
                         "it is never defaulted")
    sups = spec.get("supplies_v")
    if not isinstance(sups, list) or not sups:
        raise BenchError("spec: supplies_v is not a list of supplies")
    sups = [_number(x, "spec supplies_v entry") for x in sups]
    raw = spec["reference"]
    if not isinstance(raw, list) or not raw:
        raise BenchError("spec reference: not a list of {supply_v, vrefn_v, vrefp_v} entries")
    out = {}
    for i, ent in enumerate(raw):
        if not isinstance(ent, dict):
            raise BenchError(f"spec reference entry {i}: {ent!r} is not {{supply_v, vrefn_v, vrefp_v}}")
        keys = set(ent)
        if keys != set(REFERENCE_KEYS):
            raise BenchError(f"spec reference entry {i}: keys {sorted(keys)}, expected exactly "
                             f"{list(REFERENCE_KEYS)}")
        sup, vn, vp = (_number(ent[k], f"spec reference entry {i} {k}") for k in REFERENCE_KEYS)
        match = [s for s in sups if abs(s - sup) < SAME_V]
        if not match:
            raise BenchError(f"spec reference entry {i}: supply {sup:g} V is not one of supplies_v {sups}")
        if match[0] in out:
            raise BenchError(f"spec reference: two entries for supply {sup:g} V")
        if not vn < vp:
            raise BenchError(f"spec reference at {sup:g} V: vrefn_v {vn:g} V is not below vrefp_v {vp:g} V")
        if not (0.0 <= vn <= sup and 0.0 <= vp <= sup):
            raise BenchError(f"spec reference at {sup:g} V: span {vn:g}..{vp:g} V lies outside "
                             f"0..{sup:g} V (the supply)")
        out[match[0]] = (vn, vp)
    missing = [s for s in sups if s not in out]
    if missing:
        raise BenchError(f"spec reference: no entry for supply {', '.join(f'{s:g}' for s in missing)} V "
                         "(every supply of supplies_v needs exactly one)")
    return out


def reference(spec, supply):
    """(VREFN, VREFP) in V the benches apply at `supply` (spec reference:, checked whole by
    references()); BenchError naming the fault, never a default."""
    sup = _number(supply, "supply")
    refs = references(spec)
    for s, span in refs.items():
        if abs(s - sup) < SAME_V:
            return span
    raise BenchError(f"supply {sup:g} V is not one of the spec's supplies_v {list(refs)}")


def design_arch(out):
    """The "arch" key of <out>/design.json (None when the file or the key is absent)."""
    p = Path(out) / "design.json"
    if not p.is_file():
        return None
    try:
        data = json.loads(p.read_text())
    except ValueError as e:
        raise BenchError(f"{p}: {e}") from None
    if not isinstance(data, dict):
        raise BenchError(f"{p}: not a JSON object")
    arch = data.get("arch")
    if arch is not None and not isinstance(arch, str):
        raise BenchError(f"{p}: arch {arch!r} is not a name")
    return arch


def build_design(out, taps):
    """(design under test, arch): the design the compile wrote, rebuilt from <out>/design.json's
    arch and sizes (a copy compiled with other sizes, e.g. a planted fault's, is benched and
    cross-checked with its own); design.build(taps) when there is no design.json."""
    arch = design_arch(out)
    p = Path(out) / "design.json"
    sizes = None
    if p.is_file():
        sizes = json.loads(p.read_text()).get("sizes")
        if not isinstance(sizes, dict):
            raise BenchError(f"{p}: no sizes")
        sizes = {k: (tuple(v) if isinstance(v, list) else v) for k, v in sizes.items()}
    try:
        d = design.build(taps, arch=arch or "binary", sizes=sizes)
    except design.DesignError as e:
        raise BenchError(f"{p}: {e}") from None
    return d, arch


def kit_ngspice_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    d = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (d / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit under $PDK_ROOT/{KIT}/libs.tech/ngspice")
    return d


def lib_sections(lib_file):
    """Section names defined by `.LIB name` in a corner library file (lower case)."""
    secs = set()
    for line in Path(lib_file).read_text(errors="replace").splitlines():
        m = re.match(r"\s*\.lib\s+(\S+)\s*$", line, re.I)
        if m:
            secs.add(m.group(1).lower())
    return secs


def check_sections(ngdir, mos, res):
    for lib, sec in (("cornerMOSlv.lib", mos), ("cornerRES.lib", res)):
        if sec.lower() not in lib_sections(ngdir / "models" / lib):
            raise BenchError(f"section {sec} not in {lib}")


def read_subckt(text, cell):
    """Port list of `.subckt <cell>` (continuation lines joined); None if not defined."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            words = w[2:]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if s.startswith("+"):
                    words += s[1:].split()
                elif s.startswith("*") or not s:
                    continue
                else:
                    break
            return [x for x in words if "=" not in x]
    return None


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


def netlist_for(form, out, d):
    """(text, source description, path or None) for a netlist form, or (None, reason, path)."""
    if form == "schematic":
        p = out / f"{d.cell}.sim.spice"
        if p.is_file():
            return p.read_text(), "file", p
        return None, f"netlist file missing: {p}", p
    if form == "extracted":
        p = out / "pex" / f"{d.cell}.pex.spice"
        if p.is_file():
            return p.read_text(), "file", p
        return None, f"netlist file missing: {p}", p
    raise BenchError(f"netlist form {form!r}")


def check_ports(text, d, what):
    ports = read_subckt(text, d.cell)
    if ports is None:
        raise BenchError(f"{what}: no .subckt {d.cell}")
    if [p.upper() for p in ports] != [p.upper() for p in d.ports]:
        raise BenchError(f"{what}: .subckt {d.cell} ports {ports} differ from the design's {d.ports}")


# ---- deck -------------------------------------------------------------------------------------

def fill(template, values):
    """Replace every {{KEY}}; refuse unknown or left-over placeholders."""
    keys = set(re.findall(r"\{\{([A-Z_]+)\}\}", template))
    missing = keys - set(values)
    if missing:
        raise BenchError(f"template placeholders without a value: {sorted(missing)}")
    extra = set(values) - keys
    if extra:
        raise BenchError(f"values for no placeholder: {sorted(extra)}")
    out = template
    for k, v in values.items():
        out = out.replace("{{" + k + "}}", str(v))
    return out


def fmt_v(x):
    return f"{float(x):g}"


SUBSTEPS = 8   # sweep points per address step (4 needed gmin stepping at 256 taps, see README)


def gray(i):
    return i ^ (i >> 1)


def address_sources(taps, supply):
    """One bench B-source per select bit and channel: the bit as a piecewise-linear function of
    the walk position V(kaddr); position i holds address gray(i), a changing bit ramps across
    the interval before the position. Logic levels: 0 and the supply (VDD), not the span."""
    bits = taps.bit_length() - 1
    lines = []
    for b in range(bits):
        pts = [(0.0, supply * ((gray(0) >> b) & 1))]
        for i in range(1, taps):
            v0, v1 = supply * ((gray(i - 1) >> b) & 1), supply * ((gray(i) >> b) & 1)
            if v0 != v1:
                if pts[-1][0] < i - 1:
                    pts.append((float(i - 1), v0))
                pts.append((float(i), v1))
        if pts[-1][0] < taps - 1:
            pts.append((float(taps - 1), pts[-1][1]))
        fn = "pwl(V(kaddr), " + ", ".join(f"{x:g},{v:g}" for x, v in pts) + ")"
        for c in range(NCH):
            lines.append(f"BA{c}_{b} sel{c}_{b} 0 V = {fn}")
    return "\n".join(sorted(lines, key=lambda s: s.split()[0]))


def tapdc_values(run, d, netlist_name, netlist_text=""):
    span = kickback.span_of_run(run)
    seed = (f".option seed={run['seed']}" if run["seed"] is not None
            else "* no mismatch sections: no seed")
    return {
        "RUN": run["name"], "MOS_SECTION": run["mos"], "RES_SECTION": run["res"],
        "NETLIST": netlist_name, "CELL": d.cell, "TEMP_C": fmt_v(run["temp_c"]),
        "SUPPLY": fmt_v(run["supply_v"]),
        "VREFN_V": kickback.fmt_span(span[0]), "VREFP_V": kickback.fmt_span(span[1]),
        "SEED_LINE": seed,
        "ADDRESS_SOURCES": address_sources(d.taps, float(run["supply_v"])),
        "DUT_PINS": netlister.wrap([p.lower() for p in d.ports]),
        "NODESETS": kickback.nodesets(netlist_text, {c: gray(0) for c in range(NCH)}, d.taps,
                                      float(run["supply_v"]), span),
        "LAST": d.taps - 1, "STEP": f"{1 / SUBSTEPS:g}", "OUTFILE": OUTFILE,
    }


def stair_address(c, i, taps):
    """The address channel c holds at staircase position i: gray(i) on channels 0 and 1, its
    complement gray(i) XOR (N-1) on channels 2 and 3, so that at position 0 (the transient's
    operating point) two channels sit on each end of the string and each channel still walks
    every address once, one select bit changing a step."""
    return gray(i) ^ ((taps - 1) if c >= NCH // 2 else 0)


def stair_sources(taps, supply, hold_s, edge_s):
    """One PWL source per select bit and channel: channel c holds address stair_address(c, i)
    from i*hold to (i+1)*hold; a bit that changes at position i ramps from i*hold to
    i*hold + edge. Logic levels 0 and the supply."""
    bits = taps.bit_length() - 1
    stop = taps * hold_s
    lines = []
    for c in range(NCH):
        for b in range(bits):
            bit = [(stair_address(c, i, taps) >> b) & 1 for i in range(taps)]
            pts = [(0.0, supply * bit[0])]
            for i in range(1, taps):
                if bit[i] != bit[i - 1]:
                    pts += [(i * hold_s, supply * bit[i - 1]), (i * hold_s + edge_s, supply * bit[i])]
            pts.append((stop, pts[-1][1]))
            pwl = "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in pts) + ")"
            lines.append(f"VA{c}_{b} sel{c}_{b} 0 {pwl}")
    return "\n".join(sorted(lines, key=lambda x: x.split()[0]))


def stair_read_times(taps, hold_s):
    """(end of each position's hold, a quarter hold before it), position order."""
    t_end = (np.arange(taps) + 1) * hold_s
    return t_end, t_end - hold_s / 4


def stair_values(run, d, netlist_name, netlist_text="", stair=None):
    st = dict(stair_setting(d) if stair is None else stair)
    span = kickback.span_of_run(run)
    seed = (f".option seed={run['seed']}" if run["seed"] is not None
            else "* no mismatch sections: no seed")
    vecs = kickback.op_vectors(d.taps)
    header = (f'echo "# tapdc_stair {run["name"]} op (the transient\'s first point, position 0): '
              f'the plot\'s scale, then {" ".join(vecs)}" > {STAIR_OP}')
    save = (["v(vrefn)", "v(vrefp)", "i(vrefp)"] + [f"v(out{c})" for c in range(NCH)]
            + kickback.tap_vectors(d.taps))
    return {
        "RUN": run["name"], "MOS_SECTION": run["mos"], "RES_SECTION": run["res"],
        "NETLIST": netlist_name, "CELL": d.cell, "TEMP_C": fmt_v(run["temp_c"]),
        "SUPPLY": fmt_v(run["supply_v"]),
        "VREFN_V": kickback.fmt_span(span[0]), "VREFP_V": kickback.fmt_span(span[1]),
        "SEED_LINE": seed, "TRTOL": f"{st['trtol']:g}",
        "ADDRESS_SOURCES": stair_sources(d.taps, float(run["supply_v"]), st["hold_s"], st["edge_s"]),
        "DUT_PINS": netlister.wrap([p.lower() for p in d.ports]),
        "NODESETS": kickback.nodesets(netlist_text, {c: stair_address(c, 0, d.taps) for c in range(NCH)},
                                      d.taps, float(run["supply_v"]), span),
        "SAVE_VECTORS": " ".join(save),
        "TSTEP": f"{st['edge_s'] / 5:.6g}", "TSTOP": f"{d.taps * st['hold_s']:.9g}",
        "TMAX": f"{st['tmax_s']:.6g}",
        "OP_FROM_TRAN": kickback.op_from_tran(vecs, STAIR_OP, header),
        "WAVEFILE": STAIR_WAVE,
    }


def parse_stair(text, taps, hold_s):
    """The staircase's waveform -> (V (NCH, taps), I_VREFP (taps,), settle (NCH, taps)) by
    address: each level read at the end of its position's hold (linear interpolation; the hold's
    end is a PWL breakpoint, hence a time point), the current likewise, and the change of each
    level over the hold's last quarter. Raises on any defect: a row that does not parse, time
    not increasing, a waveform that stops before the last hold's end."""
    a = kickback.time_table(text, STAIR_WAVE, 1 + NCH + 1, 2 * taps, BenchError)
    t = a[:, 0]
    t_end, t_q = stair_read_times(taps, hold_s)
    if t[0] > 0 or t[-1] < t_end[-1] * (1 - 1e-9):
        raise BenchError(f"{STAIR_WAVE}: time {t[0]:.4g}..{t[-1]:.4g} s does not cover 0..{t_end[-1]:.4g} s "
                         f"({taps} holds of {hold_s:.4g} s)")
    vc, settle, i_a = np.empty((NCH, taps)), np.empty((NCH, taps)), np.empty(taps)
    for c in range(NCH):
        order = np.array([stair_address(c, i, taps) for i in range(taps)])
        end = np.interp(t_end, t, a[:, 1 + c])
        vc[c, order] = end
        settle[c, order] = end - np.interp(t_q, t, a[:, 1 + c])
    i_a[:] = np.interp(t_end, t, a[:, 1 + NCH])     # by position (the string's current, any address)
    return vc, i_a, settle


def stair_second_reader(vc, vdc_taps, out_dc):
    """Every delivered level against the string's DC tap of its address: inner taps from the
    op's string nodes; the two ends from the op's V(OUTc) of the channels sitting on them at
    position 0 (stair_address: channels 0, 1 on tap 0, channels 2, 3 on tap N-1; in an
    extracted netlist the VREFN/VREFP ports lie behind the rails' wiring, which carries the
    string's current). Returns the record; ok when every difference is within
    STAIR_READER_LSB of the LSB the levels give."""
    vc = np.asarray(vc, dtype=float)
    taps = vc.shape[1]
    ref = np.tile(np.asarray(vdc_taps, dtype=float), (NCH, 1))
    out_dc = np.asarray(out_dc, dtype=float)
    for k in (0, taps - 1):
        on = [c for c in range(NCH) if stair_address(c, 0, taps) == k]
        ref[:, k] = float(np.mean(out_dc[on]))
    q = min(measure.lsb(vc[c]) for c in range(NCH))
    diff = vc - ref
    worst = measure.worst_abs(diff)
    c_w, k_w = np.unravel_index(int(np.argmax(np.abs(diff))), diff.shape)
    tol = STAIR_READER_LSB * q
    return {"ok": bool(worst <= tol), "tolerance_lsb": STAIR_READER_LSB, "tolerance_v": tol,
            "worst_diff_v": worst, "worst_diff_lsb": worst / q, "at": {"channel": int(c_w), "address": int(k_w)},
            "what": "each channel's staircase level at every address against the string's DC tap of the "
                    "address (the transient's first point: inner taps from the string, each end from the "
                    "V(OUTc) of the two channels sitting on it)"}


# ---- plan -------------------------------------------------------------------------------------

def plan(spec, forms, benches=("tapdc",), events="short", corners=None, supplies=None, mc_on=True,
         mc_set="ci", mc_only=False, mc_range=None, setting="fast"):
    """Runs of each bench over the spec's matrix (or the part --corners/--supplies/--no-mc keep);
    the Monte Carlo samples of spec monte_carlo.<mc_set> (mc_only: those alone)."""
    runs = []
    temp = spec["temperature_c"]
    references(spec)      # a bad reference section is refused before anything is planned
    for name in corners or ():
        if name not in spec["corners"]:
            raise BenchError(f"corner {name!r} is not one of the spec's {list(spec['corners'])}")
    for sup in supplies or ():
        if not any(abs(float(sup) - float(x)) < 1e-9 for x in spec["supplies_v"]):
            raise BenchError(f"supply {sup!r} is not one of the spec's {spec['supplies_v']}")
    if setting not in SETTING_NAMES:
        raise BenchError(f"setting {setting!r}: one of {SETTING_NAMES}")
    tag = ("" if events == "short" else f"_{events}") + ("" if setting == "fast" else f"_{setting}")
    for bench in benches:
        if bench not in BENCH_NAMES:
            raise BenchError(f"bench {bench!r}: one of {BENCH_NAMES}")
        for form in forms:
            for cname, c in spec["corners"].items():
                if mc_only or (corners and cname not in corners):
                    continue
                for sup in spec["supplies_v"]:
                    if supplies and not any(abs(float(sup) - float(x)) < 1e-9 for x in supplies):
                        continue
                    vn, vp = reference(spec, sup)
                    runs.append(dict(bench=bench, events=events, setting=setting, form=form, netlist=form, corner=cname,
                                     mos=c["mos"], res=c["res"], supply_v=float(sup), temp_c=temp,
                                     vrefn_v=vn, vrefp_v=vp, seed=None, sample=None,
                                     name=f"{bench}{tag}_{form}_{cname}_{fmt_v(sup)}"))
        if mc_set not in spec["monte_carlo"] or not isinstance(spec["monte_carlo"][mc_set], dict):
            raise BenchError(f"spec monte_carlo has no set {mc_set!r}")
        mc = spec["monte_carlo"][mc_set]
        if mc_on and mc["netlist"] in forms:
            c = spec["corners"][mc["corner"]]
            vn, vp = reference(spec, mc["supply_v"])
            lo, hi = mc_range or (0, int(mc["samples"]))
            if not 0 <= lo < hi <= int(mc["samples"]):
                raise BenchError(f"--mc-range {lo}:{hi} is not inside 0:{mc['samples']}")
            for i in range(lo, hi):
                runs.append(dict(bench=bench, events=events, setting=setting, form=mc["netlist"], netlist="sample",
                                 corner=mc["corner"], mos=c["mos"] + "_mismatch",
                                 res=c["res"] + "_mismatch", supply_v=float(mc["supply_v"]),
                                 vrefn_v=vn, vrefp_v=vp,
                                 temp_c=temp, seed=int(mc["seed"]) + i, sample=i,
                                 name=f"{bench}{tag}_{mc['netlist']}_{mc['corner']}_"
                                      f"{fmt_v(mc['supply_v'])}_s{i}"))
    return runs


# ---- run and parse ----------------------------------------------------------------------------

def parse_tapdc(text, taps, substeps=SUBSTEPS):
    """Result file -> (V (NCH, taps) in V, I_VREFP (taps,) in A), by address. Keeps the rows at
    whole walk positions x = i (address gray(i)). Raises on any defect: a row that does not
    parse, a wrong count of points, positions out of order."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 1 + NCH + 1:
            raise BenchError(f"{OUTFILE} line {n}: {len(w)} fields, expected {1 + NCH + 1}: {s!r}")
        try:
            vals = [float(x) for x in w]
        except ValueError:
            raise BenchError(f"{OUTFILE} line {n}: unparsable: {s!r}") from None
        if not all(np.isfinite(vals)):
            raise BenchError(f"{OUTFILE} line {n}: non-finite value: {s!r}")
        rows.append(vals)
    want = (taps - 1) * substeps + 1
    if len(rows) != want:
        raise BenchError(f"{OUTFILE}: {len(rows)} sweep points, expected {want} "
                         f"({taps} addresses, {substeps} points a step)")
    a = np.array(rows)
    x = a[:, 0]
    if not np.allclose(x, np.arange(want) / substeps, atol=1e-6):
        raise BenchError(f"{OUTFILE}: sweep positions are not 0..{taps - 1} in steps of 1/{substeps}")
    whole = a[::substeps]
    order = np.array([gray(i) for i in range(taps)])
    vc = np.empty((NCH, taps))
    i_a = np.empty(taps)
    vc[:, order] = whole[:, 1:1 + NCH].T
    i_a[order] = whole[:, 1 + NCH]
    return vc, i_a


# ngspice's op fallback chain (cktop.c): Newton; if it fails, dynamic gmin stepping, then true
# gmin stepping, then source stepping. Each method ends with a Newton solve of the unchanged
# circuit at full sources and nominal gmin, so an op that a method brings to an end is as
# converged as one that needed no fallback. A method that fails says so ("... stepping failed");
# ngspice 45 prints no note when true gmin stepping succeeds. The chain's messages go to stderr,
# in order, but may be glued to a line of buffered stdout (OSDI debug lines), so they are found
# as substrings, not as lines.
OP_EVENT = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping"
                      r"|(dynamic gmin|true gmin|spice3 gmin|gmin|source) stepping (completed|failed)"
                      r"|(?:Last )?gmin step failed|Further gmin increment|One successful gmin step",
                      re.I)
OP_METHOD = {"dynamic gmin": 0, "true gmin": 1, "spice3 gmin": 1, "gmin": 1, "source": 2}
LAST_METHOD = max(OP_METHOD.values())


def op_chains(log):
    """Walk ngspice's op fallback messages; returns how many methods were started (0: every op
    converged by plain Newton). Raises BenchError when a failed method is not followed by the
    start of a later method (the op has no solution), when source stepping (the chain's last
    method) fails, or when the messages run out of the chain's order."""
    failed, started = None, 0          # failed: the method that failed last and awaits a successor
    for m in OP_EVENT.finditer(log):
        text = m.group(0)
        if m.group(1):                                          # Starting <method> stepping
            meth = OP_METHOD[m.group(1).lower()]
            if failed is not None and meth <= failed:
                raise BenchError(f"ngspice op found no solution: {text!r} after a failed method, "
                                 "not the chain's next method")
            failed, started = None, started + 1
        elif m.group(2) and m.group(3).lower() == "failed":     # <method> stepping failed
            meth = OP_METHOD[m.group(2).lower()]
            if meth >= LAST_METHOD:
                raise BenchError(f"ngspice op found no solution: {text!r}")
            failed = meth
    if failed is not None:
        raise BenchError("ngspice op found no solution: the log ends after a failed method")
    return started


def bad_lines(log):
    """ngspice lines that fail a run, after the op chain's own messages are taken out (they are
    judged by op_chains)."""
    rest = OP_EVENT.sub("", log)
    return [ln.strip() for ln in rest.splitlines() if BAD_LINE.search(ln)]


def check_log(log, done=DONE):
    """Fails on a bad line, an op the fallback chain did not solve, or a run that never ended;
    returns the number of fallback methods ngspice started (a note, not a verdict)."""
    bad = bad_lines(log)
    if bad:
        raise BenchError("ngspice printed: " + " | ".join(bad[:5]))
    started = op_chains(log)
    if done not in log:
        raise BenchError(f"ngspice never reached {done}")
    return started


def prepare(run, out, d, ngdir, template, netlists, spec=None):
    folder = out / "runs" / run["name"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = netlists[run["form"]][0]
    nl_name = f"{d.cell}.{run['form']}.spice"
    (folder / nl_name).write_text(text)
    init = (ngdir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\n\n* benchrun: one thread\nset num_threads=1\n")
    bench = run.get("bench", "tapdc")
    setting = run.get("setting", "fast")
    if bench == "tapdc" and setting == "reference":
        vals = tapdc_values(run, d, nl_name, text)
    elif bench == "tapdc":
        vals = stair_values(run, d, nl_name, text, run.get("stair"))
    else:
        vals = kickback.deck_values(run, d, nl_name, text, spec, bench, run.get("events", "short"),
                                    netlister.wrap, fmt_v)
    (folder / deck_name(run)).write_text(fill(template, vals))
    return folder


def deck_name(run):
    """The deck file of a run: its bench's under its setting (DECKS)."""
    key = (run.get("bench", "tapdc"), run.get("setting", "fast"))
    if key in DECKS:
        return DECKS[key]
    if key[0] in ("kickback", "c2c") and key[1] in kickback.LEVERS:     # the benchmark's lever steps
        return "kickback.spice"
    raise BenchError(f"bench {key[0]!r} setting {key[1]!r}: no deck")


def run_ngspice(folder, timeout_s, deck="tapdc.spice", done=DONE, log_name="ngspice.log"):
    exe = shutil.which("ngspice")
    if exe is None:
        raise BenchError("ngspice not found on PATH")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / log_name, "w") as logf:
        p = subprocess.Popen([exe, "-b", deck], cwd=folder, env=env, stdout=logf,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            rc = p.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise BenchError(f"timed out after {timeout_s} s") from None
    log = (folder / log_name).read_text(errors="replace")
    if rc != 0:   # ngspice says why first (e.g. a netlist line it cannot read), then its error lines
        lines = [ln.strip() for ln in log.splitlines() if ln.strip()]
        why = list(dict.fromkeys(lines[:2] + bad_lines(log)[:3])) or ["(empty log)"]
        raise BenchError(f"ngspice exit code {rc}: " + " | ".join(why))
    return check_log(log, done)


def figures(vc, i_a):
    return {"inl_lsb": measure.worst_inl(vc), "dnl_lsb": measure.worst_dnl(vc),
            "c2c_lsb": measure.c2c(vc), "current_ua": measure.current_ua(i_a)}


def guarded(rec, body):
    """Run body(); any error fails the run with its reason (a bug here still fails the run,
    never passes it). Records the seconds it took."""
    t0 = time.monotonic()
    try:
        body()
    except (BenchError, ValueError, OSError) as e:
        rec.update(status="fail", reason=str(e))
    except Exception as e:  # noqa: BLE001
        rec.update(status="fail", reason=f"{type(e).__name__}: {e}")
    rec["seconds"] = round(time.monotonic() - t0, 3)
    return rec


# what a result record copies from its planned run (vrefn_v / vrefp_v: the span it ran at)
RUN_KEYS = ("name", "bench", "setting", "netlist", "corner", "supply_v", "vrefn_v", "vrefp_v", "temp_c", "seed",
            "sample")


def execute(run, out, d, ngdir, template, netlists, timeout_s, spec=None):
    if run.get("bench", "tapdc") != "tapdc":
        return execute_kickback(run, out, d, ngdir, template, netlists, timeout_s, spec)
    rec = {k: run[k] for k in RUN_KEYS}
    rec.update(netlist_form=run["form"], mos_section=run["mos"], res_section=run["res"], taps=d.taps,
               folder=str(Path("runs") / run["name"]))
    text, src, path, nstatus = netlists[run["form"]]
    if text is None:   # missing file: not run; a file that is there but wrong: fail
        rec.update(status=nstatus, reason=src, seconds=0.0)
        return rec
    rec.update(netlist_source=src, netlist_sha256=sha256(text))

    def body():
        folder = prepare(run, out, d, ngdir, template, netlists)
        fallbacks = run_ngspice(folder, timeout_s, deck_name(run))
        if run.get("setting", "fast") == "reference":
            vc, i_a = parse_tapdc((folder / OUTFILE).read_text(errors="replace"), d.taps)
        else:
            st = dict(stair_setting(d) if run.get("stair") is None else run["stair"])
            vc, i_a, settle = parse_stair((folder / STAIR_WAVE).read_text(errors="replace"), d.taps, st["hold_s"])
            vports, i_op, out_dc = kickback.parse_op((folder / STAIR_OP).read_text(errors="replace"), d.taps)
            check_ports_span(vports, kickback.span_of_run(run))
            second = stair_second_reader(vc, vports, out_dc)
            rec.update(staircase={"hold_s": st["hold_s"], "edge_s": st["edge_s"], "tmax_s": st["tmax_s"],
                                  "trtol": st["trtol"], "budget_v": STAIR_BUDGET_V,
                                  "settle_last_quarter_v": measure.worst_abs(settle),
                                  "op_current_a": i_op},
                       second_reader=second, string_dc_taps_v=list(map(float, vports)))
            if not second["ok"]:
                raise BenchError(f"staircase second reader: a delivered level differs from the string's DC tap "
                                 f"by {second['worst_diff_v'] * 1e6:.3f} uV ({second['worst_diff_lsb']:.4f} LSB > "
                                 f"{STAIR_READER_LSB} LSB) at channel {second['at']['channel']}, address "
                                 f"{second['at']['address']}: a step not settled")
        fig = figures(vc, i_a)
        span_v = float(run["vrefp_v"]) - float(run["vrefn_v"])       # the string sees the span
        exp = measure.expected_current_ua(d, span_v, run["res"], run["temp_c"])
        postsim = bool(re.search(r"^\s*X\S*\s.*\brppd\b.*\bpostsim\s*=\s*1\b", text, re.I | re.M))
        xc = {"expected_current_ua": exp, "rel_err": measure.rel_err(measure.current_ua(i_a), exp),
              "formula": "(VREFP - VREFN) / sum over the string of (Rsh*L/(W+0.012um) + 70 ohm*um/W)",
              "rppd_postsim": postsim}
        if postsim:   # extracted rppd: the model's heads are 61 ohm*um; the rest is wiring
            e2 = measure.expected_current_ua(d, span_v, run["res"], run["temp_c"], postsim=True)
            xc.update(expected_current_ua_postsim=e2,
                      rel_err_postsim=measure.rel_err(measure.current_ua(i_a), e2))
        rec.update(status="ok", figures=fig,
                   per_channel={f"OUT{c}": {"inl_lsb": measure.worst_abs(measure.inl(vc[c])),
                                            "dnl_lsb": measure.worst_abs(measure.dnl(vc[c]))}
                                for c in range(NCH)},
                   taps_v={f"OUT{c}": vc[c].tolist() for c in range(NCH)},
                   i_vrefp_a=i_a.tolist(),
                   cross_check=xc, op_fallbacks=fallbacks)

    return guarded(rec, body)


SPAN_TOL_V = 1e-6     # V: the op's V(VREFN), V(VREFP) (ideal sources) against the span the run names


def check_ports_span(vports, span):
    """The kickback deck's op reads V(vrefn) and V(vrefp) on the bench's own nodes (the ideal
    sources): they must be the run's span, or the deck did not apply it."""
    got = (float(vports[0]), float(vports[-1]))
    if any(abs(g - w) > SPAN_TOL_V for g, w in zip(got, span)):
        raise BenchError(f"op V(VREFN), V(VREFP) = {got[0]:.9g}, {got[1]:.9g} V differ from the run's "
                         f"reference span {span[0]:.9g}..{span[1]:.9g} V")


SECOND_READER_TOL_V = 1e-5     # V: ngspice meas vs this reader at the same instants (both interpolate linearly)


def path_deck(run, d, evs, vdc, i_a, spec, bench="kickback", ports=None):
    """The filled switch_path deck of a kickback/c2c run and the taps its model reports:
    (deck text, taps_model). Logic (the path devices' gates and bulks) on VDD = the supply; the
    string's ends at the op's ports (the run's span, check_ports_span), precharge levels on the
    span (the kickback deck's own sources)."""
    tm = kickback.timing(spec)
    t_stop = kickback.t_stop(evs, bench, spec) + tm["edge"]
    span = kickback.span_of_run(run)
    pre = kickback.bench_sources(evs, spec, d.taps, float(run["supply_v"]), span)
    circ, vecs, taps_model = pathcheck.circuits(d, evs, vdc, i_a, tm["cload"], tm["edge"], t_stop,
                                                design.tap_net, netlister.um, pre, ports)
    mos = run["mos"][:-len("_mismatch")] if run["mos"].endswith("_mismatch") else run["mos"]
    deck = fill((BENCHES / "switch_path.spice").read_text(),
                {"RUN": run["name"], "MOS_SECTION": mos, "TEMP_C": fmt_v(run["temp_c"]),
                 "SUPPLY": fmt_v(run["supply_v"]), "VREFN_V": kickback.fmt_span(span[0]),
                 "VREFP_V": kickback.fmt_span(span[1]), "CIRCUITS": circ,
                 "TSTEP": f"{tm['edge'] / 5:.6g}", "TSTOP": f"{t_stop:.9g}", "TMAX": f"{tm['edge'] / 2:.6g}",
                 "VECTORS": " ".join(vecs), "PATHFILE": pathcheck.PATHFILE})
    return deck, taps_model


def run_path_bench(folder, run, d, evs, vdc, i_a, spec, timeout_s, bench="kickback", form="short",
                   ports=None):
    """The cross-check's reduced model (benches/switch_path.spice) in the run's folder, on the
    nominal section of the run's corner. Returns (t, cs (4, n), {tap: V})."""
    deck, taps_model = path_deck(run, d, evs, vdc, i_a, spec, bench, ports)
    (folder / "switch_path.spice").write_text(deck)
    run_ngspice(folder, timeout_s, "switch_path.spice", pathcheck.DONE, "switch_path.log")
    return pathcheck.parse((folder / pathcheck.PATHFILE).read_text(errors="replace"), evs, taps_model)


def cross_check_kickback(evs, t, cs, taps_w, vdc, model, band):
    """Per event: the reduced model (ladder.pathcheck) against the waveform, OUT term gating."""
    out = pathcheck.compare_run(evs, t, cs, taps_w, vdc, model, band)
    return {"ok": all(x["ok"] for x in out), "tolerance": list(pathcheck.RATIO_TOL),
            "tap_tolerance": list(pathcheck.TAP_RATIO_TOL),
            "what": "reduced model (string RC line from the DC op, each event's path devices, the "
                    "bench's capacitors and precharge) time / waveform time to a common deviation "
                    "(max of 0.5 LSB and what either has left at the window's end); OUT term gates, "
                    "kicked-tap term recorded", "events": out}


def figure_covered(fig, xc):
    """Is the run's recovery figure cross-checked tightly? The OUT term always is (xc ok); a
    figure set by the string-tap term only where the model's kicked-tap time of that event lies
    within the OUT term's tolerance."""
    if fig["term"] == "out":
        return True, "set by the OUT term (RC model compared)"
    x = next((x for x in xc["events"] if x["e"] == fig["event"]), None)
    tap = x and x.get("tap")
    if tap and tap["ratio"] is not None and pathcheck.RATIO_TOL[0] <= tap["ratio"] <= pathcheck.RATIO_TOL[1]:
        return True, f"set by the tap term; kicked-tap model ratio {tap['ratio']:.3f}"
    return False, ("set by the string-tap term, which the RC model does not cover within "
                   f"{pathcheck.RATIO_TOL} at event {fig['event']}")


def instant_values(evs, bench, t, cs, outv, taps_w):
    """The nodes at every measurement instant (each event's window end; its phase end too on the
    c2c bench): the four capacitors, the four OUTc and every inner string tap, linearly
    interpolated, and the event's channel. ladder.accuracy holds the measured ones (the event's
    capacitor and the string taps, which the rows read) of a fast run against its reference
    run's; the others are kept for the record."""
    out = {}
    for ev in evs:
        for what, key in (("win", "t_window_end"), ("ph", "t_phase_end")):
            if what == "ph" and bench != "c2c":
                continue
            tt = ev[key]
            out[f"{what}_e{ev['e']}"] = {
                "t_s": tt, "ch": int(ev["ch"]),
                "cs_v": [float(np.interp(tt, t, cs[c])) for c in range(NCH)],
                "out_v": [float(np.interp(tt, t, outv[c])) for c in range(NCH)],
                "taps_v": [float(np.interp(tt, t, x)) for x in taps_w]}
    return out


def execute_kickback(run, out, d, ngdir, template, netlists, timeout_s, spec):
    bench, form = run["bench"], run.get("events", "short")
    rec = {k: run[k] for k in RUN_KEYS}
    rec.update(events_form=form, netlist_form=run["form"], mos_section=run["mos"],
               res_section=run["res"], taps=d.taps, folder=str(Path("runs") / run["name"]))
    text, src, path, nstatus = netlists[run["form"]]
    if text is None:
        rec.update(status=nstatus, reason=src, seconds=0.0)
        return rec
    rec.update(netlist_source=src, netlist_sha256=sha256(text))

    def body():
        tm = kickback.timing(spec)
        evs = kickback.events(spec, bench, form, d.taps)
        folder = prepare(run, out, d, ngdir, template, netlists, spec)
        fallbacks = run_ngspice(folder, timeout_s, deck_name(run), kickback.DONE)
        vports, i_a, out_dc = kickback.parse_op((folder / kickback.OPFILE).read_text(errors="replace"), d.taps)
        check_ports_span(vports, kickback.span_of_run(run))
        vdc, end_src = kickback.dc_taps(vports, out_dc, evs, d.taps)
        t, cs, _outv, tw = kickback.parse_wave((folder / kickback.WAVEFILE).read_text(errors="replace"), d.taps)
        meas = kickback.parse_meas((folder / kickback.MEASFILE).read_text(errors="replace"), evs, bench)
        # second reader: ngspice's meas of the capacitors at the same instants
        second = {}
        for ev in evs:
            for what, key in (("win", "t_window_end"), ("ph", "t_phase_end")):
                name = f"{what}_e{ev['e']}"
                if name in meas:
                    mine = float(np.interp(ev[key], t, cs[ev["ch"]]))
                    second[name] = {"this_reader_v": mine, "ngspice_meas_v": meas[name],
                                    "diff_v": mine - meas[name]}
        worst_diff = max(abs(x["diff_v"]) for x in second.values())
        if worst_diff > SECOND_READER_TOL_V:
            raise BenchError(f"second reader: ngspice meas and the waveform reader differ by "
                             f"{worst_diff:.3g} V (> {SECOND_READER_TOL_V:g} V)")
        evrec = [dict(ev) for ev in evs]
        rec.update(instants=instant_values(evs, bench, t, cs, _outv, tw))
        rec.update(dc_taps_v=vdc.tolist(), dc_ends_from=end_src, dc_ports_v=[vports[0], vports[-1]],
                   dc_out_v=out_dc.tolist(), i_vrefp_a=i_a, lsb_v=measure.lsb(vdc), events=evrec,
                   second_reader={"ok": True, "tolerance_v": SECOND_READER_TOL_V,
                                  "worst_diff_v": worst_diff, "values": second},
                   op_fallbacks=fallbacks, time_points=int(t.size))
        if bench == "kickback":
            recs = [measure.event_recovery(t, cs, tw, vdc, ev, ev["t_window_end"], tm["band_lsb"])
                    for ev in evs]
            fig = measure.worst_recovery(recs)
            model = run_path_bench(folder, run, d, evs, vdc, i_a, spec, timeout_s, bench, form,
                                   (vports[0], vports[-1]))
            xc = cross_check_kickback(evs, t, cs, tw, vdc, model, tm["band_lsb"])
            cov, why = figure_covered(fig, xc)
            xc.update(figure_covered=cov, figure_note=why)
            rec.update(figures=fig, event_recovery=recs, cross_check=xc)
        else:
            samples = {ev["e"]: float(np.interp(ev["t_phase_end"], t, cs[ev["ch"]])) for ev in evs}
            res = measure.c2c_dynamic(samples, evs, vdc)
            model = run_path_bench(folder, run, d, evs, vdc, i_a, spec, timeout_s, bench, form,
                                   (vports[0], vports[-1]))
            cmp_ = pathcheck.compare_c2c(evs, res["groups"], model, vdc)
            fig_group = max(cmp_, key=lambda x: x["spread_lsb"])     # the group that sets the figure
            rec.update(figures={"c2c_lsb": res["c2c_lsb"]}, c2c_groups=res["groups"],
                       phase_end_v={str(k): v for k, v in samples.items()},
                       cross_check={"ok": fig_group["ok"], "figure_tap": fig_group["tap"],
                                    "tolerance": list(pathcheck.RATIO_TOL),
                                    "what": "reduced model's spread / measured spread at the address "
                                            "that sets the figure, whatever their size; the other "
                                            "addresses recorded",
                                    "groups": cmp_})
        rec["status"] = "ok"
        if bench == "kickback" and not rec["cross_check"]["ok"]:
            bad = [x for x in rec["cross_check"]["events"] if not x["ok"]]
            rec.update(status="fail", reason=f"cross-check: RC model and waveform disagree on "
                                             f"{len(bad)} event(s): "
                                             + "; ".join(f"e{x['e']} ratio {x['ratio']}" for x in bad[:3]))
        elif bench == "kickback" and not rec["cross_check"]["figure_covered"]:
            rec.update(status="fail", reason="cross-check: " + rec["cross_check"]["figure_note"])
        elif bench == "c2c" and not rec["cross_check"]["ok"]:
            bad = [x for x in rec["cross_check"]["groups"] if x["tap"] == rec["cross_check"]["figure_tap"]]
            rec.update(status="fail", reason="cross-check: reduced model and waveform disagree on the "
                                             "spread that sets the figure, at tap(s) " + ", ".join(
                                                 f"{x['tap']} (ratio {x['ratio']})" for x in bad[:3]))

    return guarded(rec, body)


def mc_vector(r):
    """What a Monte Carlo sample must move: the four channels' DC taps (tapdc) or the string's
    DC taps from the kickback deck's op (kickback, c2c)."""
    if "taps_v" in r:
        return np.array([r["taps_v"][f"OUT{c}"] for c in range(NCH)])
    return np.array(r["dc_taps_v"])


def mc_check(recs, spec, mc_set="ci", nominal_planned=True):
    """Mismatch must move the taps: every pair of samples, and each sample against the nominal
    run at the same corner/supply/form, must differ somewhere by more than 1 uV. With no nominal
    run planned (--mc-only: the samples alone) the samples are held against each other only, and
    the record says so; a lone sample then has nothing to be held against (pass None, said)."""
    mc = spec["monte_carlo"][mc_set]
    samples = [r for r in recs if r["netlist"] == "sample"]
    if not samples:
        return {"run": False, "pass": None, "reason": "no Monte Carlo samples planned"}
    if any(r["status"] != "ok" for r in samples):
        return {"run": False, "pass": False, "reason": "a sample failed"}
    arr = {r["sample"]: mc_vector(r) for r in samples}
    diffs, ok = {}, True
    ks = sorted(arr)
    for i in ks:
        for j in ks:
            if j > i:
                dv = float(np.max(np.abs(arr[i] - arr[j])))
                diffs[f"s{i}-s{j}"] = dv
                ok &= dv > 1e-6
    if not nominal_planned:
        if len(ks) < 2:
            return {"run": False, "pass": None, "max_abs_dv_v": diffs, "threshold_v": 1e-6,
                    "reason": "one sample and no nominal run planned (--mc-only): nothing to hold it against"}
        return {"run": True, "pass": bool(ok), "max_abs_dv_v": diffs, "threshold_v": 1e-6,
                "note": "no nominal run planned (--mc-only): the samples held against each other only"}
    nom = [r for r in recs if r["netlist"] == mc["netlist"] and r["corner"] == mc["corner"]
           and r["supply_v"] == float(mc["supply_v"]) and r["status"] == "ok"]
    if not nom:   # the samples cannot be told from the nominal run: the check fails
        return {"run": True, "pass": False, "max_abs_dv_v": diffs, "threshold_v": 1e-6,
                "reason": "no nominal run (ok) to compare the samples with"}
    vn = mc_vector(nom[0])
    for i in ks:
        dv = float(np.max(np.abs(arr[i] - vn)))
        diffs[f"s{i}-nominal"] = dv
        ok &= dv > 1e-6
    return {"run": True, "pass": bool(ok), "max_abs_dv_v": diffs, "threshold_v": 1e-6}


def spec_name(path):
    """The spec a result was judged by: spec/ladder.yaml, or the path given with --spec."""
    p = Path(path)
    return "spec/ladder.yaml" if p.resolve() == SPEC.resolve() else str(p)


def result_name(bench, events, setting="fast"):
    tag = "" if setting == "fast" else f"_{setting}"
    if bench == "tapdc":
        return f"bench{tag}.json"
    return (f"{bench}.json" if events == "short" else f"{bench}_{events}.json").replace(".json", f"{tag}.json")


def run_line(r):
    """One line per run as it ends (progress) and in the closing table."""
    head = f"{r['name']:<40} {r['status']:<8} {r['seconds']:7.2f}s"
    if r["status"] != "ok":
        return f"{head}  {r.get('reason', '')}"
    f = r["figures"]
    if r["bench"] == "tapdc":
        x = r["cross_check"]
        sr = r.get("second_reader")
        stair = (f"  staircase vs string DC taps {sr['worst_diff_v'] * 1e6:.2f} uV ({sr['worst_diff_lsb']:.4f} LSB)"
                 if sr else "")
        return (f"{head}{stair}  INL {f['inl_lsb']:.5f}  DNL {f['dnl_lsb']:.5f}  c2c(static) {f['c2c_lsb']:.2e}  "
                f"I {f['current_ua']:.3f} uA (kit formula {x['expected_current_ua']:.3f}, "
                f"{x['rel_err'] * 100:+.3f}%"
                + (f"; postsim heads {x['expected_current_ua_postsim']:.3f}, {x['rel_err_postsim'] * 100:+.3f}%"
                   if x["rppd_postsim"] else "") + ")")
    if r["bench"] == "kickback":
        xc = [x["ratio"] for x in r["cross_check"]["events"] if x["ratio"] is not None]
        rec = (f"{f['recovery_ns']:.3f} ns" if f["recovered"]
               else f"> {f['recovery_ns']:.3f} ns (window), {f['left_lsb']:.3g} LSB left")
        return (f"{head}  recovery {rec} (event {f['event']}, {f['term']})  reduced model/measured "
                f"{min(xc):.3f}..{max(xc):.3f}")
    xc = [x["ratio"] for x in r["cross_check"]["groups"] if x["ratio"] is not None]
    return (f"{head}  c2c {f['c2c_lsb']:.4g} LSB  second reader {r['second_reader']['worst_diff_v']:.2g} V"
            + (f"  reduced model/measured {min(xc):.3f}..{max(xc):.3f}" if xc else ""))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ladder.benchrun", description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, type=Path, help="build/ladderN")
    ap.add_argument("--netlist", choices=("schematic", "extracted", "both"), default="both")
    ap.add_argument("--bench", default=",".join(BENCH_NAMES),
                    help=f"comma-separated, of {','.join(BENCH_NAMES)} (default: all)")
    ap.add_argument("--events", choices=kickback.FORMS, default="short",
                    help="kickback/c2c event list (spec kickback.*.short or .full)")
    ap.add_argument("--corners", help="comma-separated spec corners (default: all)")
    ap.add_argument("--supplies", help="comma-separated spec supplies in V (default: all)")
    ap.add_argument("--no-mc", action="store_true", help="leave out the Monte Carlo samples")
    ap.add_argument("--mc-set", default="ci", help="spec monte_carlo set of the samples (default ci)")
    ap.add_argument("--mc-only", action="store_true", help="the Monte Carlo samples alone")
    ap.add_argument("--mc-range", help="START:STOP, the samples of the set to run (seeds stay seed + i)")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT_S, help="per run, seconds")
    ap.add_argument("--taps", type=int, help="tap count (default: from the --out folder name)")
    ap.add_argument("--setting", choices=SETTING_NAMES, default="fast",
                    help="fast (the benches' own decks) or reference (the decks the accuracy checks hold "
                         "them to); a reference run's name and result file end in _reference")
    ap.add_argument("--spec", type=Path, default=SPEC,
                    help="specification (default spec/ladder.yaml): corners, supplies, reference span")
    a = ap.parse_args(argv)

    taps = a.taps
    if taps is None:
        taps = design.taps_of_folder(a.out)
        if taps is None:
            ap.error("give --taps or an --out folder named ladderN")
    benches = [b.strip() for b in a.bench.split(",") if b.strip()]
    if not benches or any(b not in BENCH_NAMES for b in benches):
        ap.error(f"--bench {a.bench!r}: comma-separated names of {BENCH_NAMES}")
    if a.events != "short" and "tapdc" in benches:
        ap.error("--events full is for the kickback and c2c benches")
    spec = load_spec(a.spec)
    d, arch = build_design(a.out, taps)
    if any(b != "tapdc" for b in benches):
        kickback.timing(spec)
    ngdir = kit_ngspice_dir()
    forms = ["schematic", "extracted"] if a.netlist == "both" else [a.netlist]
    corners = [c.strip() for c in a.corners.split(",")] if a.corners else None
    supplies = [float(x) for x in a.supplies.split(",")] if a.supplies else None
    mc_range = None
    if a.mc_range:
        try:
            mc_range = tuple(int(x) for x in a.mc_range.split(":"))
            assert len(mc_range) == 2
        except (ValueError, AssertionError):
            ap.error(f"--mc-range {a.mc_range!r}: give START:STOP")
    runs = plan(spec, forms, benches, a.events, corners, supplies, not a.no_mc, a.mc_set, a.mc_only, mc_range,
                a.setting)
    for r in runs:
        check_sections(ngdir, r["mos"], r["res"])
    netlists = {}   # form -> (text or None, source or reason, path, status if no text)
    for f in forms:
        text, src, path = netlist_for(f, a.out, d)
        status = "ok" if text is not None else "not run"
        if text is not None:
            try:
                check_ports(text, d, f"{f} netlist ({path or src})")
            except BenchError as e:
                text, src, status = None, str(e), "fail"
        netlists[f] = (text, src, path, status)
    templates = {b: (BENCHES / deck_name({"bench": b, "setting": a.setting})).read_text() for b in benches}

    spans = sorted({(r["supply_v"], r["vrefn_v"], r["vrefp_v"]) for r in runs})
    print(f"benchrun: {d.cell}" + (f" (arch {arch})" if arch else "")
          + f", {len(runs)} runs ({', '.join(benches)}; events {a.events}), jobs={a.jobs}; reference "
          + ", ".join(f"{vn:g}..{vp:g} V at {s:g} V" for s, vn, vp in spans)
          + "; one line per run as it ends", flush=True)
    t0 = time.monotonic()

    def one(r):
        rec = execute(r, a.out, d, ngdir, templates[r["bench"]], netlists, a.timeout, spec)
        print(run_line(rec), flush=True)
        return rec

    with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        recs = list(ex.map(one, runs))
    total = time.monotonic() - t0

    (a.out / "results").mkdir(parents=True, exist_ok=True)
    rc = 0
    print()
    for bench in benches:
        br = [r for r in recs if r["bench"] == bench]
        check = mc_check(br, spec, a.mc_set, nominal_planned=not a.mc_only)
        failed = [r["name"] for r in br if r["status"] == "fail"]
        not_run = [r["name"] for r in br if r["status"] == "not run"]
        # ok: every planned run ran and passed its own checks (a run not run is never ok)
        ok = not failed and not not_run and check.get("pass") is not False
        res = {"bench": bench, "events": a.events if bench != "tapdc" else None, "setting": a.setting,
               "deck": deck_name({"bench": bench, "setting": a.setting}), "ok": ok,
               "failed": failed, "not_run": not_run, "taps": taps, "cell": d.cell, "kit": KIT,
               "arch": arch, "spec": spec_name(a.spec), "temperature_c": spec["temperature_c"],
               "reference": {fmt_v(s): {"vrefn_v": vn, "vrefp_v": vp}
                             for s, (vn, vp) in references(spec).items()
                             if any(abs(r["supply_v"] - s) < SAME_V for r in br)},
               "jobs": a.jobs,
               "timeout_s": a.timeout, "total_seconds": round(total, 3),
               "partial": bool(corners or supplies or a.no_mc),
               "netlists": {f: {"status": st, "source": s if t is not None else None,
                                "reason": None if t is not None else s}
                            for f, (t, s, _p, st) in netlists.items()},
               "checks": {"mc_seeds_differ": check}, "runs": br}
        path = a.out / "results" / result_name(bench, a.events, a.setting)
        path.write_text(json.dumps(res, indent=1) + "\n")
        print(f"{bench}: {len(br)} runs, {len(failed)} failed, {len(not_run)} not run; "
              f"Monte Carlo seeds-differ check: {check.get('pass')}; wrote {path}")
        if not_run:   # a run that could not run is never a pass: it fails the step
            print(f"NOT RUN ({bench}): {len(not_run)} run(s) (recorded as not run, never as a pass): "
                  f"{not_run}", file=sys.stderr)
            rc = 1
        if failed or check.get("pass") is False:
            print(f"FAILED ({bench}): {len(failed)} run(s) {failed}"
                  + ("" if check.get("pass") is not False else "; Monte Carlo check failed"),
                  file=sys.stderr)
            rc = 1
    print(f"total {total:.2f} s wall, {len(recs)} runs, jobs={a.jobs}")
    return rc


def cli(argv=None):
    try:
        return main(argv)
    except (BenchError, design.DesignError, OSError, yaml.YAMLError) as e:
        print(f"benchrun: FAILED before running: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(cli())
