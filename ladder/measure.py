"""Figures from tap voltages: pure numpy functions, no simulator, no files.

Definitions are those of spec/ladder.yaml (`definitions:`):
  LSB   = (V(t(N-1)) - V(t0)) / (N-1)      (measured on the taps: it follows the reference span
                                            VREFN..VREFP the bench applied, never the supply)
  INL_k = (V(tk) - V(t0)) / LSB - k                 (endpoint fit), figure = worst |INL_k|
  DNL_k = (V(t(k+1)) - V(tk)) / LSB - 1             figure = worst |DNL_k|
  c2c   = worst over k of (max_c V(OUTc) - min_c V(OUTc)), in LSB
  current = DC current out of the VREFP source, in uA; figure = worst (largest) over k

"Worst" is always picked by an explicit reducer: worst(values, sense) with sense "max"
(the largest value is the worst: a value must stay <= its limit) or "min" (the smallest is
the worst: a value must stay >= its limit). worst_abs(x) is worst(|x|, "max").
"""
import math

import numpy as np

SENSES = ("max", "min")


def _vec(v, name="v"):
    a = np.asarray(v, dtype=float)
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size < 2:
        raise ValueError(f"{name}: need at least two taps, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: non-finite value")
    return a


def lsb(v):
    """LSB = (V(t(N-1)) - V(t0)) / (N-1). Raises unless positive: taps go from VREFN (t0) up
    to VREFP (t(N-1)); a reversed or dead ladder must not pass as 'linear'."""
    a = _vec(v)
    q = (a[-1] - a[0]) / (a.size - 1)
    if not q > 0:
        raise ValueError(f"LSB {q!r} V is not positive: taps reversed or ladder dead")
    return float(q)


def inl(v):
    """INL_k in LSB, k = 0..N-1 (endpoint fit: INL_0 = INL_(N-1) = 0)."""
    a = _vec(v)
    return (a - a[0]) / lsb(a) - np.arange(a.size)


def dnl(v):
    """DNL_k in LSB, k = 0..N-2: step from tap k to tap k+1, less one LSB."""
    a = _vec(v)
    return np.diff(a) / lsb(a) - 1.0


def worst(values, sense):
    """The worst of `values` for a limit of the given sense: max -> largest, min -> smallest."""
    a = np.asarray(values, dtype=float).ravel()
    if a.size == 0:
        raise ValueError("worst() of nothing")
    if not np.all(np.isfinite(a)):
        raise ValueError("worst(): non-finite value")
    if sense == "max":
        return float(np.max(a))
    if sense == "min":
        return float(np.min(a))
    raise ValueError(f"sense {sense!r}: expected one of {SENSES}")


def worst_abs(values):
    """Largest magnitude: worst(|values|, 'max')."""
    return worst(np.abs(np.asarray(values, dtype=float)), "max")


def _chans(vc):
    a = np.asarray(vc, dtype=float)
    if a.ndim != 2 or a.shape[0] < 1 or a.shape[1] < 2:
        raise ValueError(f"expected (channels, taps) voltages, got shape {a.shape}")
    return a


def worst_inl(vc):
    """Worst |INL| over all channels; vc is (channels, taps)."""
    return worst([worst_abs(inl(v)) for v in _chans(vc)], "max")


def worst_dnl(vc):
    """Worst |DNL| over all channels; vc is (channels, taps)."""
    return worst([worst_abs(dnl(v)) for v in _chans(vc)], "max")


def c2c(vc):
    """Channel-to-channel level difference: worst over k of the spread max_c - min_c of
    V(OUTc) at address k, in LSB, the LSB being the mean of the channels' own LSBs."""
    a = _chans(vc)
    ref = float(np.mean([lsb(v) for v in a]))
    spread = np.max(a, axis=0) - np.min(a, axis=0)
    return worst(spread / ref, "max")


def current_ua(i_a):
    """Ladder current figure in uA: worst (largest) over k of the current out of VREFP (A)."""
    a = _vec(i_a, "current")
    return worst(a * 1e6, "max")


# ---- independent cross-check of the ladder current (kit-measured rppd formula) ----------------

# ohm/sq at each cornerRES.lib section (measured on this kit install, see the kit-facts notes)
RPPD_RSH = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}
RPPD_DW_UM = 0.012        # effective width gain, um
RPPD_HEAD_OHM_UM = 70.0   # both heads together, ohm*um (does not follow the corners)
# An extracted netlist's rppd carry postsim=1: the kit model then takes rqrc = 4.5 ohm*um
# off each head (rz = rzspec/w - rqrc/w, resistors_mod.lib), the contact being extracted.
RPPD_POSTSIM_HEAD_OHM_UM = 70.0 - 2 * 4.5
RPPD_TC_BODY = 170e-6     # 1/K, body
RPPD_TC_HEAD = -950e-6    # 1/K, heads
RPPD_TNOM_C = 27.0


def rppd_ohm(w_um, l_um, res_corner="res_typ", temp_c=RPPD_TNOM_C, postsim=False):
    """R = Rsh*L/(W+0.012um) + 70 ohm*um / W; linear TC on body and heads around 27 C.
    postsim=True: the heads as the kit model takes them on an extracted device (61 ohm*um)."""
    sec = res_corner[:-len("_mismatch")] if res_corner.endswith("_mismatch") else res_corner
    if sec not in RPPD_RSH:
        raise ValueError(f"res corner {res_corner!r}: expected one of {sorted(RPPD_RSH)}")
    dt = temp_c - RPPD_TNOM_C
    body = RPPD_RSH[sec] * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC_BODY * dt)
    head = (RPPD_POSTSIM_HEAD_OHM_UM if postsim else RPPD_HEAD_OHM_UM) / w_um * (1 + RPPD_TC_HEAD * dt)
    return body + head


def string_ohm(design, res_corner="res_typ", temp_c=RPPD_TNOM_C, postsim=False):
    """Sum of the string's rppd segments (those whose two ends differ; the dummy end segments
    have both ends on one rail and carry no current). Checks the string is one series chain
    from VREFN to VREFP with N-1 segments."""
    segs = [x for x in design.devices if x.model == "rppd" and x.terms[0] != x.terms[1]]
    if len(segs) != design.taps - 1:
        raise ValueError(f"{len(segs)} string segments, expected {design.taps - 1}")
    nxt = {x.terms[0]: x for x in segs}
    node, total, seen = "VREFN", 0.0, 0
    while node != "VREFP":
        x = nxt.get(node)
        if x is None:
            raise ValueError(f"string broken at {node}")
        total += rppd_ohm(x.w, x.l, res_corner, temp_c, postsim) / getattr(x, "m", 1)
        node, seen = x.terms[1], seen + 1
        if seen > len(segs):
            raise ValueError("string loops")
    return total


def expected_current_ua(design, span_v, res_corner="res_typ", temp_c=RPPD_TNOM_C, postsim=False):
    """Ladder current predicted as V / sum(R_rppd), in uA, V = span_v = VREFP - VREFN (the
    voltage across the string: the reference span, not the supply); switches draw no DC
    current; wiring resistance is not counted."""
    return span_v / string_ohm(design, res_corner, temp_c, postsim) * 1e6


def rel_err(value, ref):
    """(value - ref) / ref."""
    if not (math.isfinite(value) and math.isfinite(ref)) or ref == 0:
        raise ValueError("rel_err: bad input")
    return (value - ref) / ref


# ---- kickback: tap recovery and dynamic channel-to-channel (spec definitions) -----------------

def settle_time(t, dev, t0, t1, band):
    """Time after t0 at which `dev` (a deviation in LSB, >= 0, sampled at times t) is back
    within `band` and stays there until t1, by linear interpolation at the last crossing.
    Returns (seconds after t0, or None if dev(t1) is still outside the band; dev at t1).
    0.0 if dev is inside the band over the whole window."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(dev, dtype=float)
    if t.ndim != 1 or d.shape != t.shape or t.size < 2:
        raise ValueError(f"settle_time: t {t.shape} and dev {d.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise ValueError("settle_time: non-finite value")
    if not np.all(np.diff(t) > 0):
        raise ValueError("settle_time: time does not increase")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"settle_time: window [{t0}, {t1}] outside the waveform [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    dw = np.concatenate([[np.interp(t0, t, d)], d[inside], [np.interp(t1, t, d)]])
    left = float(dw[-1])
    if left > band:
        return None, left
    out = np.nonzero(dw > band)[0]
    if out.size == 0:
        return 0.0, left
    i = int(out[-1])                    # last sample outside; i + 1 is inside (dw[-1] <= band)
    frac = (dw[i] - band) / (dw[i] - dw[i + 1])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]) - t0), left


def event_recovery(t, cs, taps_w, vdc_taps, ev, window_end, band_lsb):
    """One kickback event: the two times of the tap_recovery definition.
    t: time (s); cs: (4, n) sampling-capacitor voltages; taps_w: (N-2, n) inner string taps;
    vdc_taps: DC op of t0..t(N-1); ev: dict(ch, tap, t). Returns out_ns / tap_ns (None if not
    back by the window's end), out_left_lsb / tap_left_lsb (deviation at the window's end),
    peak_tap_lsb and the worst tap (largest deviation in the window)."""
    v = np.asarray(vdc_taps, dtype=float)
    q = lsb(v)
    dev_out = np.abs(np.asarray(cs, dtype=float)[ev["ch"]] - v[ev["tap"]]) / q
    tw = np.asarray(taps_w, dtype=float)
    if tw.shape[0] != v.size - 2:
        raise ValueError(f"event_recovery: {tw.shape[0]} inner taps, DC op has {v.size}")
    dt = np.abs(tw - v[1:-1, None]) / q                     # (N-2, n)
    dev_tap = np.max(dt, axis=0)
    t_out, left_out = settle_time(t, dev_out, ev["t"], window_end, band_lsb)
    t_tap, left_tap = settle_time(t, dev_tap, ev["t"], window_end, band_lsb)
    m = (np.asarray(t) >= ev["t"]) & (np.asarray(t) <= window_end)
    j = int(np.argmax(np.max(dt[:, m], axis=1)))
    k = ev["tap"]
    if 0 < k < v.size - 1:     # the kicked tap's own time (the cross-check's; ends are sources)
        t_k, left_k = settle_time(t, dt[k - 1], ev["t"], window_end, band_lsb)
        kicked = (None if t_k is None else t_k * 1e9, left_k)
    else:
        kicked = (0.0, 0.0)
    return {"e": ev["e"], "ch": ev["ch"], "tap": k, "pre": ev["pre"],
            "out_ns": None if t_out is None else t_out * 1e9,
            "tap_ns": None if t_tap is None else t_tap * 1e9,
            "out_left_lsb": left_out, "tap_left_lsb": left_tap,
            "peak_tap_lsb": float(np.max(dt[:, m])), "worst_tap": j + 1,
            "kicked_tap_ns": kicked[0], "kicked_tap_left_lsb": kicked[1],
            "window_ns": (window_end - ev["t"]) * 1e9}


def recovery_key(r):
    """Sort key of an event's recovery, larger = worse: any time not back by the window's end
    is worse than every time that is; among those, the larger deviation left; among the
    others, the later of the two times."""
    times = (r["out_ns"], r["tap_ns"])
    if None in times:
        return (1, max(r["out_left_lsb"] if r["out_ns"] is None else 0.0,
                       r["tap_left_lsb"] if r["tap_ns"] is None else 0.0))
    return (0, max(times))


def worst_recovery(recs):
    """The run's recovery figure: the worst event (recovery_key). Returns recovery_ns (the
    later time, or the window when not back: a lower bound), recovered, left_lsb, the event."""
    recs = list(recs)
    if not recs:
        raise ValueError("worst_recovery() of nothing")
    w = max(recs, key=recovery_key)
    back = w["out_ns"] is not None and w["tap_ns"] is not None
    left_out = w["out_left_lsb"] if w["out_ns"] is None else 0.0
    left_tap = w["tap_left_lsb"] if w["tap_ns"] is None else 0.0
    if back:       # the term that sets the figure: the later of the two times
        term = "out" if w["out_ns"] >= w["tap_ns"] else "tap"
    else:          # the term not back, the larger deviation left if both are not
        term = "out" if left_out >= left_tap else "tap"
    return {"recovery_ns": max(w["out_ns"], w["tap_ns"]) if back else w["window_ns"],
            "recovered": back, "left_lsb": max(left_out, left_tap), "event": w["e"], "term": term}


def c2c_groups(evs):
    """Consecutive events on one tap, one per channel: the c2c definition's address groups."""
    groups, cur = [], []
    for ev in evs:
        if cur and ev["tap"] != cur[-1]["tap"]:
            groups.append(cur)
            cur = []
        cur.append(ev)
    if cur:
        groups.append(cur)
    for g in groups:
        if sorted(ev["ch"] for ev in g) != [0, 1, 2, 3]:
            raise ValueError(f"c2c group at tap {g[0]['tap']}: channels {[ev['ch'] for ev in g]}, "
                             "expected each of 0..3 once")
    return groups


def c2c_dynamic(samples, evs, vdc_taps):
    """Dynamic channel-to-channel figure: samples[e] is channel ev's capacitor voltage at the end
    of its phase. Per address group: spread max - min in LSB; figure = worst over groups."""
    q = lsb(vdc_taps)
    per = []
    for g in c2c_groups(evs):
        vals = np.array([samples[ev["e"]] for ev in g], dtype=float)
        if not np.all(np.isfinite(vals)):
            raise ValueError("c2c_dynamic: non-finite sample")
        per.append({"tap": g[0]["tap"], "spread_lsb": float((np.max(vals) - np.min(vals)) / q),
                    "error_lsb": {f"OUT{ev['ch']}": float((samples[ev['e']] - vdc_taps[ev['tap']]) / q)
                                  for ev in g}})
    return {"c2c_lsb": worst([p["spread_lsb"] for p in per], "max"), "groups": per}
