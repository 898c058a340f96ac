# ----------------------------------------------------------------------------
# tank.py: phasors, tank admittances and envelope constants
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))
from cuprix.measure import MeasureError, _signal, _window  # noqa: E402


# ---- Fundamental of a driven waveform ----

def phasor(t, x, f, t_end, cycles, harmonic=1):
    """Complex amplitude of x at harmonic * f over the last whole cycles before t_end.

    x(t) = Re(X exp(j 2 pi k f t)) gives X. The integral is trapezoidal over the
    samples, with x interpolated at the window's start, so uneven steps are fine.
    Raises if the window leaves the record or holds fewer than 20 samples a cycle.
    """
    t, x = _signal(t, x, what="phasor")
    f, t_end = float(f), float(t_end)
    if not (math.isfinite(f) and f > 0) or cycles < 1:
        raise MeasureError(f"phasor: frequency {f!r} and {cycles!r} cycles give no window")
    t0 = t_end - cycles / f
    s = _window(t, t0, t_end, "phasor")
    inner = t[s][(t[s] > t0) & (t[s] < t_end)]
    if inner.size < 20 * cycles * harmonic:
        raise MeasureError(f"phasor: {inner.size} samples in {cycles} cycles of {f / 1e9:.4g} GHz, "
                           f"at least {20 * harmonic} a cycle needed")
    tw = np.concatenate(([t0], inner, [t_end]))
    xw = np.interp(tw, t, x)
    kernel = np.exp(-2j * math.pi * harmonic * f * tw)
    return complex(2.0 * np.trapezoid(xw * kernel, tw) / (t_end - t0))


def differential_admittance(t, v_pos, v_neg, i_pos, i_neg, f, t_end, cycles):
    """Admittance of a balanced port at f: (I_pos - I_neg)/2 over V_pos - V_neg.

    i_pos and i_neg flow into the port's two nodes. A capacitance C across the
    port reads j 2 pi f C; one of C to ground on each node reads j 2 pi f C/2.
    Raises if the port's voltage has no fundamental.
    """
    v = phasor(t, np.asarray(v_pos) - np.asarray(v_neg), f, t_end, cycles)
    i = phasor(t, (np.asarray(i_pos) - np.asarray(i_neg)) / 2, f, t_end, cycles)
    if abs(v) == 0:
        raise MeasureError("differential_admittance: the port's voltage has no fundamental")
    return i / v


# ---- Varactor against tune ----

def _tunes_and_caps(tunes, caps, what, least):
    """Tunes and capacitances as arrays, checked: equal 1-D lists, at least `least`
    distinct tunes, every value finite and every capacitance positive."""
    v = np.asarray(tunes, dtype=float)
    c = np.asarray(caps, dtype=float)
    if v.shape != c.shape or v.ndim != 1:
        raise MeasureError(f"{what}: tunes and capacitances must be equal 1-D lists")
    if np.unique(v).size < least:
        raise MeasureError(f"{what}: {np.unique(v).size} distinct tunes, at least {least} needed")
    if not (np.isfinite(v).all() and np.isfinite(c).all() and (c > 0).all()):
        raise MeasureError(f"{what}: a tune or capacitance is not finite, or a capacitance is not positive")
    return v, c


def fit_varactor(tunes, caps):
    """(c_mid, dc, v_mid, width) of c = c_mid + dc tanh((v - v_mid)/width).

    v_mid and width are searched on a grid (v_mid within the tunes, width from 2 %
    to 150 % of their span) with c_mid and dc by least squares at each node, and
    the best node is refined on a grid ten times finer. Raises with fewer than
    five distinct tunes, a capacitance that is not finite and positive, or a
    capacitance that falls with the tune (the varactor adds capacitance as vtune
    rises).
    """
    v, c = _tunes_and_caps(tunes, caps, "fit_varactor", 5)
    order = np.argsort(v)
    if c[order][-1] <= c[order][0]:
        raise MeasureError("fit_varactor: the capacitance does not rise from the lowest tune to the highest")

    span = v.max() - v.min()

    def solve(mids, widths):
        best = None
        for mid in mids:
            for width in widths:
                basis = np.c_[np.ones_like(v), np.tanh((v - mid) / width)]
                coef = np.linalg.lstsq(basis, c, rcond=None)[0]
                error = float(np.sum((basis @ coef - c) ** 2))
                if best is None or error < best[0]:
                    best = (error, mid, width, coef)
        return best

    _, mid, width, _ = solve(np.linspace(v.min(), v.max(), 61), np.linspace(0.02, 1.5, 75) * span)
    _, mid, width, coef = solve(np.linspace(mid - span / 60, mid + span / 60, 21),
                                np.linspace(width * 0.95, width * 1.05, 21))
    if coef[1] <= 0:
        raise MeasureError("fit_varactor: the fitted swing of capacitance is not positive")
    return float(coef[0]), float(coef[1]), float(mid), float(width)


def scale_varactor(tunes, caps, v_mid, width):
    """(c_mid, dc) of c = c_mid + dc tanh((v - v_mid)/width) with the shape given.

    Least squares over at least two distinct tunes. Raises on fewer tunes, a
    capacitance that is not finite and positive, or a swing of capacitance that
    is not positive.
    """
    v, c = _tunes_and_caps(tunes, caps, "scale_varactor", 2)
    if not (math.isfinite(width) and width > 0):
        raise MeasureError(f"scale_varactor: width {width!r} is not positive")
    basis = np.c_[np.ones_like(v), np.tanh((v - v_mid) / width)]
    coef = np.linalg.lstsq(basis, c, rcond=None)[0]
    if coef[1] <= 0:
        raise MeasureError("scale_varactor: the fitted swing of capacitance is not positive")
    return float(coef[0]), float(coef[1])


# ---- Envelope from start-up to collapse ----

def growth(tm, amp, final, t_release=0.0):
    """(tau_start, seed, tau_settle) of an envelope that grows from noise to final.

    tau_start is the e-folding time of the exponential part, the least-squares
    line of log(amp) over the cycles between 0.1 % and 30 % of final; seed is that
    line's value at t_release. tau_settle comes from the last approach: the time
    from 90 % of final to 99 % of it is tau_settle ln(10). Raises if the envelope
    never spans those levels in order, or if fewer than 3 cycles lie in the
    exponential part.
    """
    tm, amp = _signal(tm, amp, what="growth")
    final = float(final)
    if not (math.isfinite(final) and final > 0):
        raise MeasureError(f"growth: final amplitude {final!r} is not positive")
    low = (amp >= 1e-3 * final) & (amp <= 0.3 * final)
    first_high = np.nonzero(amp > 0.3 * final)[0]
    if first_high.size == 0:
        raise MeasureError("growth: the envelope never passes 30 % of its final value")
    low[first_high[0]:] = False
    if np.count_nonzero(low) < 3:
        raise MeasureError(f"growth: {np.count_nonzero(low)} cycles between 0.1 % and 30 % of the final "
                           "amplitude, at least 3 needed")
    slope, intercept = np.polyfit(tm[low], np.log(amp[low]), 1)
    if not slope > 0:
        raise MeasureError("growth: the envelope does not grow between 0.1 % and 30 % of its final value")

    def crossing(level):
        above = np.nonzero(amp >= level * final)[0]
        if above.size == 0:
            raise MeasureError(f"growth: the envelope never reaches {level * 100:.0f} % of its final value")
        k = int(above[0])
        if k == 0:
            raise MeasureError(f"growth: the envelope starts above {level * 100:.0f} % of its final value")
        a0, a1 = amp[k - 1], amp[k]
        return float(tm[k - 1] + (tm[k] - tm[k - 1]) * (level * final - a0) / (a1 - a0))

    t90, t99 = crossing(0.9), crossing(0.99)
    if not t99 > t90:
        raise MeasureError("growth: 99 % of the final amplitude is reached before 90 %")
    return 1.0 / float(slope), float(math.exp(intercept + slope * t_release)), (t99 - t90) / math.log(10.0)


def decay(tm, amp, t_off):
    """Time constant of an envelope that collapses after t_off.

    The least-squares line of log(amp) over the cycles after t_off whose
    amplitude lies between 70 % and 5 % of the last cycle before t_off.
    Raises with no cycle before t_off, fewer than 3 cycles in that range, or an
    envelope that does not fall.
    """
    tm, amp = _signal(tm, amp, what="decay")
    before = np.nonzero(tm < t_off)[0]
    if before.size == 0:
        raise MeasureError("decay: no cycle before the core is turned off")
    start = amp[before[-1]]
    after = (tm > t_off) & (amp <= 0.7 * start) & (amp >= 0.05 * start)
    if np.count_nonzero(after) < 3:
        raise MeasureError(f"decay: {np.count_nonzero(after)} cycles between 70 % and 5 % of the swing "
                           "after turn-off, at least 3 needed")
    slope = np.polyfit(tm[after], np.log(amp[after]), 1)[0]
    if not slope < 0:
        raise MeasureError("decay: the envelope does not fall after turn-off")
    return -1.0 / float(slope)


# ---- Model against transistors ----

def worst_error(pairs):
    """(largest |model / transistors - 1| in %, its index) over (model, transistors) pairs.

    Raises on an empty list or a value that is not finite and positive.
    """
    if not pairs:
        raise MeasureError("worst_error: no points")
    worst, where = -1.0, None
    for k, (model, transistors) in enumerate(pairs):
        model, transistors = float(model), float(transistors)
        if not (math.isfinite(model) and math.isfinite(transistors) and model > 0 and transistors > 0):
            raise MeasureError(f"worst_error: point {k}: {model!r} against {transistors!r}")
        error = abs(model / transistors - 1.0) * 100.0
        if error > worst:
            worst, where = error, k
    return worst, where
