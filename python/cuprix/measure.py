# ----------------------------------------------------------------------------
# measure.py: measurements on the benches' ngspice waveforms
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re

import numpy as np

# Units: seconds, hertz and volts, unless a figure's name says otherwise
# (_ns, _ghz, _mhz, _mw, _pct).
__all__ = [
    "MeasureError",
    "read_wrdata",
    "read_values",
    "read_points",
    "rising_crossings",
    "frequency",
    "amplitude",
    "envelope",
    "average",
    "supply_power",
    "settling_time",
    "SETTLED_FREQ_PCT",
    "SETTLED_AMP_PCT",
    "settling",
    "is_settled",
    "polarity",
    "require_same_polarity",
    "band_figures",
    "wake_figures",
    "terminal_stress",
    "whiteness",
    "require_white",
    "read_loop_gain",
    "loop_margins",
    "worst_margin",
]


class MeasureError(ValueError):
    """A measurement could not be made honestly from its input.

    No function here returns a zero or a default in place of a measurement.
    """


# --------------------------------------------------------------------------- input

def read_wrdata(path, scale="time", min_rows=10):
    """Read an ngspice ``wrdata`` file written with wr_singlescale and wr_vecnames.

    The first non-blank line holds the column names; the first must be ``scale``
    (``time`` for a transient). Every further non-blank line is a row of numbers
    separated by whitespace, one per column. Returns ``{name: column}`` with the
    names as written, lower-cased (``v(xdut.outp)``, ``i(vavdd)``).

    Raises MeasureError on: a missing or unreadable file, an empty file, a file
    with no header line (numbers only: wr_vecnames was not set), a first column
    other than ``scale``, a repeated name (wr_singlescale was not set), a header
    with no rows, a row with a different count of fields (truncated or garbled,
    or a complex vector), a non-numeric or non-finite field, a scale that does not
    strictly increase, or fewer than ``min_rows`` rows. The one exception: ngspice
    may write a transient's final time point twice, so a last row whose scale
    equals the row before it is dropped; a repeat anywhere else still fails.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run and write it?)")
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not a text file ({exc.reason} at byte {exc.start})") from None
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from None

    lines = [(n, ln.split()) for n, ln in enumerate(text.splitlines(), start=1) if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file (no header, no data)")

    hline, names = lines[0]
    names = [nm.lower() for nm in names]
    if all(_is_number(nm) for nm in names):
        raise MeasureError(f"{path}: line {hline}: no header line of column names "
                           "(write it with 'set wr_vecnames')")
    if names[0] != scale:
        raise MeasureError(f"{path}: line {hline}: first column is '{names[0]}', expected '{scale}'")
    seen = set()
    for nm in names:
        if nm in seen:
            raise MeasureError(f"{path}: line {hline}: column '{nm}' appears twice "
                               "(write it with 'set wr_singlescale')")
        seen.add(nm)

    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")
    ncol = len(names)
    for n, fields in rows:
        if len(fields) != ncol:
            raise MeasureError(f"{path}: line {n}: {len(fields)} fields, the header names {ncol} "
                               "(truncated or garbled row)")
    tokens = [tok for _, fields in rows for tok in fields]
    try:
        data = np.array(tokens, dtype=float).reshape(len(rows), ncol)
    except ValueError:
        for n, fields in rows:
            for tok in fields:
                if not _is_number(tok):
                    raise MeasureError(f"{path}: line {n}: non-numeric field '{tok}'") from None
        raise MeasureError(f"{path}: unreadable numbers") from None
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {rows[r][0]}: non-finite value in column '{names[c]}'")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: only {len(rows)} data rows, at least {min_rows} needed "
                           "(run stopped early?)")
    if len(rows) > 1 and data[-1, 0] == data[-2, 0]:
        data, rows = data[:-1], rows[:-1]
    step = np.diff(data[:, 0])
    if (step <= 0).any():
        r = int(np.nonzero(step <= 0)[0][0]) + 1
        raise MeasureError(f"{path}: line {rows[r][0]}: {scale} does not increase "
                           f"({data[r - 1, 0]!r} then {data[r, 0]!r}); one run per file, "
                           "and enough digits (set numdgt)")
    return {nm: data[:, k].copy() for k, nm in enumerate(names)}


_VALUE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#:-]*)\s*=\s*(\S+)")


def read_values(path, names=None):
    """Read ``name = value`` lines (ngspice ``print``/``echo``/``meas`` output).

    Lines without that form (banners, notes) are skipped. The value is the first
    field after ``=``; it must be a finite number, else the file raises. Names are
    lower-cased. A name given twice raises (ambiguous). ``names``, if given, lists
    the names that must be present. Raises MeasureError on a missing file, a file
    with no such line, or a missing required name.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    out = {}
    for n, line in enumerate(text.splitlines(), start=1):
        m = _VALUE_LINE.match(line)
        if not m:
            continue
        name, tok = m.group(1).lower(), m.group(2).rstrip(",;")
        try:
            val = float(tok)
        except ValueError:
            raise MeasureError(f"{path}: line {n}: value of '{name}' is not a number: '{tok}'") from None
        if not math.isfinite(val):
            raise MeasureError(f"{path}: line {n}: value of '{name}' is not finite: '{tok}'")
        if name in out:
            raise MeasureError(f"{path}: line {n}: '{name}' given twice")
        out[name] = val
    if not out:
        raise MeasureError(f"{path}: no 'name = value' line")
    for name in names or ():
        if name.lower() not in out:
            raise MeasureError(f"{path}: no value for '{name}'")
    return out


_POINT_LINE = re.compile(r"point (\d+) code (\d+) tune (\S+) from (\S+) to (\S+)")


def read_points(path, n_points):
    """Read a band bench's point listing, one line a point of its single run:

        point N code C tune T from START to END

    with times in seconds, in the order run. Returns a list of dicts (n, code,
    tune, start, end). Raises MeasureError on a missing file, a line of another
    form, a number that does not parse or is not finite, points not numbered
    0, 1, 2 ... in order, a point that does not start where the one before it
    ended, an end not after its start, or a count other than n_points.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run and write it?)")
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = [(n, ln.strip()) for n, ln in enumerate(fh.read().splitlines(), start=1) if ln.strip()]
    points = []
    for n, line in lines:
        match = _POINT_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}: line {n}: not a point line: {line!r}")
        try:
            tune, start, end = (float(match[k]) for k in (3, 4, 5))
        except ValueError:
            raise MeasureError(f"{path}: line {n}: a number does not parse: {line!r}") from None
        if not all(math.isfinite(x) for x in (tune, start, end)):
            raise MeasureError(f"{path}: line {n}: a value is not finite")
        index = int(match[1])
        if index != len(points):
            raise MeasureError(f"{path}: line {n}: point {index} where point {len(points)} was due")
        if points and start != points[-1]["end"]:
            raise MeasureError(f"{path}: line {n}: point {index} starts at {start!r}, not where "
                               f"point {index - 1} ended ({points[-1]['end']!r})")
        if not end > start:
            raise MeasureError(f"{path}: line {n}: point {index} ends at {end!r}, not after its start")
        points.append({"n": index, "code": int(match[2]), "tune": tune, "start": start, "end": end})
    if len(points) != n_points:
        raise MeasureError(f"{path}: {len(points)} points, {n_points} expected")
    return points


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


# --------------------------------------------------------------------- validation

def _signal(t, *vs, what="signal"):
    """Check t and the signals: 1-D, equal length, finite, t strictly increasing."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError(f"{what}: time must be a 1-D array of at least 3 points, got shape {t.shape}")
    if not np.isfinite(t).all():
        raise MeasureError(f"{what}: time has non-finite values")
    if (np.diff(t) <= 0).any():
        raise MeasureError(f"{what}: time does not strictly increase")
    out = [t]
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"{what}: signal has shape {v.shape}, time has {t.shape}")
        if not np.isfinite(v).all():
            raise MeasureError(f"{what}: signal has non-finite values")
        out.append(v)
    return out


def _window(t, t0, t1, what):
    """Index slice of the samples in [t0, t1]; raise if the window leaves the record."""
    t0, t1 = float(t0), float(t1)
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"{what}: empty or invalid window [{t0!r}, {t1!r}]")
    tol = 1e-6 * (t1 - t0)          # print rounding of the last time point
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(
            f"{what}: window [{t0 * 1e9:.4g}, {t1 * 1e9:.4g}] ns is not inside the record "
            f"[{t[0] * 1e9:.4g}, {t[-1] * 1e9:.4g}] ns (truncated waveform?)")
    i0 = int(np.searchsorted(t, t0 - tol, side="left"))
    i1 = int(np.searchsorted(t, t1 + tol, side="right"))
    if i1 - i0 < 3:
        raise MeasureError(f"{what}: only {i1 - i0} samples in the window")
    return slice(i0, i1)


def _tmean(t, x):
    """Time-weighted (trapezoidal) mean of x over t."""
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# ----------------------------------------------------------------- crossings, cycles

def rising_crossings(t, v, level=0.0, hyst=0.0):
    """Times at which v rises through ``level``, by linear interpolation.

    A rising crossing lies between samples j-1 and j with v[j-1] < level <= v[j].
    With ``hyst`` > 0 a crossing counts only if v went below ``level - hyst`` since
    the last counted one (and at least once before the first). Returns
    ``(times, j)``: the crossing times and, for each, the index j of the first
    sample at or above the level.
    """
    t, v = _signal(t, v, what="rising_crossings")
    d = v - float(level)
    j = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0] + 1
    if hyst > 0 and j.size:
        idx = np.arange(d.size)
        last_low = np.maximum.accumulate(np.where(d < -hyst, idx, -1))
        lb = last_low[j - 1]                     # last sample below level-hyst before j
        prev = np.concatenate(([-1], lb[:-1]))
        j = j[(lb >= 0) & (lb != prev)]          # first crossing after each dip counts
    tc = t[j - 1] + (t[j] - t[j - 1]) * (-d[j - 1]) / (d[j] - d[j - 1])
    return tc, j


def _vertex(t, v, k, sign):
    """Refined extreme at sample k: vertex of the parabola through k-1, k, k+1.

    sign = +1 for a maximum, -1 for a minimum. Falls back to v[k] at the ends of
    the record, when the parabola opens the wrong way, or when its vertex lies
    outside [t[k-1], t[k+1]]. This removes the sampling error of a plain sample
    maximum (0.4 % at 34 samples a cycle) without assuming a waveform shape.
    """
    k = np.asarray(k)
    y = v[k].astype(float)
    ok = (k > 0) & (k < v.size - 1)
    kk = k[ok]
    x1 = t[kk - 1] - t[kk]
    x2 = t[kk + 1] - t[kk]
    d1 = v[kk - 1] - v[kk]
    d2 = v[kk + 1] - v[kk]
    den = x1 * x2 * (x1 - x2)
    a = (d1 * x2 - d2 * x1) / den
    b = (d2 * x1 * x1 - d1 * x2 * x2) / den
    with np.errstate(divide="ignore", invalid="ignore"):
        xv = -b / (2 * a)
        yv = v[kk] - b * b / (4 * a)
    good = (sign * a < 0) & (xv >= x1) & (xv <= x2) & np.isfinite(yv)
    yk = y[ok]
    yk[good] = yv[good]
    y[ok] = yk
    return y


def _cycles(t, v, level, hyst_frac):
    """Crossing times and per-cycle half peak-to-peak of v (all in the given arrays).

    Returns ``(tc, amp)`` with len(amp) == len(tc) - 1; cycle i runs from tc[i] to
    tc[i+1] and amp[i] = (max - min)/2 over its samples, peaks refined.
    """
    # The mean as the level also serves a single-ended node at its DC level. The
    # hysteresis keeps sample noise or a ringing edge near the level from adding cycles.
    if level is None:
        level = _tmean(t, v)
    hyst = hyst_frac * 0.5 * (float(v.max()) - float(v.min()))
    tc, j = rising_crossings(t, v, level, hyst)
    if tc.size < 2:
        return tc, np.empty(0)
    kmax = np.empty(tc.size - 1, dtype=int)
    kmin = np.empty(tc.size - 1, dtype=int)
    for i in range(tc.size - 1):
        seg = v[j[i]:j[i + 1]]
        kmax[i] = j[i] + int(np.argmax(seg))
        kmin[i] = j[i] + int(np.argmin(seg))
    amp = 0.5 * (_vertex(t, v, kmax, +1) - _vertex(t, v, kmin, -1))
    return tc, amp


def _windowed_cycles(t, v, t0, t1, level, hyst_frac, what):
    t, v = _signal(t, v, what=what)
    s = _window(t, t0, t1, what)
    tw, vw = t[s], v[s]
    if float(vw.max()) == float(vw.min()):
        raise MeasureError(f"{what}: signal is flat in the window (no oscillation)")
    tc, amp = _cycles(tw, vw, level, hyst_frac)
    if tc.size < 4:
        raise MeasureError(
            f"{what}: only {tc.size} rising crossings in [{t0 * 1e9:.4g}, {t1 * 1e9:.4g}] ns, "
            "at least 4 needed (no oscillation, or window too short)")
    return tc, amp


def frequency(t, v, t0, t1, level=None, hyst_frac=0.1):
    """Zero-crossing frequency of v over the window [t0, t1], in Hz.

    Rising crossings of ``level`` (default: the time-weighted mean of v over the
    window; for a differential signal that is about 0) are located by linear
    interpolation; with n crossings at t_1 .. t_n in the window,
    f = (n - 1) / (t_n - t_1). Raises if the window is not inside the record or
    holds fewer than 4 crossings.
    """
    tc, _ = _windowed_cycles(t, v, t0, t1, level, hyst_frac, "frequency")
    return float((tc.size - 1) / (tc[-1] - tc[0]))


def amplitude(t, v, t0, t1, level=None, hyst_frac=0.1):
    """Envelope amplitude of v over the window [t0, t1], in the unit of v.

    For each whole cycle in the window (between successive rising crossings, as in
    :func:`frequency`) the amplitude is (max - min)/2, peaks refined by a parabola;
    the result is the mean over those cycles. On a differential voltage this is
    the "V peak differential" of the specification. Raises as :func:`frequency`.
    """
    _, amp = _windowed_cycles(t, v, t0, t1, level, hyst_frac, "amplitude")
    return float(amp.mean())


def envelope(t, v, level=None, hyst_frac=0.1):
    """Per-cycle amplitude of v over the whole record, for settling.

    Returns ``(tm, amp)``: amp[i] = (max - min)/2 over cycle i (between successive
    rising crossings, as in :func:`amplitude`) and tm[i] the middle of that cycle.
    ``level`` defaults to the time-weighted mean over the record; pass 0.0 for a
    differential signal that grows from rest. The hysteresis is ``hyst_frac`` of
    the record's half peak-to-peak, so cycles smaller than that (the first ones
    of a start-up) are not counted. Raises if fewer than 2 cycles are found.
    """
    t, v = _signal(t, v, what="envelope")
    if float(v.max()) == float(v.min()):
        raise MeasureError("envelope: signal is flat (no oscillation)")
    tc, amp = _cycles(t, v, level, hyst_frac)
    if amp.size < 2:
        raise MeasureError(f"envelope: only {amp.size} whole cycles in the record, at least 2 needed")
    return 0.5 * (tc[:-1] + tc[1:]), amp


def average(t, x, t0, t1):
    """Time average of x over [t0, t1]: the trapezoidal integral over the window's
    samples, with x interpolated linearly at t0 and t1, divided by t1 - t0.
    Raises if the window is not inside the record."""
    t, x = _signal(t, x, what="average")
    _window(t, t0, t1, "average")
    t0, t1 = max(float(t0), t[0]), min(float(t1), t[-1])
    inner = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inner], [t1]))
    xw = np.interp(tw, t, x)
    return _tmean(tw, xw)


def supply_power(t, v, i, t0, t1):
    """Average power delivered by a supply source over [t0, t1], in watts.

    ngspice gives a voltage source's current as flowing into its positive
    terminal, so a source that supplies the circuit shows a negative i(vsrc); the
    power delivered is the time average of -v*i. Raises if the result is not
    positive: the current's sign or the source is wrong.
    """
    t, v, i = _signal(t, v, i, what="supply_power")
    p = average(t, -v * i, t0, t1)
    if not p > 0:
        raise MeasureError(f"supply_power: {p:.4g} W is not positive; is i() the supply "
                           "source's current (ngspice: into its + terminal)?")
    return p


# ------------------------------------------------------------------------ settling

def settling_time(t, x, final, tol_frac, t_start=None):
    """Earliest time after t_start after which x stays within tol_frac of final.

    The band is |x - final| <= tol_frac * |final|. The last sample at or after
    t_start outside the band is found; the settling time is where |x - final|
    meets the band edge between it and the next sample (linear interpolation), or
    t_start itself (the first sample's time if t_start is None) when x is inside
    the band throughout. x may be an envelope (times of cycles), whose first point
    may come after t_start. Raises if x is outside the band at the end of the
    record (never settles), if final is 0 or tol_frac not positive, if t_start is
    not before the end, or if x is inside the band from a first point that comes
    after t_start (the moment of settling is not in the record).
    """
    t, x = _signal(t, x, what="settling_time")
    final, tol_frac = float(final), float(tol_frac)
    if not math.isfinite(final) or final == 0:
        raise MeasureError(f"settling_time: final value {final!r} gives no relative band")
    if not (math.isfinite(tol_frac) and tol_frac > 0):
        raise MeasureError(f"settling_time: tolerance {tol_frac!r} must be positive")
    if t_start is None:
        t_start = float(t[0])
    t_start = float(t_start)
    if not (math.isfinite(t_start) and t_start < t[-1]):
        raise MeasureError(f"settling_time: t_start {t_start:.4g} is not before the record's "
                           f"end {t[-1]:.4g}")
    band = tol_frac * abs(final)
    err = np.abs(x - final)
    i0 = int(np.searchsorted(t, t_start, side="left"))
    out = np.nonzero(err[i0:] > band)[0]
    if out.size == 0:
        if t_start < t[0]:
            raise MeasureError("settling_time: x is inside the band from its first point, "
                               f"{t[0]:.4g}, after t_start {t_start:.4g}: when it settled "
                               "is not in the record")
        return t_start
    k = i0 + int(out[-1])
    if k == t.size - 1:
        raise MeasureError(
            f"settling_time: never settles within {tol_frac:.3g} of {final:.4g}; "
            f"at the end ({t[-1] * 1e9:.4g} ns) x = {x[-1]:.4g}")
    e0, e1 = err[k], err[k + 1]
    return float(t[k] + (t[k + 1] - t[k]) * (e0 - band) / (e0 - e1))


# -------------------------------------------------------------- settled or not

SETTLED_FREQ_PCT = 0.05
SETTLED_AMP_PCT = 1.0


def settling(t, v, t0, t1, level=None, hyst_frac=0.1):
    """Drift of frequency and amplitude over the span [t0, t1].

    The span is split into two equal windows, [t0, tm] and [tm, t1], and each is
    measured with :func:`frequency` and :func:`amplitude`. Returns

    * freq_change_pct: (f_late / f_early - 1) * 100
    * amp_change_pct: (A_late / A_early - 1) * 100

    signed, so a rising frequency or a growing swing is positive. Note that the
    change between two windows is only a fraction of what is still to come: for one
    exponential of time constant tau, windows of length w show (1 - exp(-w/tau)) of
    the remaining error, so w must not be short against the slowest tau.
    Raises as :func:`frequency` for either window.
    """
    t0, t1 = float(t0), float(t1)
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"settling: empty or invalid span [{t0!r}, {t1!r}]")
    tm = 0.5 * (t0 + t1)
    f_early = frequency(t, v, t0, tm, level, hyst_frac)
    f_late = frequency(t, v, tm, t1, level, hyst_frac)
    a_early = amplitude(t, v, t0, tm, level, hyst_frac)
    a_late = amplitude(t, v, tm, t1, level, hyst_frac)
    return {
        "freq_change_pct": (f_late / f_early - 1.0) * 100.0,
        "amp_change_pct": (a_late / a_early - 1.0) * 100.0,
    }


def is_settled(change, freq_pct=SETTLED_FREQ_PCT, amp_pct=SETTLED_AMP_PCT):
    """True if both drifts of :func:`settling` are within their bounds (inclusive)."""
    return abs(change["freq_change_pct"]) <= freq_pct and abs(change["amp_change_pct"]) <= amp_pct


# ------------------------------------------------------------------------ polarity

def polarity(t, ref, other, t0, t1, min_corr=0.1):
    """+1 if ``other`` is in phase with ``ref`` over [t0, t1], -1 if inverted.

    The measure is the normalised correlation of the two signals with their
    window means removed, rho = <a b> / sqrt(<a a> <b b>) with time-weighted
    averages; for two sines of one frequency rho = cos(phase), so rho > 0 means a
    phase within +-90 degrees. Raises if |rho| < min_corr (phase too near 90
    degrees to decide), if either signal is flat, or if the window is not inside
    the record.
    """
    t, ref, other = _signal(t, ref, other, what="polarity")
    s = _window(t, t0, t1, "polarity")
    tw = t[s]
    a = ref[s] - _tmean(tw, ref[s])
    b = other[s] - _tmean(tw, other[s])
    aa, bb, ab = _tmean(tw, a * a), _tmean(tw, b * b), _tmean(tw, a * b)
    if aa <= 0 or bb <= 0:
        raise MeasureError("polarity: a signal is flat in the window")
    rho = ab / math.sqrt(aa * bb)
    if abs(rho) < min_corr:
        raise MeasureError(f"polarity: correlation {rho:.3f} is too near 0 to tell the "
                           "polarity (phase near 90 degrees)")
    return 1 if rho > 0 else -1


def require_same_polarity(t, ref, other, t0, t1, what="signal"):
    """Raise MeasureError if ``other`` is inverted against ``ref`` (swapped
    differential wiring, e.g. a buffer output against its tank); else return +1."""
    p = polarity(t, ref, other, t0, t1)
    if p != 1:
        raise MeasureError(f"{what}: polarity is inverted against the reference "
                           "(swapped differential pair?)")
    return p


# ------------------------------------------------------------------ device stress

def terminal_stress(t, terminals, t0, t1):
    """Largest voltage across any two terminals of one device over [t0, t1].

    ``terminals`` maps a terminal name (d, g, s, b) to its node's waveform on t, or
    to a number for a fixed node such as ground. Terminals on one node are
    compared too, and read 0. Returns ``(volts, pair)`` where pair is ``"a-b"``
    with v(a) above v(b) at the worst instant. The largest sample is refined by
    the vertex of the parabola through it and its neighbours. Raises with fewer
    than two terminals, on a non-finite or misshapen waveform, or if the window
    is not inside the record.
    """
    if len(terminals) < 2:
        raise MeasureError(f"terminal_stress: {len(terminals)} terminal(s), at least 2 needed")
    t = _signal(t, what="terminal_stress")[0]
    s = _window(t, t0, t1, "terminal_stress")
    tw = t[s]
    nodes = {}
    for name, v in terminals.items():
        v = np.broadcast_to(np.asarray(v, dtype=float), t.shape) if np.ndim(v) == 0 else v
        nodes[name] = _signal(t, v, what=f"terminal_stress: terminal {name}")[1][s]
    best, pair = -1.0, None
    names = sorted(nodes)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            d = nodes[a] - nodes[b]
            k = int(np.argmax(np.abs(d)))
            sign = 1.0 if d[k] >= 0 else -1.0
            peak = float(_vertex(tw, sign * d, np.array([k]), +1)[0])
            if peak > best:
                best, pair = peak, (f"{a}-{b}" if sign > 0 else f"{b}-{a}")
    return best, pair


# ---------------------------------------------------------------------- band table

def band_figures(points, n_codes=8):
    """Figures of one band from its (code, tune) points.

    ``points``: dicts with keys code (0 .. n_codes-1), tune (V), f_hz, swing_v,
    buffer_v and, optionally, power_w (either in every point or in none). Order
    does not matter. Code k's range is [min f, max f] over its tunes; code 0 is
    the lowest-frequency code. Returns:

    * fmin_ghz: lowest f over all points; fmax_ghz: highest;
    * overlap_mhz: least over k = 0 .. n_codes-2 of max_f(k) - min_f(k+1)
      (negative is a gap between the ranges);
    * swing_v, buffer_v: least over all points;
    * power_mw: most over all points (only if power_w is given).

    Raises if a code is missing or out of range, a code has fewer than two
    distinct tunes, a (code, tune) pair repeats, a value is missing or not finite,
    an amplitude or power is negative, or the codes' ranges do not rise with the
    code (their midpoints must increase, else the overlap would be meaningless).
    """
    if not points:
        raise MeasureError("band_figures: no points")
    keys = ("tune", "f_hz", "swing_v", "buffer_v")
    with_power = [p.get("power_w") is not None for p in points]
    if any(with_power) and not all(with_power):
        raise MeasureError("band_figures: power_w given for some points but not all")
    has_power = all(with_power)

    rows = []
    for n, p in enumerate(points):
        code = p.get("code")
        if isinstance(code, bool) or not isinstance(code, (int, np.integer, float)) \
                or not float(code).is_integer() or not 0 <= code < n_codes:
            raise MeasureError(f"band_figures: point {n}: code {code!r} is not one of 0..{n_codes - 1}")
        row = {"code": int(code)}
        for key in keys + (("power_w",) if has_power else ()):
            if key not in p or p[key] is None:
                raise MeasureError(f"band_figures: point {n} (code {int(code)}): no {key}")
            try:
                val = float(p[key])
            except (TypeError, ValueError):
                raise MeasureError(f"band_figures: point {n} (code {int(code)}): {key} "
                                   f"{p[key]!r} is not a number") from None
            if not math.isfinite(val):
                raise MeasureError(f"band_figures: point {n} (code {int(code)}): {key} is not finite")
            row[key] = val
        for key in ("f_hz",) + (("power_w",) if has_power else ()):
            if row[key] <= 0:
                raise MeasureError(f"band_figures: point {n} (code {row['code']}): {key} "
                                   f"{row[key]:.4g} is not positive")
        for key in ("swing_v", "buffer_v"):
            if row[key] < 0:
                raise MeasureError(f"band_figures: point {n} (code {row['code']}): {key} "
                                   f"{row[key]:.4g} is negative")
        rows.append(row)

    lo, hi = [], []                              # each code's range, by code number
    for k in range(n_codes):
        mine = [r for r in rows if r["code"] == k]
        if not mine:
            raise MeasureError(f"band_figures: code {k} is missing")
        tunes = [r["tune"] for r in mine]
        if len(set(tunes)) != len(tunes):
            raise MeasureError(f"band_figures: code {k} has a tune twice")
        if len(mine) < 2:
            raise MeasureError(f"band_figures: code {k} has {len(mine)} tune, at least 2 needed")
        f = [r["f_hz"] for r in mine]
        lo.append(min(f))
        hi.append(max(f))
    for k in range(n_codes - 1):
        if not (lo[k] + hi[k]) < (lo[k + 1] + hi[k + 1]):
            raise MeasureError(
                f"band_figures: code {k + 1} ({lo[k + 1] / 1e9:.4f}..{hi[k + 1] / 1e9:.4f} GHz) is "
                f"not above code {k} ({lo[k] / 1e9:.4f}..{hi[k] / 1e9:.4f} GHz); code 0 must be "
                "the lowest-frequency code (bank bits swapped?)")

    fig = {
        "fmin_ghz": min(lo) / 1e9,
        "fmax_ghz": max(hi) / 1e9,
        "overlap_mhz": min(hi[k] - lo[k + 1] for k in range(n_codes - 1)) / 1e6,
        "swing_v": min(r["swing_v"] for r in rows),
        "buffer_v": min(r["buffer_v"] for r in rows),
    }
    if has_power:
        fig["power_mw"] = max(r["power_w"] for r in rows) * 1e3
    return fig


# ------------------------------------------------------------------------- wake-up

def wake_figures(t, en, ready, vdiff, vth, t_mean0, t_mean1, n_cycles=8):
    """Wake-up figures: ready time, and amplitude and frequency errors at ready.

    * ready_ns: from en's first rising crossing of vth to ready's first rising
      crossing of vth, in ns.
    * amp_err_pct: |A_ready / A_mean - 1| * 100, where A_ready is the envelope
      value (see :func:`envelope`, differential: level 0) of the cycle that holds
      the moment of ready, and A_mean is :func:`amplitude` over
      [t_mean0, t_mean1].
    * freq_err_pct: |f_ready / f_mean - 1| * 100, where f_ready is the
      zero-crossing frequency over ``n_cycles`` (8) whole cycles centred on the
      rising crossing of vdiff nearest to ready (n_cycles/2 either side), and
      f_mean is :func:`frequency` over [t_mean0, t_mean1].

    vdiff is the differential output, taken as centred on 0. Raises if en never
    rises, ready rises before en (or is already high when en rises), ready never
    rises after en, there are not n_cycles/2 cycles either side of ready, or the
    mean window is not inside the record.
    """
    t, en, ready, vdiff = _signal(t, en, ready, vdiff, what="wake_figures")
    vth = float(vth)
    if n_cycles < 2 or n_cycles % 2:
        raise MeasureError(f"wake_figures: n_cycles {n_cycles} must be even and at least 2")
    en_rises, _ = rising_crossings(t, en, vth)
    if en_rises.size == 0:
        raise MeasureError(f"wake_figures: enable never rises through {vth:.3g} V")
    t_en = float(en_rises[0])
    if float(np.interp(t_en, t, ready)) >= vth:
        raise MeasureError(f"wake_figures: ready is already high when enable rises "
                           f"({t_en * 1e9:.4g} ns)")
    rdy_rises, _ = rising_crossings(t, ready, vth)
    if rdy_rises.size and rdy_rises[0] <= t_en:
        raise MeasureError(f"wake_figures: ready rises at {rdy_rises[0] * 1e9:.4g} ns, before "
                           f"enable ({t_en * 1e9:.4g} ns)")
    if rdy_rises.size == 0:
        raise MeasureError(f"wake_figures: ready never rises through {vth:.3g} V")
    t_rdy = float(rdy_rises[0])

    errors = errors_at(t, vdiff, t_rdy, t_mean0, t_mean1, n_cycles, what="wake_figures")
    return {"ready_ns": (t_rdy - t_en) * 1e9, **errors}


def errors_at(t, vdiff, t_at, t_mean0, t_mean1, n_cycles=8, what="errors_at"):
    """Amplitude and frequency of vdiff at the moment t_at against their means.

    * amp_err_pct: |A_at / A_mean - 1| * 100, A_at the envelope value (level 0) of
      the cycle that holds t_at, A_mean :func:`amplitude` over [t_mean0, t_mean1].
    * freq_err_pct: |f_at / f_mean - 1| * 100, f_at the zero-crossing frequency
      over ``n_cycles`` whole cycles centred on the rising crossing nearest t_at,
      f_mean :func:`frequency` over [t_mean0, t_mean1].

    Raises if no whole cycle holds t_at, there are not n_cycles/2 cycles either
    side of it, or the mean window is not inside the record.
    """
    t, vdiff = _signal(t, vdiff, what=what)
    t_at = float(t_at)
    if n_cycles < 2 or n_cycles % 2:
        raise MeasureError(f"{what}: n_cycles {n_cycles} must be even and at least 2")
    a_mean = amplitude(t, vdiff, t_mean0, t_mean1, level=0.0)
    f_mean = frequency(t, vdiff, t_mean0, t_mean1, level=0.0)
    tc, amp = _cycles(t, vdiff, 0.0, 0.1)
    i = int(np.searchsorted(tc, t_at, side="right")) - 1
    if i < 0 or i >= amp.size:
        raise MeasureError(f"{what}: no whole output cycle holds the moment "
                           f"{t_at * 1e9:.4g} ns")
    k = int(np.argmin(np.abs(tc - t_at)))
    h = n_cycles // 2
    if k - h < 0 or k + h >= tc.size:
        raise MeasureError(f"{what}: fewer than {h} output cycles on a side of "
                           f"{t_at * 1e9:.4g} ns")
    f_at = n_cycles / (tc[k + h] - tc[k - h])
    return {
        "amp_err_pct": abs(float(amp[i]) / a_mean - 1.0) * 100.0,
        "freq_err_pct": abs(f_at / f_mean - 1.0) * 100.0,
    }


# ----------------------------------------------------------------------- whiteness

WHITE_LAGS = 20
WHITE_BANDS = 16
WHITE_MIN_SAMPLES = 1000
WHITE_LONGEST_RUN = 3
# Bounds in standard errors. Each of the 20 lags and 16 bands is allowed 4.5 of its own,
# so that a white sequence fails one of them about once in 3000 draws.
WHITE_Z = 4.5


def _chi2_quantile(dof, z):
    """Wilson-Hilferty approximation of the chi-square quantile at the normal quantile z."""
    c = 2.0 / (9.0 * dof)
    return dof * (1.0 - c + z * math.sqrt(c)) ** 3


def whiteness(x, lags=WHITE_LAGS, bands=WHITE_BANDS):
    """Statistics of a uniformly sampled sequence for a test of whiteness.

    Returns n, mean, std, the normalized autocorrelation at lags 1..lags (rho), the
    Ljung-Box statistic over those lags (q) with its 99.9 % chi-square limit
    (q_limit), the periodogram's mean power in equal bands from 0 to half the
    sample rate, each over the mean of all (band_power), the number of periodogram
    bins a band (band_bins), and the longest run of consecutive equal samples
    (longest_run). Raises on an empty, non-numeric or non-finite sequence, one too
    short for its lags or bands, or one with no variance.
    """
    try:
        x = np.asarray(x, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("whiteness: the samples are not numbers") from None
    if x.size <= 2 * lags or x.size < 8 * bands:
        raise MeasureError(f"whiteness: {x.size} samples, too few for {lags} lags and {bands} bands")
    if not np.all(np.isfinite(x)):
        raise MeasureError("whiteness: a sample is not finite")
    centred = x - x.mean()
    power = float(np.dot(centred, centred))
    if power == 0.0:
        raise MeasureError("whiteness: the samples hold one value")
    n = x.size

    # Autocorrelation
    rho = np.array([np.dot(centred[:-k], centred[k:]) / power for k in range(1, lags + 1)])
    q = n * (n + 2) * float(np.sum(rho ** 2 / (n - np.arange(1, lags + 1))))

    # Spectrum in bands, DC and Nyquist bins left out
    spectrum = np.abs(np.fft.rfft(centred)) ** 2
    inner = spectrum[1:(n + 1) // 2]
    per_band = inner.size // bands
    band_power = inner[:per_band * bands].reshape(bands, per_band).mean(axis=1)

    # Runs of equal values
    edges = np.flatnonzero(np.diff(x) != 0)
    bounds = np.concatenate(([-1], edges, [n - 1]))
    return {"n": n, "mean": float(x.mean()), "std": float(x.std()), "rho": rho,
            "lag1": float(rho[0]), "q": q, "q_limit": _chi2_quantile(lags, 3.0902),
            "band_power": band_power / band_power.mean(), "band_bins": per_band,
            "longest_run": int(np.max(np.diff(bounds)))}


def require_white(x, lags=WHITE_LAGS, bands=WHITE_BANDS, min_samples=WHITE_MIN_SAMPLES,
                  what="samples"):
    """:func:`whiteness` of x, raising unless x is white.

    x must hold at least min_samples samples and no value may repeat more than
    WHITE_LONGEST_RUN times in a row (a source that holds its value). With n samples
    and z = WHITE_Z: the mean must lie within z standard errors of zero, every
    normalized autocorrelation at lags 1..lags within z / sqrt(n), the Ljung-Box
    statistic under its 99.9 % limit, and every band's mean power within
    z / sqrt(bins) of the mean over all bands (a flat spectrum).
    """
    stats = whiteness(x, lags, bands)
    n = stats["n"]
    if n < min_samples:
        raise MeasureError(f"{what}: {n} samples, fewer than {min_samples}")
    if stats["longest_run"] > WHITE_LONGEST_RUN:
        raise MeasureError(f"{what}: one value repeats {stats['longest_run']} times in a row")
    if abs(stats["mean"]) > WHITE_Z * stats["std"] / math.sqrt(n):
        raise MeasureError(f"{what}: mean {stats['mean']:.4g} is off zero by more than "
                           f"{WHITE_Z:g} standard errors")
    rho_limit = WHITE_Z / math.sqrt(n)
    worst = int(np.argmax(np.abs(stats["rho"])))
    if abs(stats["rho"][worst]) > rho_limit:
        raise MeasureError(f"{what}: autocorrelation {stats['rho'][worst]:.4g} at lag {worst + 1} "
                           f"exceeds {rho_limit:.3g}")
    if stats["q"] > stats["q_limit"]:
        raise MeasureError(f"{what}: Ljung-Box Q = {stats['q']:.4g} over {lags} lags exceeds "
                           f"{stats['q_limit']:.4g} (lag-1 correlation {stats['lag1']:.3g})")
    band_limit = WHITE_Z / math.sqrt(stats["band_bins"])
    deviation = np.abs(stats["band_power"] - 1.0)
    band = int(np.argmax(deviation))
    if deviation[band] > band_limit:
        raise MeasureError(f"{what}: band {band + 1} of {bands} holds {stats['band_power'][band]:.4g} "
                           f"of the mean power, off by more than {band_limit:.3g}")
    return stats


# ---------------------------------------------------------------------- loop gain

def read_loop_gain(path, start, stop, min_rows=20):
    """(frequency, T) of a loop-gain file: wrdata of the real vectors t_re and t_im
    over an AC sweep (scale ``frequency``), T = t_re + j t_im.

    The record must run from ``start`` to ``stop`` (hertz, within 1e-6 relative), so a
    sweep cut short fails here even where its rows are whole. Raises MeasureError as
    :func:`read_wrdata` does, or if either column is missing, or on a record that starts
    or ends elsewhere.
    """
    w = read_wrdata(path, scale="frequency", min_rows=min_rows)
    missing = [name for name in ("t_re", "t_im") if name not in w]
    if missing:
        raise MeasureError(f"{os.fspath(path)}: no column {', '.join(missing)}")
    freq = w["frequency"]
    for what, want, got in (("starts", start, freq[0]), ("ends", stop, freq[-1])):
        if not want > 0 or abs(got / want - 1.0) > 1e-6:
            raise MeasureError(f"{os.fspath(path)}: the sweep {what} at {got:.6g} Hz, not {want:.6g} Hz "
                               "(a truncated record)")
    return freq, w["t_re"] + 1j * w["t_im"]


def _fraction(y, k, level):
    """Fraction of the way from sample k to k+1 at which y reaches level."""
    return (level - y[k]) / (y[k + 1] - y[k])


def loop_margins(freq, gain, what="loop gain"):
    """Phase and gain margins of a loop gain T(f), sampled over an AC sweep.

    T has the sign of a negative-feedback loop, T = -v(return)/v(injected), so a
    stable loop has T real and positive at its lowest frequencies. The phase is
    unwrapped from the lowest frequency, where it must lie within 90 degrees of zero.
    Each crossing of |T| through 0 dB is found between samples by linear
    interpolation of the gain in dB and of the phase against log frequency.

    Returns a dict:

    * phase_margin_deg: least over the 0 dB crossings of 180 + phase(T)
    * crossover_hz: the frequency of that crossing
    * crossings: how many times |T| crosses 0 dB
    * gain_margin_db: least of -20 log10 |T| where the phase falls through -180
      degrees, or None if the phase stays above -180 degrees over the sweep
    * phase180_hz: where that gain margin is read (None with it)
    * dc_gain_db: 20 log10 |T| at the lowest frequency

    Raises MeasureError on arrays of unequal length or fewer than 3 points, a
    non-finite value, frequencies that are not positive and strictly increasing, a
    phase more than 90 degrees from zero at the lowest frequency (positive feedback,
    or a sweep that starts above the first pole), a gain below 0 dB at the lowest
    frequency (the loop is open and never reaches 0 dB), or a gain still at or above
    0 dB at the highest frequency (no crossing inside the sweep).
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape:
        raise MeasureError(f"{what}: {freq.shape} frequencies against {gain.shape} gains")
    if freq.size < 3:
        raise MeasureError(f"{what}: {freq.size} points, at least 3 needed")
    if not (np.isfinite(freq).all() and np.isfinite(gain.real).all() and np.isfinite(gain.imag).all()):
        raise MeasureError(f"{what}: a non-finite value")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasureError(f"{what}: frequencies must be positive and strictly increasing")
    mag = np.abs(gain)
    if (mag == 0).any():
        raise MeasureError(f"{what}: |T| is exactly 0 at {freq[int(np.argmin(mag))]:.4g} Hz")
    db = 20.0 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Start and end of the sweep
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"{what}: phase {phase[0]:.1f} deg at {freq[0]:.4g} Hz, not a negative-feedback "
                           "loop there (or the sweep starts above its first pole)")
    if db[0] < 0.0:
        raise MeasureError(f"{what}: {db[0]:.2f} dB at {freq[0]:.4g} Hz, so the loop gain never reaches 0 dB "
                           "(the loop is open)")
    if db[-1] >= 0.0:
        raise MeasureError(f"{what}: still {db[-1]:.2f} dB at {freq[-1]:.4g} Hz, no 0 dB crossing "
                           "inside the sweep")

    # Crossings of 0 dB
    logf = np.log10(freq)
    above = db >= 0.0
    cross = np.nonzero(above[:-1] != above[1:])[0]
    found = []
    for k in cross:
        a = _fraction(db, k, 0.0)
        found.append((180.0 + phase[k] + a * (phase[k + 1] - phase[k]),
                      10.0 ** (logf[k] + a * (logf[k + 1] - logf[k]))))
    pm, f_c = min(found)

    # Crossings of -180 degrees
    below = phase <= -180.0
    falls = np.nonzero(~below[:-1] & below[1:])[0]
    gm = None
    for k in falls:
        a = _fraction(phase, k, -180.0)
        margin = -(db[k] + a * (db[k + 1] - db[k]))
        if gm is None or margin < gm[0]:
            gm = (margin, 10.0 ** (logf[k] + a * (logf[k + 1] - logf[k])))
    return {
        "phase_margin_deg": float(pm),
        "crossover_hz": float(f_c),
        "crossings": int(len(cross)),
        "gain_margin_db": None if gm is None else float(gm[0]),
        "phase180_hz": None if gm is None else float(gm[1]),
        "dc_gain_db": float(db[0]),
    }


def worst_margin(margins):
    """(key, margins) of the entry with the least phase margin in ``{key: loop_margins(...)}``,
    for instance one entry a band. Ties go to the first key. Raises on an empty dict."""
    if not margins:
        raise MeasureError("worst_margin: no loop to judge")
    return min(margins.items(), key=lambda item: item[1]["phase_margin_deg"])
