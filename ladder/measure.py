"""Figures from tap voltages: pure numpy functions, no simulator, no files.

Definitions are those of spec/ladder.yaml (`definitions:`):
  LSB   = (V(t(N-1)) - V(t0)) / (N-1)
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
        total += rppd_ohm(x.w, x.l, res_corner, temp_c, postsim)
        node, seen = x.terms[1], seen + 1
        if seen > len(segs):
            raise ValueError("string loops")
    return total


def expected_current_ua(design, supply_v, res_corner="res_typ", temp_c=RPPD_TNOM_C, postsim=False):
    """Ladder current predicted as V / sum(R_rppd), in uA (switches draw no DC current;
    wiring resistance is not counted)."""
    return supply_v / string_ohm(design, res_corner, temp_c, postsim) * 1e6


def rel_err(value, ref):
    """(value - ref) / ref."""
    if not (math.isfinite(value) and math.isfinite(ref)) or ref == 0:
        raise ValueError("rel_err: bad input")
    return (value - ref) / ref
