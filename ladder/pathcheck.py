"""Independent cross-check of the kickback bench: a reduced model of each event, simulated apart.

For an event (channel c, tap k, precharge V0), benches/switch_path.spice holds a circuit made
from sources other than the kickback waveform:
  * the string as an RC line: segment i an ideal resistor (V(t(i+1)) - V(ti)) / I from the
    kickback run's DC op; inner tap j a capacitor C_TERM_F_PER_UM * (W of every transistor
    terminal the design puts on tap j) (kit facts: an off transmission gate loads a bus with
    1.6..1.74 fF per um of W);
  * the switch path: the devices the design puts between tap k and OUTc at address k (models,
    W, L; gates on their rails), each path node with its own terminal capacitance;
  * the 0.5 pF capacitor from V0 (tran uic), every other node at its DC value.
It leaves out the other channels, the off branches' resistance and the wiring.

ladder.benchrun compares, per event, the time the model needs to bring OUTc down to the
deviation the waveform shows (0.5 LSB when back, else the deviation left at the window's end)
with the waveform's time for it; the ratio must lie within RATIO_TOL. A factor of 2 in R or
C, a reading before the event or on the wrong edge, or a wrong tap move it far outside. The
kicked tap's own time is compared the same way and recorded (TAP_RATIO_TOL); it gates only
when it sets the figure.
"""
import re

import numpy as np

PATHFILE = "switch_path.out.txt"
DONE = "SWITCH_PATH_DONE"
C_TERM_F_PER_UM = 0.85e-15        # per transistor source/drain terminal on a node, per um of W
RATIO_TOL = (0.7, 1.4)            # model time / waveform time, OUT term (catches a factor of 2)
TAP_RATIO_TOL = (0.6, 1.67)       # kicked-tap term, recorded (see the module text)
TAP_MIN_PEAK = 2.0                # x band: the model's kicked-tap peak above which it is compared
MODEL_SPAN = 4.0                  # the model runs 4 windows (a deviation the waveform shows at
                                  # its window's end may take the model longer)


class PathError(ValueError):
    pass


def on(d, net, addr_bits, supply):
    """Gate voltage of a select net at an address: SEL<c>_<b> = bit, SB<c>_<b> = not bit."""
    m = re.match(r"^(SEL|SB)(\d+)_(\d+)$", net, re.I)
    if not m:
        return None
    bit = (addr_bits >> int(m.group(3))) & 1
    return supply * (bit if m.group(1).upper() == "SEL" else 1 - bit)


def path(d, c, k, tap_net):
    """Stages from tap k to OUT<c> at address k: [(from_net, to_net, [devices in parallel])].
    A device conducts when its gate is on (nmos gate high, pmos gate low). Raises if the path
    is not one chain."""
    out = f"OUT{c}"
    cond = {}
    for x in d.devices:
        if x.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        g = on(d, x.terms[1], k, 1.0)
        if g is None or not re.match(rf"^(SEL|SB){c}_", x.terms[1], re.I):
            continue
        if (x.model == "sg13_lv_nmos" and g > 0.5) or (x.model == "sg13_lv_pmos" and g < 0.5):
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


def circuits(d, evs, vdc, i_a, cload, tap_net, fmt):
    """Deck pieces (CIRCUITS, ICS, VECTORS) of the reduced model, one circuit per event."""
    v = np.asarray(vdc, dtype=float)
    n = v.size
    r = segments_ohm(v, i_a)
    ctap = [node_cap_f(d, tap_net(j, d.taps)) for j in range(n)]
    lines, ics, vecs = [], [], []
    for ev in evs:
        e, k = ev["e"], ev["tap"]
        st = path(d, ev["ch"], k, tap_net)
        v0 = float(v[0] + ev["pre"] * (v[-1] - v[0]))
        if abs(v[k] - v0) < 1e-6:
            raise PathError(f"event {e}: precharge equals the tap voltage: no kick to predict")
        lines.append(f"* event {e}: channel {ev['ch']}, tap {k}, {len(st)} path stages, "
                     f"R_th {r_thevenin(v, i_a, k):.6g} ohm")
        lines.append(f"VN{e} s{e}_0 0 {v[0]:.9g}")
        lines.append(f"VP{e} s{e}_{n - 1} 0 {v[-1]:.9g}")
        for j in range(n - 1):
            lines.append(f"R{e}_{j} s{e}_{j} s{e}_{j + 1} {r[j]:.9g}")
        for j in range(1, n - 1):
            lines.append(f"C{e}_{j} s{e}_{j} 0 {ctap[j]:.6g}")
            ics.append(f"v(s{e}_{j})={v[j]:.9g}")
        prev = f"s{e}_{k}"
        for i, (_a, b, devs) in enumerate(st):
            node = f"p{e}_{i + 1}"
            for j, x in enumerate(devs):
                g = "vdd" if x.model == "sg13_lv_nmos" else "0"
                bulk = "vss" if x.model == "sg13_lv_nmos" else "vdd"
                lines.append(f"XM{e}_{i}_{j} {prev} {g} {node} {bulk} {x.model} "
                             f"w={fmt(x.w)} l={fmt(x.l)} ng=1 m=1")
            last = i == len(st) - 1
            c = node_cap_f(d, b) + (cload if last else 0.0)
            lines.append(f"CP{e}_{i + 1} {node} 0 {c:.6g}")
            ics.append(f"v({node})={(v0 if last else float(v[k])):.9g}")
            prev = node
        vecs += [f"v(p{e}_{len(st)})", f"v(s{e}_{k})"]
    ic_lines = "\n".join(".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6))
    return "\n".join(lines), ic_lines, vecs


def parse(text, evs):
    """PATHFILE -> (t, {e: (V(OUT model), V(tap model))})."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        try:
            vals = [float(x) for x in s.split()]
        except ValueError:
            raise PathError(f"{PATHFILE} line {n}: unparsable {s[:60]!r}") from None
        if len(vals) != 1 + 2 * len(evs) or not all(np.isfinite(vals)):
            raise PathError(f"{PATHFILE} line {n}: {len(vals)} values, expected {1 + 2 * len(evs)}")
        rows.append(vals)
    if len(rows) < 10:
        raise PathError(f"{PATHFILE}: {len(rows)} time points")
    a = np.array(rows)
    t = a[:, 0]
    if not np.all(np.diff(t) > 0):
        raise PathError(f"{PATHFILE}: time does not increase")
    return t, {ev["e"]: (a[:, 1 + 2 * i], a[:, 2 + 2 * i]) for i, ev in enumerate(evs)}


def model_time(t, dev_model, level):
    """Model time at which a falling model deviation last comes down to `level` (linear
    interpolation; None: still above it at the end; 0.0: never above it)."""
    t = np.asarray(t, dtype=float)
    dev = np.asarray(dev_model, dtype=float)
    if dev[-1] > level:
        return None
    out = np.nonzero(dev > level)[0]
    if out.size == 0:
        return 0.0
    i = int(out[-1])
    f = (dev[i] - level) / (dev[i] - dev[i + 1])
    return float(t[i] + f * (t[i + 1] - t[i]))


def compare_event(rec, ev, t, model, vk, lsb_v, band):
    """Hold one event's measured recovery (ladder.measure.event_recovery) against the model.
    OUT: at d = band if back, else the deviation left at the window's end, the model's time to
    come down to d against the waveform's time (the settle time, or the window). The kicked
    tap likewise, recorded, when the model's tap leaves the band by TAP_MIN_PEAK times."""
    vout, vtap = model
    dev = np.abs(np.asarray(vout) - vk) / lsb_v
    if rec["out_ns"] is not None:
        level, t_meas = band, rec["out_ns"] * 1e-9
    else:
        level, t_meas = rec["out_left_lsb"], rec["window_ns"] * 1e-9
    t_mod = model_time(t, dev, level)
    res = {"e": ev["e"], "level_lsb": level, "t_meas_ns": t_meas * 1e9,
           "t_model_ns": None if t_mod is None else t_mod * 1e9}
    if t_mod is None or t_meas <= 0:
        res.update(ratio=None, ok=False, why="the model does not come down to the measured deviation "
                   "within its run" if t_mod is None else "measured time is zero")
    else:
        r = t_mod / t_meas
        res.update(ratio=r, ok=bool(RATIO_TOL[0] <= r <= RATIO_TOL[1]))
    dtap = np.abs(np.asarray(vtap) - vk) / lsb_v
    res["tap"] = None
    if np.max(dtap) >= TAP_MIN_PEAK * band:
        kt, kl = rec["kicked_tap_ns"], rec["kicked_tap_left_lsb"]
        lvl, tm = (band, kt * 1e-9) if kt is not None else (kl, rec["window_ns"] * 1e-9)
        tmod = model_time(t, dtap, lvl)
        tr = None if (tmod is None or tm <= 0) else tmod / tm
        res["tap"] = {"level_lsb": lvl, "t_meas_ns": tm * 1e9, "model_peak_lsb": float(np.max(dtap)),
                      "t_model_ns": None if tmod is None else tmod * 1e9, "ratio": tr,
                      "within": tr is not None and TAP_RATIO_TOL[0] <= tr <= TAP_RATIO_TOL[1]}
    return res
