"""Independent cross-check of the kickback bench: a reduced model of the event sequence,
simulated apart (benches/switch_path.spice).

The model is built from sources other than the kickback waveform and the ladder's netlist:
  * the string as an RC line: segment i an ideal resistor (V(t(i+1)) - V(ti)) / I from the
    kickback run's DC op; inner tap j a capacitor C_TERM_F_PER_UM * (W of every transistor
    terminal the design puts on tap j) (kit facts: an off transmission gate loads a bus with
    1.6..1.74 fF per um of W);
  * for each event, only the devices the design puts between its tap and OUTc at its address
    (models, W, L; gates on their rails), each path node with its own terminal capacitance,
    joined to its channel's capacitor by a bench switch closed for the event's phase;
  * the four 0.5 pF capacitors with the bench's own precharge switches and levels (the same
    event list), so a channel holding its tap while the next one moves is in the model.
It leaves out the off branches of the trees (their resistance; their capacitance is counted
on the path nodes), the address inverters and the wiring.

ladder.benchrun compares, per event, the times model and waveform need to bring the event's
capacitor down to a common deviation L = max(band, deviation either has left at the window's
end): their ratio must lie within RATIO_TOL (0.6..1.4). With exponential settling the ratio is the ratio
of the time constants: a factor of 2 in R or C gives 2 (or 0.5); a reading before the event or
on the wrong edge, or a wrong tap, moves it far outside. The kicked tap is compared the same
way and recorded (TAP_RATIO_TOL); it gates only when it sets the figure.
"""
import re

import numpy as np

from .kickback import numeric_rows

PATHFILE = "switch_path.out.txt"
DONE = "SWITCH_PATH_DONE"
C_TERM_F_PER_UM = 0.85e-15        # per transistor source/drain terminal on a node, per um of W
RATIO_TOL = (0.6, 1.4)            # model / waveform, OUT time and c2c spread (0.72..1.24 seen; x2 falls outside)
                                  # and model c2c spread / measured spread
TAP_RATIO_TOL = (0.6, 1.67)       # kicked-tap term, recorded (see the module text)
TAP_MIN_PEAK = 2.0                # x band: the model's kicked-tap peak above which it is compared


class PathError(ValueError):
    pass


_GATE_NET = re.compile(r"^(SEL|SB|DLB|DL|DHB|DH)(\d+)_(\d+)$", re.I)


def gate_level(net, address, taps=None):
    """Logic level (0 or 1) of a gate net at an address: SEL<c>_<b> = bit b, SB<c>_<b> = its
    complement; the tree2 decoder lines (taps, the tap count, needed for them): DL<c>_<i> = 1
    when the low bits of the address (ladder.leaves.tree2.split) equal i, DLB<c>_<i> its
    complement, DH<c>_<g> = 1 when the high bits equal g, DHB<c>_<g> its complement.
    None for any other net."""
    m = _GATE_NET.match(net)
    if not m:
        return None
    kind, idx = m.group(1).upper(), int(m.group(3))
    if kind in ("SEL", "SB"):
        bit = (address >> idx) & 1
        return bit if kind == "SEL" else 1 - bit
    if taps is None:
        raise PathError(f"{net}: a decoder line; gate_level needs the tap count")
    from .leaves.tree2 import split
    g, lb = split(taps)
    part = address & (g - 1) if kind.startswith("DL") else address >> lb
    on = 1 if part == idx else 0
    return on if kind in ("DL", "DH") else 1 - on


def path(d, c, k, tap_net):
    """Stages from tap k to OUT<c> at address k: [(from_net, to_net, [devices in parallel])].
    A device conducts when its gate is on (nmos gate high, pmos gate low); the gates read are
    channel c's select nets and (tree2) decoder lines. Raises if the path is not one chain.
    Binary: one stage per address bit; tree2: tap -> B<c>_<g> -> OUT<c>."""
    out = f"OUT{c}"
    cond = {}
    for x in d.devices:
        if x.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        g = gate_level(x.terms[1], k, d.taps)
        if g is None or not re.match(rf"^(SEL|SB|DLB|DL|DHB|DH){c}_", x.terms[1], re.I):
            continue
        if (x.model == "sg13_lv_nmos" and g == 1) or (x.model == "sg13_lv_pmos" and g == 0):
            a, b = x.terms[0], x.terms[2]
            cond.setdefault(frozenset((a, b)), []).append(x)
    adj = {}
    for pair, devs in cond.items():
        a, b = tuple(pair)
        adj.setdefault(a, []).append((b, devs))
        adj.setdefault(b, []).append((a, devs))
    start = tap_net(k, d.taps)
    stages, node, prev = [], start, None
    while node != out:
        nxt = [(n, devs) for n, devs in adj.get(node, []) if n != prev]
        if len(nxt) != 1:
            raise PathError(f"channel {c} address {k}: {len(nxt)} conducting branches at {node}")
        n, devs = nxt[0]
        stages.append((node, n, devs))
        prev, node = node, n
        if len(stages) > 64:
            raise PathError("path does not end at OUT")
    return stages


def node_cap_f(d, net):
    """C_TERM_F_PER_UM * W summed over the transistor source/drain terminals on a net."""
    w = sum(x.w for x in d.devices if x.model != "rppd" for t in (x.terms[0], x.terms[2]) if t == net)
    return C_TERM_F_PER_UM * w


def segments_ohm(vdc, i_a):
    """The string's segment resistances from the DC op: (V(t(i+1)) - V(ti)) / I."""
    v = np.asarray(vdc, dtype=float)
    if not i_a > 0:
        raise PathError(f"string current {i_a!r} A is not positive")
    r = np.diff(v) / i_a
    if not np.all(r > 0):
        raise PathError("DC op taps do not rise from VREFN to VREFP")
    return r


def r_thevenin(vdc, i_a, k):
    v = np.asarray(vdc, dtype=float)
    if not i_a > 0:
        raise PathError(f"string current {i_a!r} A is not positive")
    return float((v[k] - v[0]) * (v[-1] - v[k]) / (i_a * (v[-1] - v[0])))


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def rail_ohm(vdc, ports, i_a):
    """The rails' wiring from the VREFN/VREFP ports to the string's ends, from the DC op: the
    drop between a port and the end tap as OUTc reads it, over the string current (1 mOhm when
    there is none, as on the schematic netlist)."""
    v = np.asarray(vdc, dtype=float)
    if not i_a > 0:
        raise PathError(f"string current {i_a!r} A is not positive")
    return max((v[0] - ports[0]) / i_a, 1e-3), max((ports[1] - v[-1]) / i_a, 1e-3)


def circuits(d, evs, vdc, i_a, cload, edge, t_stop, tap_net, fmt, precharge_sources, ports=None):
    """Deck pieces (CIRCUITS, VECTORS) of the reduced model of the whole event sequence.
    precharge_sources: the bench's VCPRE<c>/VPRE<c> lines (ladder.kickback.bench_sources);
    ports: the op's V(VREFN), V(VREFP) (the ends then sit behind the rails' wiring, rail_ohm)."""
    v = np.asarray(vdc, dtype=float)
    n = v.size
    r = segments_ohm(v, i_a)
    ctap = [node_cap_f(d, tap_net(j, d.taps)) for j in range(n)]
    ports = (float(v[0]), float(v[-1])) if ports is None else (float(ports[0]), float(ports[1]))
    rn, rp = rail_ohm(v, ports, i_a)
    lines = ["* the string as an RC line (resistors from the DC op), the rails' wiring to the ports",
             f"VN vn 0 {ports[0]:.9g}", f"RWN vn sn_0 {rn:.9g}",
             f"VP vp 0 {ports[1]:.9g}", f"RWP vp sn_{n - 1} {rp:.9g}"]
    for j in range(n - 1):
        lines.append(f"RS{j} sn_{j} sn_{j + 1} {r[j]:.9g}")
    for j in range(1, n - 1):
        lines.append(f"CT{j} sn_{j} 0 {ctap[j]:.6g}")
    lines.append("* the four sampling capacitors and the bench's precharge switches and levels")
    lines.append(".model swbench sw vt=0.5 vh=0 ron=1 roff=1e12")
    for c in range(4):
        lines.append(f"CS{c} cs{c} 0 {cload:.6g}")
        lines.append(f"SPRE{c} cs{c} pre{c} cpre{c} 0 swbench")
    lines += [ln for ln in precharge_sources.splitlines()
              if ln.startswith(("VCPRE", "VPRE"))]
    pwl_end = max(max(ev["t_phase_end"] for ev in evs), t_stop) + 2 * edge   # past every edge
    for ev in evs:
        e, k, c = ev["e"], ev["tap"], ev["ch"]
        st = path(d, c, k, tap_net)
        lines.append(f"* event {e}: channel {c}, tap {k}, {len(st)} path stages, "
                     f"R_th {r_thevenin(v, i_a, k):.6g} ohm")
        prev = f"sn_{k}"
        for i, (_a, b, devs) in enumerate(st):
            node = f"p{e}_{i + 1}"
            for j, x in enumerate(devs):
                g = "vdd" if x.model == "sg13_lv_nmos" else "0"
                bulk = "vss" if x.model == "sg13_lv_nmos" else "vdd"
                lines.append(f"XM{e}_{i}_{j} {prev} {g} {node} {bulk} {x.model} "
                             f"w={fmt(x.w)} l={fmt(x.l)} ng=1 m=1")
            lines.append(f"CP{e}_{i + 1} {node} 0 {node_cap_f(d, b):.6g}")
            prev = node
        te, tend = ev["t"], ev["t_phase_end"]
        pts = [(0.0, 0.0), (te, 0.0), (te + edge, 1.0), (tend, 1.0), (tend + edge, 0.0), (pwl_end, 0.0)]
        lines.append(f"VG{e} g{e} 0 {_pwl(pts)}")
        lines.append(f"SE{e} {prev} cs{c} g{e} 0 swbench")
    taps = sorted({ev["tap"] for ev in evs if ev["tap"] not in (0, n - 1)})
    vecs = [f"v(cs{c})" for c in range(4)] + [f"v(sn_{k})" for k in taps]
    return "\n".join(lines), vecs, taps


def parse(text, evs, taps_model):
    """PATHFILE -> (t, cs (4, n), {tap: V(tap) in the model})."""
    want = " ".join([f"v(cs{c})" for c in range(4)] + [f"v(sn_{k})" for k in taps_model])
    head = next((ln for ln in text.splitlines() if ln.startswith("# switch_path")), None)
    if head is None or not head.rstrip().endswith(": time " + want):
        raise PathError(f"{PATHFILE}: header does not name the columns time {want}")
    rows = numeric_rows(text, PATHFILE, PathError)
    ncol = 1 + 4 + len(taps_model)
    bad = [i for i, r in enumerate(rows) if len(r) != ncol]
    if bad:
        raise PathError(f"{PATHFILE}: data row {bad[0] + 1} has {len(rows[bad[0]])} values, expected {ncol}")
    if len(rows) < 10:
        raise PathError(f"{PATHFILE}: {len(rows)} time points")
    a = np.array(rows)
    t = a[:, 0]
    if not np.all(np.diff(t) > 0):
        raise PathError(f"{PATHFILE}: time does not increase")
    return t, a[:, 1:5].T.copy(), {k: a[:, 5 + i].copy() for i, k in enumerate(taps_model)}


def time_to(t, dev, t0, t1, level):
    """Time after t0 at which dev comes down to `level` for the last time inside [t0, t1]
    (linear interpolation); None if dev(t1) is above it; 0.0 if never above it."""
    t = np.asarray(t, dtype=float)
    m = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[m], [t1]])
    dw = np.concatenate([[np.interp(t0, t, dev)], np.asarray(dev)[m], [np.interp(t1, t, dev)]])
    if dw[-1] > level:
        return None
    out = np.nonzero(dw > level)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    f = (dw[i] - level) / (dw[i] - dw[i + 1])
    return float(tw[i] + f * (tw[i + 1] - tw[i]) - t0)


def compare_event(t_meas, dev_meas, t_mod, dev_mod, ev, window_end, band):
    """Model against waveform for one event: L = max(band, deviation either has left at the
    window's end); ratio = model's time to L / waveform's time to L (both within the window).
    dev_*: deviations in LSB over each one's time axis."""
    left_meas = float(np.interp(window_end, t_meas, dev_meas))
    left_mod = float(np.interp(window_end, t_mod, dev_mod))
    level = max(band, left_meas, left_mod)
    a = time_to(t_mod, dev_mod, ev["t"], window_end, level)
    b = time_to(t_meas, dev_meas, ev["t"], window_end, level)
    res = {"e": ev["e"], "level_lsb": level, "left_meas_lsb": left_meas, "left_model_lsb": left_mod,
           "t_model_ns": None if a is None else a * 1e9, "t_meas_ns": None if b is None else b * 1e9}
    if a is None or b is None or a <= 0 or b <= 0:
        res.update(ratio=None, ok=False, why="no time to compare (one of them never leaves the level "
                                             "or is still above it)")
    else:
        res.update(ratio=a / b, ok=bool(RATIO_TOL[0] <= a / b <= RATIO_TOL[1]))
    return res


def compare_run(evs, t, cs, taps_w, vdc, model, band):
    """Every event of a kickback run against the reduced model: OUT term (gates) and the kicked
    tap (recorded when the model's tap leaves the band by TAP_MIN_PEAK times)."""
    v = np.asarray(vdc, dtype=float)
    q = (v[-1] - v[0]) / (v.size - 1)
    tm, csm, tapm = model
    out = []
    for ev in evs:
        vk = v[ev["tap"]]
        we = ev["t_window_end"]
        x = compare_event(t, np.abs(cs[ev["ch"]] - vk) / q, tm, np.abs(csm[ev["ch"]] - vk) / q, ev, we, band)
        x["tap"] = None
        k = ev["tap"]
        if k in tapm:
            dm = np.abs(tapm[k] - vk) / q
            sel = (tm >= ev["t"]) & (tm <= we)
            if np.max(dm[sel]) >= TAP_MIN_PEAK * band:
                y = compare_event(t, np.abs(taps_w[k - 1] - vk) / q, tm, dm, ev, we, band)
                y["within"] = y["ratio"] is not None and TAP_RATIO_TOL[0] <= y["ratio"] <= TAP_RATIO_TOL[1]
                y.pop("ok")
                x["tap"] = y
        out.append(x)
    return out


def compare_c2c(evs, groups_meas, model, vdc):
    """The c2c bench against the reduced model of its event sequence: per address group, the
    model's spread of the four capacitors at the end of their phases over the measured one.
    ok: the ratio lies within RATIO_TOL, whatever the size of the two spreads (a factor of 2
    must fall outside at the size of the figure the check guards: the 256-tap figures lie near
    0.003..0.015 LSB, far below the 0.1 LSB row); a measured spread of zero leaves no ratio and
    fails. ladder.benchrun gates on the group that sets the figure (the largest measured
    spread); the others are recorded (the model leaves out the wiring, which at the end taps,
    where the switches are strongest, is a larger share of the path: extracted end taps came
    out at 0.3..0.55)."""
    from .measure import c2c_groups
    v = np.asarray(vdc, dtype=float)
    q = (v[-1] - v[0]) / (v.size - 1)
    tm, csm, _taps = model
    out = []
    for g, gm in zip(c2c_groups(evs), groups_meas):
        vals = [float(np.interp(ev["t_phase_end"], tm, csm[ev["ch"]])) for ev in g]
        sm = (max(vals) - min(vals)) / q
        meas = gm["spread_lsb"]
        r = float(sm / meas) if meas > 0 else None
        out.append({"tap": g[0]["tap"], "model_spread_lsb": sm, "spread_lsb": meas, "ratio": r,
                    "ok": bool(r is not None and RATIO_TOL[0] <= r <= RATIO_TOL[1])})
    return out
