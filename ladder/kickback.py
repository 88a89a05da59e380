"""The kickback benches (benches/kickback.spice): event lists, deck values and result readers.

Two benches share the deck: "kickback" (tap recovery, spec kickback.recovery) and "c2c"
(dynamic channel-to-channel, spec kickback.c2c), each in a "short" form (CI) and a "full"
form (`make kickback-full`). Every number comes from spec/ladder.yaml (kickback:); the
figures are computed by ladder.measure from the waveforms this module reads.

Event e of a list comes at t_e = lead + e*T on the channel the list names (the spec lists
them channel by channel, 0, 1, 2, 3, 0, ...; the timing definition needs e mod 4 = channel).
Its window runs to the next event, t_e + window_T*T; its phase (the capacitor on OUTc) to
t_e + hold_T*T.

Levels: the select inputs are logic and swing 0..VDD (the supply); every level that follows
the reference (the string's ends, the precharge levels, the nodesets of taps and tree nodes)
lies on the span VREFN..VREFP of spec reference: (ladder.benchrun.reference), carried by each
run as run["vrefn_v"], run["vrefp_v"].
"""
import re

import numpy as np

NCH = 4
DONE = "KICKBACK_DONE"
OPFILE, WAVEFILE, MEASFILE = "kickback.op.txt", "kickback.wave.txt", "kickback.meas.txt"
BENCHES = {"kickback": "recovery", "c2c": "c2c"}     # bench -> spec kickback: list
FORMS = ("short", "full")

_TAP = re.compile(r"^\s*(?:(\d+)\s*\*?\s*)?N\s*(?:/\s*(\d+))?\s*(?:([+-])\s*(\d+))?\s*$")


class KickbackError(ValueError):
    pass


def tap_of(expr, taps):
    """A tap expression of the spec (an integer, or aN/b+c: N/2, N/2-1, N-1, 3N/4) at N taps."""
    if isinstance(expr, bool):
        raise KickbackError(f"tap {expr!r}: not a tap expression")
    if isinstance(expr, int):
        k = expr
    elif isinstance(expr, str) and expr.strip().isdigit():
        k = int(expr)
    elif isinstance(expr, str) and _TAP.match(expr):
        a, b, sign, c = _TAP.match(expr).groups()
        a, b, c = int(a or 1), int(b or 1), int(c or 0)
        if b == 0:
            raise KickbackError(f"tap {expr!r}: division by zero")
        if (a * taps) % b:
            raise KickbackError(f"tap {expr!r}: {a}*{taps}/{b} is not whole")
        k = a * taps // b + (c if sign != "-" else -c)
    else:
        raise KickbackError(f"tap {expr!r}: not a tap expression (integer or aN/b+c)")
    if not 0 <= k < taps:
        raise KickbackError(f"tap {expr!r} is {k}, outside 0..{taps - 1}")
    return k


def span_of_run(run):
    """(VREFN, VREFP) of a planned run (ladder.benchrun.plan puts them there from spec
    reference:); a run without them is refused, never given a default."""
    try:
        vn, vp = float(run["vrefn_v"]), float(run["vrefp_v"])
    except (KeyError, TypeError, ValueError):
        raise KickbackError(f"run {run.get('name', '?')}: no reference span (vrefn_v, vrefp_v)") from None
    check_span((vn, vp), run.get("supply_v"))
    return vn, vp


def check_span(span, supply=None):
    """Refuse a span that is not two finite numbers with VREFN < VREFP (within 0..supply when
    the supply is given)."""
    try:
        vn, vp = (float(x) for x in span)
    except (TypeError, ValueError):
        raise KickbackError(f"reference span {span!r}: not (VREFN, VREFP)") from None
    if not (np.isfinite(vn) and np.isfinite(vp) and vn < vp):
        raise KickbackError(f"reference span {vn!r}..{vp!r} V: needs finite VREFN < VREFP")
    if supply is not None and not (0.0 <= vn and vp <= float(supply) + 1e-12):
        raise KickbackError(f"reference span {vn:g}..{vp:g} V lies outside 0..{float(supply):g} V (the supply)")
    return vn, vp


def level_of(frac, span):
    """The voltage at a fraction of the span: VREFN + frac * (VREFP - VREFN)."""
    vn, vp = check_span(span)
    return vn + float(frac) * (vp - vn)


def precharge_of(pre, k, taps):
    """Precharge level as a fraction of the span: 'far' -> the end farthest from tap k."""
    if pre == "far":
        return 0.0 if 2 * k >= taps - 1 else 1.0
    if isinstance(pre, bool) or not isinstance(pre, (int, float)) or not 0.0 <= float(pre) <= 1.0:
        raise KickbackError(f"precharge {pre!r}: 'far' or a fraction 0..1 of the span")
    return float(pre)


def timing(spec):
    """The bench's times in seconds from spec kickback:."""
    kb = spec.get("kickback")
    if not isinstance(kb, dict):
        raise KickbackError("spec: no kickback: section")
    try:
        for key in ("period_T", "channels"):
            if isinstance(kb[key], bool) or not isinstance(kb[key], int):
                raise ValueError(f"{key} {kb[key]!r} is not a whole number")
        rate = float(kb["rate_msps"])
        if not rate > 0:
            raise ValueError(f"rate_msps {kb['rate_msps']!r} is not positive")
        t = 1.0 / (rate * 1e6)
        out = dict(T=t, period=int(kb["period_T"]) * t, hold=float(kb["hold_T"]) * t,
                   window=float(kb["window_T"]) * t, lead=float(kb["lead_ns"]) * 1e-9,
                   edge=float(kb["edge_ps"]) * 1e-12, cload=float(kb["load_pf"]) * 1e-12,
                   band_lsb=float(kb["band_lsb"]), channels=int(kb["channels"]))
    except (KeyError, TypeError, ValueError) as e:
        raise KickbackError(f"spec kickback: {e!r}") from None
    if out["channels"] != NCH or int(kb["period_T"]) != NCH:
        raise KickbackError(f"spec kickback: {out['channels']} channels, period {kb['period_T']}T; "
                            f"the bench has {NCH} channels phased T apart")
    if not (0 < out["window"] <= out["T"] < out["hold"] < out["period"] and 3 * out["edge"] < out["lead"]):
        # the precharge switch opens 3 edges before an event (bench_sources)
        raise KickbackError("spec kickback: needs 0 < window <= T < hold < period and 3 * edge < lead")
    return out


def events(spec, bench, form, taps):
    """The event list of a bench and form at N taps: dicts e, ch, tap, pre (fraction), t (s),
    t_window_end, t_phase_end, prev_tap (the channel's address before the event)."""
    if bench not in BENCHES or form not in FORMS:
        raise KickbackError(f"bench {bench!r} form {form!r}")
    tm = timing(spec)
    try:
        raw = spec["kickback"][BENCHES[bench]][form]
    except (KeyError, TypeError):
        raise KickbackError(f"spec kickback.{BENCHES[bench]}.{form} missing") from None
    if not isinstance(raw, list) or not raw:
        raise KickbackError(f"spec kickback.{BENCHES[bench]}.{form}: not a list of events")
    out, last = [], {}
    for e, item in enumerate(raw):
        if not (isinstance(item, list) and len(item) == 3):
            raise KickbackError(f"event {e}: {item!r} is not [channel, tap, precharge]")
        ch, texpr, pre = item
        if ch != e % NCH:
            raise KickbackError(f"event {e}: channel {ch!r}; the phases need channel {e % NCH}")
        k = tap_of(texpr, taps)
        p = precharge_of(pre, k, taps)
        te = tm["lead"] + e * tm["T"]
        out.append(dict(e=e, ch=ch, tap=k, pre=p, t=te, t_window_end=te + tm["window"],
                        t_phase_end=te + tm["hold"], prev_tap=last.get(ch)))
        last[ch] = k
    for ev in out:   # before its first event a channel sits on the tap nearest its precharge
        if ev["prev_tap"] is None:
            ev["prev_tap"] = int(round(ev["pre"] * (taps - 1)))
    return out


def t_stop(evs, bench, spec):
    """End of the transient: the last window's end, or (c2c) the last phase's end."""
    timing(spec)     # refuses a garbled kickback section
    end = max(ev["t_window_end"] for ev in evs)
    if bench == "c2c":
        end = max(end, max(ev["t_phase_end"] for ev in evs))
    return end


def first_address(evs, c):
    for ev in evs:
        if ev["ch"] == c:
            return ev["prev_tap"]
    return 0


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def bench_sources(evs, spec, taps, supply, span):
    """Address PWLs (VA<c>_<b>, logic: 0 or the supply), connect/precharge controls (0/1 V, the
    bench switches') and precharge levels (VPRE<c>: the event's fraction of the span,
    VREFN + pre * (VREFP - VREFN); span = (VREFN, VREFP))."""
    check_span(span, supply)
    tm = timing(spec)
    bits = taps.bit_length() - 1
    edge, gap = tm["edge"], 2 * tm["edge"]
    stop = t_stop(evs, "c2c", spec) + tm["T"]
    lines = []
    for c in range(NCH):
        evc = [ev for ev in evs if ev["ch"] == c]
        a0 = first_address(evs, c)
        lines.append(f"* channel {c}: events {[ev['e'] for ev in evc]} to taps {[ev['tap'] for ev in evc]}")
        for b in range(bits):
            pts = [(0.0, supply * ((a0 >> b) & 1))]
            for ev in evc:
                v1 = supply * ((ev["tap"] >> b) & 1)
                pts += [(ev["t"], pts[-1][1]), (ev["t"] + edge, v1)]
            pts.append((stop, pts[-1][1]))
            lines.append(f"VA{c}_{b} sel{c}_{b} 0 {_pwl(pts)}")
        con, cpre = [(0.0, 0.0)], [(0.0, 1.0)]
        lev = [(0.0, level_of(evc[0]["pre"], span))] if evc else [(0.0, float(span[0]))]
        for n, ev in enumerate(evc):
            te, tend = ev["t"], ev["t_phase_end"]
            cpre += [(te - gap - edge, 1.0), (te - gap, 0.0)]           # precharge off ...
            con += [(te, 0.0), (te + edge, 1.0), (tend, 1.0), (tend + edge, 0.0)]   # ... then on
            if n + 1 < len(evc):
                cpre += [(tend + gap, 0.0), (tend + gap + edge, 1.0)]    # off the ladder: precharge
                lev += [(tend, lev[-1][1]), (tend + edge, level_of(evc[n + 1]["pre"], span))]
        for name, pts in ((f"VCON{c} con{c}", con), (f"VCPRE{c} cpre{c}", cpre), (f"VPRE{c} pre{c}", lev)):
            pts.append((stop, pts[-1][1]))
            lines.append(f"{name} 0 {_pwl(pts)}")
    return "\n".join(lines)


def nodesets(netlist_text, addresses, taps, supply, span):
    """.nodeset lines: string taps on the divider between VREFN and VREFP (span), tree nodes on
    the value of the tap their channel's address (addresses[c]) reaches, the address inverters'
    outputs on their logic rail (0 or the supply). Only nets the netlist has (an extracted
    netlist keeps the labelled ones)."""
    vn, vp = check_span(span, supply)

    def tap_v(k):
        return vn + (vp - vn) * k / (taps - 1)

    words = set(w.upper() for w in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", netlist_text))
    bits = taps.bit_length() - 1
    vals = []
    for k in range(1, taps - 1):
        if f"T{k}" in words:
            vals.append((f"t{k}", tap_v(k)))
    for c in range(NCH):
        a = addresses[c]
        for b in range(bits):
            if f"SB{c}_{b}" in words:
                vals.append((f"sb{c}_{b}", supply * (1 - ((a >> b) & 1))))
        for level in range(1, bits):
            for j in range(taps >> level):
                if f"N{c}_{level}_{j}" in words:
                    k = j * (1 << level) + (a % (1 << level))
                    vals.append((f"n{c}_{level}_{j}", tap_v(k)))
        # two-level tree (arch tree2): group buses on the tap of their group the low address
        # bits pick; one-hot decode lines on their logic level
        g_n = 1 << (bits // 2)
        low = a % g_n
        for g in range(taps // g_n if g_n * g_n == taps else 0):
            if f"B{c}_{g}" in words:
                vals.append((f"b{c}_{g}", tap_v(g * g_n + low)))
            for name, on in ((f"DL{c}_{g}", g == low), (f"DH{c}_{g}", g == a // g_n)):
                if name in words:
                    vals.append((name.lower(), supply if on else 0.0))
                    vals.append((name.lower().replace("dl", "dlb", 1).replace("dh", "dhb", 1), 0.0 if on else supply))
    items = [f"v(xdut.{n})={v:.6g}" for n, v in vals]
    return "\n".join(".nodeset " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6))


def op_vectors(taps):
    return (["v(vrefn)"] + [f"v(xdut.t{k})" for k in range(1, taps - 1)] + ["v(vrefp)", "i_vrefp"]
            + [f"v(out{c})" for c in range(NCH)])


def tap_vectors(taps):
    return [f"v(xdut.t{k})" for k in range(1, taps - 1)]


def meas_lines(evs, bench):
    """The second reader: ngspice's `meas ... find v(cs<c>) at=` at each event's window end
    (both benches) and phase end (c2c), echoed as `name value`."""
    out = []
    for ev in evs:
        for what, t in (("win", ev["t_window_end"]), ("ph", ev["t_phase_end"])):
            if what == "ph" and bench != "c2c":
                continue
            name = f"{what}_e{ev['e']}"
            out.append(f"meas tran {name} find v(cs{ev['ch']}) at={t:.9g}")
            out.append(f'echo "{name} $&{name}" >> {MEASFILE}')
    return "\n".join(out)


def fmt_span(x):
    """A reference level in a deck: nine significant digits (the spec's value, not a rounding)."""
    return f"{float(x):.9g}"


# Solver settings of the kickback deck. "fast" is the benches' own, chosen by measurement
# (benches/README.md, "Settings of the kickback and c2c decks"): KLU, the op read from the
# transient's first point and only the read vectors saved; the largest step stays 25 ps, because
# a longer one fails the accuracy check (ladder.accuracy): at 100 ps the 16-tap binary ladder's
# extracted netlist at ss left its event capacitor 22.9 uV from the reference at a window's end
# (limit 20 uV), and at 50 ps the 64-tap chosen design's sub-nanosecond string-tap times (0.37 ns)
# came out 2.3 % from the reference's (limit 2 %). "reference" is the deck as it was before
# (ngspice's default Sparse solver, the largest step half an edge, a separate op, every vector
# saved), kept for the accuracy check that holds the fast setting against it.
SETTINGS = {
    "fast": dict(klu=True, tmax_s=25e-12, op="tran", save="read"),
    "reference": dict(klu=False, tmax_s=None, op="separate", save="all"),
}
SETTING_NAMES = tuple(SETTINGS)
# The benchmark's steps between the two and beyond the fast one (ladder.benchspeed, make
# bench-speed), one lever at a time; never a setting of the flow's runs (benchrun.plan refuses them).
LEVERS = {
    "lever_klu": dict(klu=True, tmax_s=25e-12, op="separate", save="all"),
    "lever_klu_op": dict(klu=True, tmax_s=25e-12, op="tran", save="all"),
    "lever_fast_50ps": dict(klu=True, tmax_s=50e-12, op="tran", save="read"),
    "lever_fast_100ps": dict(klu=True, tmax_s=100e-12, op="tran", save="read"),
}


def setting_of(run):
    name = run.get("setting", "fast")
    known = {**SETTINGS, **LEVERS}
    if name not in known:
        raise KickbackError(f"setting {name!r}: one of {SETTING_NAMES} (or a benchmark lever {tuple(LEVERS)})")
    return name, known[name]


def tmax_of(setting, tm):
    """The transient's largest step: the setting's, or (reference) half an edge."""
    return setting["tmax_s"] if setting["tmax_s"] is not None else tm["edge"] / 2


def op_from_tran(vecs, opfile, header_echo):
    """Control lines that write the transient's first point (its initial operating point) of
    `vecs` to `opfile` as one row, in the format of a separate op's wrdata (a scale column,
    then the vectors in order): the values go into a new plot of length-1 vectors, written,
    and the transient's plot is made current again. Needs `let i_vrefp = -i(vrefp)` first when
    i_vrefp is among the vectors (it is made here)."""
    lines = ["let i_vrefp = -i(vrefp)", "set tranplot = $curplot", "setplot new"]
    names = []
    for i, v in enumerate(vecs):
        lines.append(f"let op_{i} = {{$tranplot}}.{v}[0]")
        names.append(f"op_{i}")
    lines += [header_echo, "set appendwrite", f"wrdata {opfile} {' '.join(names)}", "unset appendwrite",
              "setplot $tranplot"]
    return "\n".join(lines)


def control_values(run, taps, setting):
    """SOLVER_OPTIONS, SAVE_LINE, OP_BEFORE_TRAN and OP_FROM_TRAN of a setting."""
    name = run.get("setting", "fast")
    vecs = op_vectors(taps)

    def head(what):
        return f'echo "# kickback {run["name"]} op ({what}): the plot\'s scale, then {" ".join(vecs)}" > {OPFILE}'
    if setting["op"] == "separate":
        before = "\n".join(["op", "let i_vrefp = -i(vrefp)", head("separate op"), "set appendwrite",
                            f"wrdata {OPFILE} {' '.join(vecs)}", "unset appendwrite"])
        after = f"* setting {name}: the op was solved before the transient"
    else:
        before = f"* setting {name}: no separate op; the op is the transient's first point"
        after = op_from_tran(vecs, OPFILE, head("the transient's first point"))
    if setting["save"] == "read":
        saved = (["v(vrefn)", "v(vrefp)", "i(vrefp)"] + [f"v(cs{c})" for c in range(NCH)]
                 + [f"v(out{c})" for c in range(NCH)] + tap_vectors(taps))
        save = "save " + " ".join(saved)
    else:
        save = f"* setting {name}: every vector saved"
    solver = ".options klu" if setting["klu"] else f"* setting {name}: ngspice's default solver (Sparse)"
    return {"SOLVER_OPTIONS": solver, "SAVE_LINE": save, "OP_BEFORE_TRAN": before, "OP_FROM_TRAN": after}


def deck_values(run, d, netlist_name, netlist_text, spec, bench, form, wrap, fmt_v):
    tm = timing(spec)
    _name, setting = setting_of(run)
    evs = events(spec, bench, form, d.taps)
    supply = float(run["supply_v"])
    span = span_of_run(run)
    seed = (f".option seed={run['seed']}" if run["seed"] is not None
            else "* no mismatch sections: no seed")
    return {
        "RUN": run["name"], "MOS_SECTION": run["mos"], "RES_SECTION": run["res"],
        "NETLIST": netlist_name, "CELL": d.cell, "TEMP_C": fmt_v(run["temp_c"]),
        "SUPPLY": fmt_v(supply), "VREFN_V": fmt_span(span[0]), "VREFP_V": fmt_span(span[1]),
        "SEED_LINE": seed,
        "DUT_PINS": wrap([p.lower() for p in d.ports]),
        "CLOAD": f"{tm['cload']:.6g}",
        "BENCH_SOURCES": bench_sources(evs, spec, d.taps, supply, span),
        "NODESETS": nodesets(netlist_text, {c: first_address(evs, c) for c in range(NCH)}, d.taps,
                             supply, span),
        "TAP_VECTORS": " ".join(tap_vectors(d.taps)),
        "TSTEP": f"{tm['edge'] / 5:.6g}", "TSTOP": f"{t_stop(evs, bench, spec) + tm['edge']:.9g}",
        "TMAX": f"{tmax_of(setting, tm):.6g}",
        "MEAS_LINES": meas_lines(evs, bench),
        "WAVEFILE": WAVEFILE, "MEASFILE": MEASFILE,
        **control_values(run, d.taps, setting),
    }


# ---- readers ----------------------------------------------------------------------------------

def numeric_rows(text, what, error=None):
    """The rows of a plain-text result file ('#' lines and blank lines skipped), each a list of
    finite floats; a field that does not parse or is not finite raises `error` (KickbackError)."""
    error = error or KickbackError
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        try:
            vals = [float(x) for x in s.split()]
        except ValueError:
            raise error(f"{what} line {n}: unparsable: {s[:80]!r}") from None
        if not all(np.isfinite(vals)):
            raise error(f"{what} line {n}: non-finite value")
        rows.append(vals)
    return rows



def parse_op(text, taps):
    """OPFILE -> (V of t0..t(N-1), I out of VREFP in A, V(OUT0..3)). One row: the op plot's
    scale (ignored), then the OP_VECTORS in order (t0 and t(N-1) there are the VREFN/VREFP
    ports)."""
    rows = numeric_rows(text, OPFILE)
    want = 1 + len(op_vectors(taps))
    if len(rows) != 1 or len(rows[0]) != want:
        raise KickbackError(f"{OPFILE}: {len(rows)} rows of {[len(r) for r in rows][:3]} values, "
                            f"expected one row of {want}")
    r = np.array(rows[0][1:])
    return r[:taps].copy(), float(r[taps]), r[taps + 1:].copy()


def dc_taps(ports_and_taps, out_dc, evs, taps):
    """The DC value of every tap as OUTc delivers it: the inner taps are the string's own nodes;
    the two ends are the VREFN/VREFP ports in the op, which in an extracted netlist lie behind
    the rails' wiring, so each end takes the op's V(OUTc) of a channel whose first address is
    that end (no DC current flows through a tree), where there is one. Returns (values, where
    each end came from)."""
    v = np.array(ports_and_taps, dtype=float)
    src = {}
    for k in (0, taps - 1):
        chans = [c for c in range(NCH) if first_address(evs, c) == k]
        if chans:
            v[k] = float(np.mean([out_dc[c] for c in chans]))
            src[str(k)] = f"op V(OUT{chans[0]})" + (f" (mean of {len(chans)} channels)" if len(chans) > 1 else "")
        else:
            src[str(k)] = "op port"
    return v, src


def time_table(text, what, ncols, min_rows, error=None):
    """A waveform file written by wrdata (a time column, then ncols - 1 vectors) -> array (n, ncols):
    at least min_rows time points, every row ncols values, time strictly increasing; else `error`."""
    error = error or KickbackError
    rows = numeric_rows(text, what, error)
    if len(rows) < min_rows:
        raise error(f"{what}: {len(rows)} time points")
    bad = [i for i, r in enumerate(rows) if len(r) != ncols]
    if bad:
        raise error(f"{what}: line {bad[0] + 1} has {len(rows[bad[0]])} values, expected {ncols}")
    a = np.array(rows)
    if not np.all(np.diff(a[:, 0]) > 0):
        raise error(f"{what}: time does not increase")
    return a


def parse_wave(text, taps):
    """WAVEFILE -> (t, cs (4, n), out (4, n), inner taps (N-2, n)); time strictly increasing."""
    a = time_table(text, WAVEFILE, 1 + 2 * NCH + (taps - 2), 10)
    t = a[:, 0]
    return t, a[:, 1:1 + NCH].T.copy(), a[:, 1 + NCH:1 + 2 * NCH].T.copy(), a[:, 1 + 2 * NCH:].T.copy()


def parse_meas(text, evs, bench):
    """MEASFILE -> {name: value}; every expected name once."""
    want = [f"win_e{ev['e']}" for ev in evs] + ([f"ph_e{ev['e']}" for ev in evs] if bench == "c2c" else [])
    got = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        if len(w) != 2:
            raise KickbackError(f"{MEASFILE} line {n}: {s!r}")
        try:
            v = float(w[1])
        except ValueError:
            raise KickbackError(f"{MEASFILE} line {n}: {s!r} (a meas that failed)") from None
        if w[0] in got:
            raise KickbackError(f"{MEASFILE}: {w[0]} twice")
        got[w[0]] = v
    missing = [x for x in want if x not in got]
    if missing:
        raise KickbackError(f"{MEASFILE}: missing {missing[:4]}")
    return got
