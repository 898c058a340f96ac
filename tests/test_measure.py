# ----------------------------------------------------------------------------
# test_measure.py: the measurements on signals with known answers
# ----------------------------------------------------------------------------

import math
import random
from pathlib import Path

import numpy as np
import pytest

from cuprix import measure as m
from cuprix.measure import MeasureError

# Small hand-written inputs, good and broken files
CASES = Path(__file__).parent / "cases"


# --------------------------------------------------------------------- helpers

def uneven_times(tstop, dt_max, seed):
    """Time points 0..tstop with steps drawn in [0.3, 1] * dt_max (a fixed seed).

    The steps are uneven, as in ngspice's transient.
    """
    rng = np.random.default_rng(seed)
    steps = dt_max * rng.uniform(0.3, 1.0, int(tstop / (0.3 * dt_max)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < tstop]
    return np.append(t, tstop)


def write_wrdata(path, cols):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames.

    Synthetic waveforms then go through read_wrdata as a bench's would.
    """
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" ".join(f"{n:<22}" for n in names) + "\n")
        for row in data:
            fh.write(" ".join(f"{x: .15e}" for x in row) + " \n")
    return path


def tank(t, f, a_pk, vcm=0.9, phase=0.3):
    """The two sides of a tank with a differential peak a_pk."""
    x = 0.5 * a_pk * np.sin(2 * math.pi * f * t + phase)
    return vcm + x, vcm - x


# ------------------------------------------------------------------ read_wrdata

def test_read_wrdata_names_and_values():
    d = m.read_wrdata(CASES / "wrdata_small.txt")
    assert list(d) == ["time", "v(tp)", "v(xdut.outp)", "i(vavdd)"]
    assert all(len(c) == 12 for c in d.values())
    assert d["time"][3] == pytest.approx(3e-10, rel=1e-12)
    assert d["v(tp)"][5] == pytest.approx(1.1, rel=1e-12)
    assert d["i(vavdd)"][11] == pytest.approx(-6.1e-3, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "header only"),
    ("garbled.txt", r"line 7: non-numeric field '4\.1e-0x'"),
    ("truncated_row.txt", r"line 13: 3 fields, the header names 4"),
    ("two_runs.txt", "time does not increase"),
    ("no_header.txt", "no header line"),
    ("multiscale.txt", "appears twice"),
    ("few_rows.txt", "only 3 data rows"),
    ("nan_value.txt", "non-finite value in column 'i\\(vavdd\\)'"),
])
def test_read_wrdata_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        m.read_wrdata(CASES / name)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        m.read_wrdata(tmp_path / "never_written.txt")


def test_read_wrdata_wrong_scale():
    with pytest.raises(MeasureError, match="first column is 'time', expected 'v-sweep'"):
        m.read_wrdata(CASES / "wrdata_small.txt", scale="v-sweep")


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------ read_values

def test_read_values():
    v = m.read_values(CASES / "values_ok.txt", names=["f_hz", "swing_v"])
    assert v == {"f_hz": 2.31567e9, "swing_v": 0.61234, "buffer_v": 0.401, "pavg": -1.2345e-2}


@pytest.mark.parametrize("name, names, message", [
    ("values_garbled.txt", None, r"line 2: value of 'swing_v' is not a number"),
    ("values_twice.txt", None, r"'f_hz' given twice"),
    ("values_ok.txt", ["power_w"], r"no value for 'power_w'"),
    ("empty.txt", None, r"no 'name = value' line"),
    ("wrdata_small.txt", None, r"no 'name = value' line"),
])
def test_read_values_rejects(name, names, message):
    with pytest.raises(MeasureError, match=message):
        m.read_values(CASES / name, names=names)


# ------------------------------------------------------- frequency and amplitude

@pytest.mark.parametrize("f, a_pk, seed", [(2.4e9, 0.8, 1), (5.8e9, 0.45, 2), (2.11e9, 1.1, 3)])
def test_sine_frequency_and_amplitude(tmp_path, f, a_pk, seed):
    t = uneven_times(100e-9, 1 / f / 24, seed)
    outp, outn = tank(t, f, a_pk)
    d = m.read_wrdata(write_wrdata(tmp_path / "tank.txt",
                                   {"time": t, "v(xdut.outp)": outp, "v(xdut.outn)": outn}))
    vd = d["v(xdut.outp)"] - d["v(xdut.outn)"]
    assert m.frequency(d["time"], vd, 20e-9, 100e-9) == pytest.approx(f, rel=1e-3)
    assert m.amplitude(d["time"], vd, 20e-9, 100e-9) == pytest.approx(a_pk, rel=1e-3)
    # One side alone, about its DC level: the same frequency, half the swing.
    assert m.frequency(d["time"], d["v(xdut.outp)"], 20e-9, 100e-9) == pytest.approx(f, rel=1e-3)
    assert m.amplitude(d["time"], d["v(xdut.outp)"], 20e-9, 100e-9) == pytest.approx(a_pk / 2, rel=1e-3)


def test_factor_of_two_is_caught():
    f, a = 2.4e9, 0.6
    t = uneven_times(50e-9, 1 / (2 * f) / 24, 4)
    ref_f = m.frequency(t, a * np.sin(2 * math.pi * f * t), 10e-9, 50e-9)
    ref_a = m.amplitude(t, a * np.sin(2 * math.pi * f * t), 10e-9, 50e-9)
    f2 = m.frequency(t, a * np.sin(2 * math.pi * 2 * f * t), 10e-9, 50e-9)
    a2 = m.amplitude(t, 2 * a * np.sin(2 * math.pi * f * t), 10e-9, 50e-9)
    assert ref_f == pytest.approx(f, rel=1e-3)
    assert ref_a == pytest.approx(a, rel=1e-3)
    assert f2 == pytest.approx(2 * f, rel=1e-3)
    assert a2 == pytest.approx(2 * a, rel=1e-3)
    assert f2 != pytest.approx(f, rel=0.1)
    assert a2 != pytest.approx(a, rel=0.1)


def test_distorted_wave_with_ringing_counts_one_cycle_each():
    # A clipped, ringing wave crosses its mean more than once per cycle; the
    # hysteresis must keep one rising crossing per cycle.
    f = 5.8e9
    t = uneven_times(40e-9, 1 / f / 60, 5)
    ph = 2 * math.pi * f * t
    v = np.clip(1.5 * np.sin(ph), -1, 1) - 0.15 * np.sin(15 * ph)
    tc, _ = m.rising_crossings(t, v, 0.0)
    assert tc.size > 1.5 * f * 40e-9                    # the ringing does cross the level
    assert m.frequency(t, v, 5e-9, 40e-9) == pytest.approx(f, rel=1e-3)
    assert m.amplitude(t, v, 5e-9, 40e-9) == pytest.approx(
        0.5 * (v[t > 5e-9].max() - v[t > 5e-9].min()), rel=2e-3)


def test_window_beyond_record_is_truncation():
    f = 2.4e9
    t = uneven_times(500e-9, 1 / f / 24, 6)
    v = 0.5 * np.sin(2 * math.pi * f * t)
    with pytest.raises(MeasureError, match=r"not inside the record.*truncated"):
        m.frequency(t, v, 600e-9, 700e-9)
    with pytest.raises(MeasureError, match=r"not inside the record.*truncated"):
        m.amplitude(t, v, 450e-9, 550e-9)


def test_window_edges():
    f = 2.4e9
    t = uneven_times(500e-9, 1 / f / 24, 6)
    v = 0.5 * np.sin(2 * math.pi * f * t)
    assert m.frequency(t, v, 400e-9, 500e-9) == pytest.approx(f, rel=1e-3)
    with pytest.raises(MeasureError, match="not inside the record"):
        m.frequency(t, v, 400e-9, 501e-9)
    with pytest.raises(MeasureError, match="not inside the record"):
        m.frequency(t, v, -1e-9, 100e-9)
    with pytest.raises(MeasureError, match="invalid window"):
        m.frequency(t, v, 300e-9, 200e-9)


def test_no_oscillation_fails():
    t = uneven_times(100e-9, 20e-12, 7)
    with pytest.raises(MeasureError, match="flat"):
        m.frequency(t, np.full_like(t, 0.9), 10e-9, 100e-9)
    slow = 0.5 * np.sin(2 * math.pi * 35e6 * t)   # 3.5 cycles: 3 rising crossings
    with pytest.raises(MeasureError, match="only 3 rising crossings.*at least 4 needed"):
        m.amplitude(t, slow, 0, 100e-9)
    four = 0.5 * np.sin(2 * math.pi * 45e6 * t)   # 4.5 cycles: 4 crossings are enough
    assert m.frequency(t, four, 0, 100e-9) == pytest.approx(45e6, rel=1e-3)


def test_bad_arrays_fail():
    t = np.linspace(0, 10e-9, 1000)
    v = np.sin(2 * math.pi * 2.4e9 * t)
    with pytest.raises(MeasureError, match="shape"):
        m.frequency(t, v[:-1], 0, 10e-9)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        m.frequency(t, bad, 0, 10e-9)
    with pytest.raises(MeasureError, match="strictly increase"):
        m.frequency(t[::-1], v, 0, 10e-9)


# --------------------------------------------------------------- power, average

def test_average_and_supply_power():
    t = uneven_times(20e-9, 10e-12, 8)
    x = 1.0 + np.sin(2 * math.pi * 1e9 * t)             # whole periods in [2, 12] ns
    assert m.average(t, x, 2e-9, 12e-9) == pytest.approx(1.0, abs=1e-4)
    vdd = np.full_like(t, 1.2)
    i = -10e-3 * (1 + 0.5 * np.sin(2 * math.pi * 1e9 * t))   # ngspice: supplying is negative
    assert m.supply_power(t, vdd, i, 2e-9, 12e-9) == pytest.approx(12e-3, rel=1e-4)
    with pytest.raises(MeasureError, match="not positive"):
        m.supply_power(t, vdd, -i, 2e-9, 12e-9)
    with pytest.raises(MeasureError, match="truncated"):
        m.average(t, x, 15e-9, 25e-9)


# --------------------------------------------------------------------- polarity

def test_polarity_buffer_against_tank():
    f = 5.8e9
    t = uneven_times(30e-9, 1 / f / 24, 9)
    tank_d = 0.8 * np.sin(2 * math.pi * f * t)
    delay = math.radians(50)                              # the buffer's delay
    buf = 0.35 * np.sin(2 * math.pi * f * t - delay)
    assert m.polarity(t, tank_d, buf, 10e-9, 30e-9) == 1
    assert m.require_same_polarity(t, tank_d, buf, 10e-9, 30e-9) == 1
    # The buffer's outputs wired swapped: outp - outn becomes -(outp - outn).
    assert m.polarity(t, tank_d, -buf, 10e-9, 30e-9) == -1
    assert m.polarity(t, tank_d, -tank_d, 10e-9, 30e-9) == -1
    with pytest.raises(MeasureError, match="buffer: polarity is inverted"):
        m.require_same_polarity(t, tank_d, -buf, 10e-9, 30e-9, what="buffer")


def test_polarity_undecidable_at_quadrature():
    f = 2.4e9
    t = uneven_times(30e-9, 1 / f / 24, 10)
    a = np.sin(2 * math.pi * f * t)
    b = np.cos(2 * math.pi * f * t)
    with pytest.raises(MeasureError, match="too near 0"):
        m.polarity(t, a, b, 5e-9, 30e-9)


# ----------------------------------------------------------------- band_figures

def band_points(f0=2.0e9, step=60e6, span=80e6, with_power=True):
    """8 codes x 2 tunes; code k spans [f0 + k*step, f0 + k*step + span]."""
    pts = []
    for k in range(8):
        for tune, df in ((0.2, 0.0), (1.0, span)):
            p = {"code": k, "tune": tune, "f_hz": f0 + k * step + df,
                 "swing_v": 0.6 + 0.01 * k, "buffer_v": 0.4 + 0.01 * k}
            if with_power:
                p["power_w"] = 10e-3 + 0.1e-3 * k
            pts.append(p)
    return pts


def find(pts, code, tune):
    (p,) = [p for p in pts if p["code"] == code and p["tune"] == tune]
    return p


def test_band_figures_by_hand():
    fig = m.band_figures(band_points())
    assert fig["fmin_ghz"] == pytest.approx(2.0, rel=1e-12)
    assert fig["fmax_ghz"] == pytest.approx(2.0 + (7 * 60 + 80) / 1e3, rel=1e-12)
    assert fig["overlap_mhz"] == pytest.approx(80 - 60, rel=1e-9)
    assert fig["swing_v"] == pytest.approx(0.6)
    assert fig["buffer_v"] == pytest.approx(0.4)
    assert fig["power_mw"] == pytest.approx(10.7)
    assert "power_mw" not in m.band_figures(band_points(with_power=False))


def test_band_figures_gap_is_negative():
    pts = band_points()
    # Code 4's range moves up by 30 MHz: 4..5 overlap 20 + 30 = 50 MHz, and 3..4
    # becomes max_f(3) - min_f(4) = (2000+180+80) - (2000+240+30) = -10 MHz.
    for tune in (0.2, 1.0):
        find(pts, 4, tune)["f_hz"] += 30e6
    assert m.band_figures(pts)["overlap_mhz"] == pytest.approx(-10.0, abs=1e-6)


def test_band_figures_ignore_order():
    pts = band_points()
    find(pts, 2, 1.0)["f_hz"] -= 5e6       # overlap 2..3 becomes 15 MHz, the least
    want = m.band_figures(pts)
    assert want["overlap_mhz"] == pytest.approx(15.0, abs=1e-6)
    for seed in range(5):
        shuffled = [dict(p) for p in pts]
        random.Random(seed).shuffle(shuffled)
        assert m.band_figures(shuffled) == want
    assert m.band_figures(pts[::-1]) == want


@pytest.mark.parametrize("key, worst, pick", [
    ("swing_v", 0.45, "least"),
    ("buffer_v", 0.31, "least"),
    ("power_w", 14e-3, "most"),
])
@pytest.mark.parametrize("where", [(0, 0.2), (7, 1.0), (3, 0.2)])
def test_band_figures_worst_wherever_it_is(key, worst, pick, where):
    # The worst value at one point, and the next-worst at another; swapping the
    # two points must not change the answer.
    other = (5, 1.0) if where != (5, 1.0) else (1, 0.2)
    second = worst + (0.01 if pick == "least" else -1e-3)
    name = {"power_w": "power_mw"}.get(key, key)
    scale = 1e3 if key == "power_w" else 1.0
    for a, b in ((where, other), (other, where)):
        pts = band_points()
        find(pts, *a)[key] = worst
        find(pts, *b)[key] = second
        assert m.band_figures(pts)[name] == pytest.approx(worst * scale)


@pytest.mark.parametrize("first", [(1, 0.2), (6, 1.0)])
def test_band_figures_least_overlap_either_way(first):
    # Two overlaps made small (4 and 9 MHz), at either place: the least is taken.
    places = [(1, 0.2), (6, 1.0)]
    for small, smaller in ((9e6, 4e6), (4e6, 9e6)):
        pts = band_points()
        for (code, tune), ov in zip(places, (small, smaller)):
            p = find(pts, code, tune)
            if tune == 1.0:            # lower the top of code k: overlap k..k+1
                p["f_hz"] -= 20e6 - ov
            else:                      # raise the bottom of code k: overlap k-1..k
                p["f_hz"] += 20e6 - ov
        assert m.band_figures(pts)["overlap_mhz"] == pytest.approx(4.0, abs=1e-6)


def test_band_figures_fmin_fmax_wherever():
    # The extremes at either tune of the end codes, or in a wide code next to
    # them (code 1 reaching below code 0, code 6 above code 7).
    cases = (((0, 0.2), (7, 1.0)), ((0, 1.0), (7, 0.2)), ((1, 0.2), (6, 1.0)))
    for lo_at, hi_at in cases:
        pts = band_points()
        find(pts, *lo_at)["f_hz"] = 1.95e9
        find(pts, *hi_at)["f_hz"] = 2.55e9
        if lo_at[0] == 1:
            find(pts, 1, 1.0)["f_hz"] = 2.25e9       # keeps code 1 above code 0
        if hi_at[0] == 6:
            find(pts, 6, 0.2)["f_hz"] = 2.30e9       # keeps code 6 below code 7
        fig = m.band_figures(pts)
        assert fig["fmin_ghz"] == pytest.approx(1.95)
        assert fig["fmax_ghz"] == pytest.approx(2.55)


def test_band_figures_rejects():
    pts = band_points()
    with pytest.raises(MeasureError, match="code 5 is missing"):
        m.band_figures([p for p in pts if p["code"] != 5])
    with pytest.raises(MeasureError, match="code 2 has 1 tune"):
        m.band_figures([p for p in pts if not (p["code"] == 2 and p["tune"] == 1.0)])
    bad = [dict(p) for p in pts]
    bad[3]["buffer_v"] = float("nan")
    with pytest.raises(MeasureError, match="buffer_v is not finite"):
        m.band_figures(bad)
    bad = [dict(p) for p in pts]
    del bad[9]["power_w"]
    with pytest.raises(MeasureError, match="power_w given for some points but not all"):
        m.band_figures(bad)
    bad = [dict(p) for p in pts]
    del bad[9]["swing_v"]
    with pytest.raises(MeasureError, match="no swing_v"):
        m.band_figures(bad)
    with pytest.raises(MeasureError, match="code 8 is not one of"):
        m.band_figures(pts + [dict(pts[0], code=8)])
    with pytest.raises(MeasureError, match="code 0 has a tune twice"):
        m.band_figures(pts + [dict(pts[0])])
    with pytest.raises(MeasureError, match="no points"):
        m.band_figures([])
    bad = [dict(p) for p in pts]
    bad[0]["power_w"] = -1e-3
    with pytest.raises(MeasureError, match="power_w .* is not positive"):
        m.band_figures(bad)


def test_band_figures_reversed_codes_fail():
    # Bank bits in the wrong order: code 0 highest. The overlap formula would
    # report a large positive overlap; it must fail instead.
    pts = [dict(p, code=7 - p["code"]) for p in band_points()]
    with pytest.raises(MeasureError, match="not above code"):
        m.band_figures(pts)


# ----------------------------------------------------- envelope, settling, wake-up

F0 = 2.4e9
T_EN = 10e-9          # enable's edge: 10 .. 10.1 ns, crossing 0.6 V at 10.05 ns
TAU_A = 60e-9         # amplitude: A(t) = A_INF (1 - exp(-(t - T_EN)/TAU_A))
TAU_F = 60e-9         # frequency: f(t) = F0 (1 + D_F exp(-(t - T_EN)/TAU_F))
A_INF = 0.6
D_F = 0.05


def ramp(t, t0, lo=0.0, hi=1.2, tr=0.1e-9):
    return lo + (hi - lo) * np.clip((t - t0) / tr, 0, 1)


def growing_sine(t):
    s = np.clip(t - T_EN, 0, None)
    amp = A_INF * (1 - np.exp(-s / TAU_A))
    phase = 2 * math.pi * F0 * (s + D_F * TAU_F * (1 - np.exp(-s / TAU_F)))
    return amp * np.sin(phase)


def wake_record(tstop=700e-9, seed=11):
    t = uneven_times(tstop, 1 / F0 / 24, seed)
    return t, ramp(t, T_EN), growing_sine(t)


def test_envelope_follows_known_amplitude():
    t, _, v = wake_record(400e-9)
    tm, amp = m.envelope(t, v, level=0.0)
    want = A_INF * (1 - np.exp(-(tm - T_EN) / TAU_A))
    late = tm > T_EN + 30e-9
    assert np.max(np.abs(amp[late] - want[late])) < 2e-3 * A_INF
    assert tm[0] > T_EN                    # nothing before enable


def test_settling_time_of_envelope():
    t, _, v = wake_record(400e-9)
    tm, amp = m.envelope(t, v, level=0.0)
    for tol in (0.02, 0.1):
        want = T_EN + TAU_A * math.log(1 / tol)           # 244.7 ns, 148.2 ns
        got = m.settling_time(tm, amp, A_INF, tol, t_start=T_EN)
        assert got == pytest.approx(want, abs=1e-9)
    # Already settled after t_start: the answer is t_start.
    assert m.settling_time(tm, amp, A_INF, 0.1, t_start=300e-9) == 300e-9
    # A wrong final value (twice the true one) never settles.
    with pytest.raises(MeasureError, match="never settles"):
        m.settling_time(tm, amp, 2 * A_INF, 0.02, t_start=T_EN)


def test_settling_time_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    x = np.array([0.0, 0.5, 1.2, 0.9, 1.02, 1.01])
    # |x - 1| meets 0.05 between t=3 (0.1) and t=4 (0.02): t = 3 + (0.1-0.05)/0.08.
    assert m.settling_time(t, x, 1.0, 0.05) == pytest.approx(3.625)
    with pytest.raises(MeasureError, match="t_start"):
        m.settling_time(t, x, 1.0, 0.05, t_start=6.0)
    with pytest.raises(MeasureError, match="not in the record"):
        m.settling_time(t[3:], x[3:] * 0 + 1.01, 1.0, 0.05, t_start=2.0)
    with pytest.raises(MeasureError, match="no relative band"):
        m.settling_time(t, x, 0.0, 0.05)


T_RDY = 160e-9        # ready's edge: 160 .. 160.1 ns, crossing 0.6 V at 160.05 ns


def wake_expected():
    s = T_RDY + 0.05e-9 - T_EN
    a_rdy = 1 - math.exp(-s / TAU_A)
    # Means over 600..700 ns of the amplitude and of the frequency.
    u0, u1 = 600e-9 - T_EN, 700e-9 - T_EN
    a_mean = 1 - TAU_A / (u1 - u0) * (math.exp(-u0 / TAU_A) - math.exp(-u1 / TAU_A))
    f_mean = 1 + D_F * TAU_F / (u1 - u0) * (math.exp(-u0 / TAU_F) - math.exp(-u1 / TAU_F))
    f_rdy = 1 + D_F * math.exp(-s / TAU_F)
    return abs(a_rdy / a_mean - 1) * 100, abs(f_rdy / f_mean - 1) * 100


def test_wake_figures_known_answer(tmp_path):
    t, en, vd = wake_record()
    rdy = ramp(t, T_RDY)
    d = m.read_wrdata(write_wrdata(tmp_path / "wake.txt",
                                   {"time": t, "v(en)": en, "v(ready)": rdy, "v(vd)": vd}))
    fig = m.wake_figures(d["time"], d["v(en)"], d["v(ready)"], d["v(vd)"], 0.6, 600e-9, 700e-9)
    amp_pct, freq_pct = wake_expected()               # about 8.2 % and 0.41 %
    assert fig["ready_ns"] == pytest.approx(150.0, abs=1e-3)
    assert fig["amp_err_pct"] == pytest.approx(amp_pct, abs=0.05)
    assert fig["freq_err_pct"] == pytest.approx(freq_pct, abs=0.005)


def test_wake_figures_catch_a_late_ready():
    # Ready twice as late: the errors shrink by the exponential, not unchanged.
    t, en, vd = wake_record()
    fig = m.wake_figures(t, en, ramp(t, 2 * T_RDY - T_EN), vd, 0.6, 600e-9, 700e-9)
    assert fig["ready_ns"] == pytest.approx(300.0, abs=1e-3)
    s = 2 * T_RDY - T_EN + 0.05e-9 - T_EN
    assert fig["amp_err_pct"] == pytest.approx(100 * math.exp(-s / TAU_A), abs=0.01)
    assert fig["freq_err_pct"] == pytest.approx(100 * D_F * math.exp(-s / TAU_F), abs=0.002)


def test_wake_figures_rejects():
    t, en, vd = wake_record()
    rdy = ramp(t, T_RDY)
    with pytest.raises(MeasureError, match="enable never rises"):
        m.wake_figures(t, np.zeros_like(t), rdy, vd, 0.6, 600e-9, 700e-9)
    # Enable's edge swapped (falling): no rising edge to start from.
    with pytest.raises(MeasureError, match="enable never rises"):
        m.wake_figures(t, 1.2 - en, rdy, vd, 0.6, 600e-9, 700e-9)
    with pytest.raises(MeasureError, match="ready never rises"):
        m.wake_figures(t, en, np.zeros_like(t), vd, 0.6, 600e-9, 700e-9)
    # Ready's edge swapped (high, then falling at T_RDY): it is high when enable rises.
    with pytest.raises(MeasureError, match="already high when enable rises"):
        m.wake_figures(t, en, 1.2 - rdy, vd, 0.6, 600e-9, 700e-9)
    # A ready pulse before enable.
    early = ramp(t, 2e-9) - ramp(t, 5e-9) + rdy
    with pytest.raises(MeasureError, match="before enable"):
        m.wake_figures(t, en, early, vd, 0.6, 600e-9, 700e-9)
    # The run stopped at 650 ns: the mean window is not all there.
    short = t <= 650e-9
    with pytest.raises(MeasureError, match="truncated"):
        m.wake_figures(t[short], en[short], rdy[short], vd[short], 0.6, 600e-9, 700e-9)
    # Ready before the oscillation has any cycles.
    with pytest.raises(MeasureError, match="cycle"):
        m.wake_figures(t, en, ramp(t, T_EN + 0.5e-9), vd, 0.6, 600e-9, 700e-9)


def test_errors_at_reads_a_known_step():
    """A 2.4 GHz output at 0.8 V before 60 ns and 1.0 V after, at 2.4 GHz then 2.5 GHz:
    taken at 40 ns against 100-140 ns it is 20 % low in amplitude and 4 % in frequency;
    taken at 120 ns it is within 0.1 % of both."""
    t = uneven_times(140e-9, 4e-12, seed=7)
    step = t >= 60e-9
    phase = np.where(step, 2 * np.pi * 2.5e9 * (t - 60e-9) + 2 * np.pi * 2.4e9 * 60e-9, 2 * np.pi * 2.4e9 * t)
    v = np.where(step, 1.0, 0.8) * np.sin(phase)
    early = m.errors_at(t, v, 40e-9, 100e-9, 140e-9)
    assert early["amp_err_pct"] == pytest.approx(20.0, abs=0.1)
    assert early["freq_err_pct"] == pytest.approx(4.0, abs=0.1)
    late = m.errors_at(t, v, 120e-9, 100e-9, 140e-9)
    assert late["amp_err_pct"] < 0.1 and late["freq_err_pct"] < 0.1


def test_errors_at_needs_cycles_around_the_moment():
    t = uneven_times(20e-9, 4e-12, seed=8)
    v = np.sin(2 * np.pi * 2.4e9 * t)
    with pytest.raises(MeasureError, match="cycles on a side"):
        m.errors_at(t, v, 18.8e-9, 5e-9, 15e-9)


def test_read_wrdata_drops_ngspice_repeated_final_point():
    """ngspice can write a transient's last time point twice: that row is dropped."""
    small = m.read_wrdata(CASES / "wrdata_small.txt")
    twice = m.read_wrdata(CASES / "final_point_twice.txt")
    assert len(twice["time"]) == len(small["time"])
    assert twice["i(vavdd)"][-1] == small["i(vavdd)"][-1]


def test_read_wrdata_rejects_a_repeat_before_the_end():
    with pytest.raises(MeasureError, match=r"line 7: time does not increase"):
        m.read_wrdata(CASES / "middle_point_twice.txt")


# --------------------------------------------------------------- terminal_stress

def off_switch(t, f=2.4e9):
    """An off NMOS switch on a tank: drain and source swing 0.6 V and 0.5 V in
    antiphase around 1.32 V, gate at 0.66 V, bulk at ground."""
    x = np.sin(2 * np.pi * f * t)
    return {"d": 1.32 + 0.6 * x, "g": 0.66, "s": 1.32 - 0.5 * x, "b": 0.0}


def test_terminal_stress_finds_the_worst_pair():
    t = uneven_times(20e-9, 8e-12, seed=11)
    volts, pair = m.terminal_stress(t, off_switch(t), 10e-9, 20e-9)
    assert volts == pytest.approx(1.92, abs=1e-3)
    assert pair == "d-b"


def test_terminal_stress_ignores_the_order_of_terminals():
    t = uneven_times(20e-9, 8e-12, seed=12)
    terminals = off_switch(t)
    backwards = dict(reversed(list(terminals.items())))
    assert m.terminal_stress(t, backwards, 10e-9, 20e-9) == m.terminal_stress(t, terminals, 10e-9, 20e-9)


def test_terminal_stress_names_the_higher_terminal_first():
    """Gate above drain: the pair reads g-d, not d-g."""
    t = uneven_times(5e-9, 8e-12, seed=13)
    volts, pair = m.terminal_stress(t, {"d": 0.2 + 0 * t, "g": 1.5}, 1e-9, 5e-9)
    assert (round(volts, 9), pair) == (1.3, "g-d")


def test_terminal_stress_refines_a_coarse_peak():
    """At 12 samples a cycle the plain sample maximum is up to 3 % low; the vertex is within 0.2 %."""
    t = np.arange(0, 10e-9, 1 / (5.8e9 * 12)) + 3e-12
    x = np.sin(2 * np.pi * 5.8e9 * t)
    volts, _ = m.terminal_stress(t, {"d": x, "s": -x}, 2e-9, 9e-9)
    assert volts == pytest.approx(2.0, rel=2e-3)


def test_terminal_stress_reads_only_the_window():
    """A 3 V spike before the window does not count."""
    t = uneven_times(20e-9, 8e-12, seed=14)
    d = np.where(t < 5e-9, 3.0, 1.0)
    volts, _ = m.terminal_stress(t, {"d": d, "s": 0.0}, 10e-9, 20e-9)
    assert volts == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("case", ["one terminal", "nan", "window", "shape"])
def test_terminal_stress_refuses_bad_input(case):
    t = uneven_times(20e-9, 8e-12, seed=15)
    terminals, t0, t1 = off_switch(t), 10e-9, 20e-9
    if case == "one terminal":
        terminals = {"d": terminals["d"]}
    elif case == "nan":
        terminals["s"] = np.where(t > 15e-9, np.nan, terminals["s"])
    elif case == "window":
        t1 = 25e-9
    else:
        terminals["d"] = terminals["d"][:-5]
    with pytest.raises(MeasureError):
        m.terminal_stress(t, terminals, t0, t1)


# --------------------------------------------------------------------- settling

F_BAND = 5.8e9
T_REC = 200e-9


def chirp(t, f0, drift, a0=0.7, a_drift=0.0):
    """A sine whose frequency and amplitude move linearly over the record, by the
    fractions drift and a_drift from t = 0 to T_REC."""
    phase = 2 * math.pi * f0 * (t + 0.5 * drift * t * t / T_REC)
    return a0 * (1 + a_drift * t / T_REC) * np.sin(phase + 0.4)


def band_record(tmp_path, drift=0.0, a_drift=0.0, seed=21):
    t = uneven_times(T_REC, 1 / F_BAND / 40, seed)
    tank_p, tank_n = tank(t, F_BAND, 1.0)
    vd = chirp(t, F_BAND, drift, a_drift=a_drift)
    d = m.read_wrdata(write_wrdata(tmp_path / "point.txt",
                                   {"time": t, "v(xdut.tp)": 0.6 + vd / 2, "v(xdut.tn)": 0.6 - vd / 2}))
    return d["time"], d["v(xdut.tp)"] - d["v(xdut.tn)"]


def mean_change_pct(x0, x1, drift, t0, t1):
    """Change in percent between the halves of [t0, t1] of a quantity x0 (1 + drift t / T_REC)."""
    tm = 0.5 * (t0 + t1)
    early = 1 + drift * 0.5 * (t0 + tm) / T_REC
    late = 1 + drift * 0.5 * (tm + t1) / T_REC
    return (late / early - 1) * 100


def test_steady_sine_is_settled(tmp_path):
    t, v = band_record(tmp_path)
    change = m.settling(t, v, 160e-9, 200e-9)
    assert abs(change["freq_change_pct"]) < 0.002
    assert abs(change["amp_change_pct"]) < 0.02
    assert m.is_settled(change)


@pytest.mark.parametrize("drift", [0.005, -0.005])
def test_frequency_drift_is_not_settled(tmp_path, drift):
    # 0.5 % over 200 ns: the halves of 160-200 ns are 20 ns apart, 0.05 % of drift.
    # Windows of 40 ns each (120-200 ns) see 0.1 %, twice the bound.
    t, v = band_record(tmp_path, drift=drift)
    want = mean_change_pct(1, 1, drift, 120e-9, 200e-9)
    change = m.settling(t, v, 120e-9, 200e-9)
    assert change["freq_change_pct"] == pytest.approx(want, rel=0.03)
    assert abs(change["amp_change_pct"]) < 0.05
    assert not m.is_settled(change)
    # The sign follows the drift: a swapped subtraction would fail here.
    assert math.copysign(1, change["freq_change_pct"]) == math.copysign(1, drift)


@pytest.mark.parametrize("a_drift", [0.1, -0.1])
def test_amplitude_drift_is_not_settled(tmp_path, a_drift):
    t, v = band_record(tmp_path, a_drift=a_drift)
    want = mean_change_pct(1, 1, a_drift, 120e-9, 200e-9)      # about +-4 %
    change = m.settling(t, v, 120e-9, 200e-9)
    assert change["amp_change_pct"] == pytest.approx(want, rel=0.03)
    assert abs(change["freq_change_pct"]) < 0.002
    assert not m.is_settled(change)
    assert math.copysign(1, change["amp_change_pct"]) == math.copysign(1, a_drift)


def test_settled_bounds_are_inclusive_and_two_sided():
    assert m.SETTLED_FREQ_PCT == 0.05 and m.SETTLED_AMP_PCT == 1.0
    assert m.is_settled({"freq_change_pct": 0.05, "amp_change_pct": -1.0})
    assert not m.is_settled({"freq_change_pct": -0.0501, "amp_change_pct": 0.0})
    assert not m.is_settled({"freq_change_pct": 0.0, "amp_change_pct": 1.01})
    assert not m.is_settled({"freq_change_pct": 0.1, "amp_change_pct": 0.0})


def test_settling_needs_a_whole_span(tmp_path):
    t, v = band_record(tmp_path)
    with pytest.raises(MeasureError, match="truncated"):
        m.settling(t, v, 180e-9, 220e-9)
    with pytest.raises(MeasureError, match="invalid span"):
        m.settling(t, v, 200e-9, 160e-9)
    # Two cycles a window are too few to count.
    with pytest.raises(MeasureError, match="at least 4 needed"):
        m.settling(t, v, 199.4e-9, 200e-9)
    with pytest.raises(MeasureError, match="flat"):
        m.settling(t, np.full_like(t, 0.6), 160e-9, 200e-9)


# ------------------------------------------------------------------ read_points

def test_read_points():
    pts = m.read_points(CASES / "points_ok.txt", 16)
    assert [p["n"] for p in pts] == list(range(16))
    assert [p["code"] for p in pts] == [k // 2 for k in range(16)]
    assert [p["tune"] for p in pts[:5]] == [0.2, 1.0, 1.0, 0.2, 0.2]
    assert pts[0]["start"] == 0.0 and pts[0]["end"] == pytest.approx(250e-9, rel=1e-12)
    assert pts[15]["start"] == pytest.approx(1.65e-6, rel=1e-12)
    assert pts[15]["end"] == pytest.approx(1.75e-6, rel=1e-12)


@pytest.mark.parametrize("name, count, message", [
    ("points_garbled.txt", 16, r"line 6: a number does not parse"),
    ("points_gap.txt", 16, r"line 10: point 9 starts at 1\.06e-06, not where point 8 ended"),
    ("points_short.txt", 16, r"11 points, 16 expected"),
    ("points_ok.txt", 8, r"16 points, 8 expected"),
    ("wrdata_small.txt", 16, r"line 1: not a point line"),
    ("empty.txt", 16, r"0 points, 16 expected"),
])
def test_read_points_rejects(name, count, message):
    with pytest.raises(MeasureError, match=message):
        m.read_points(CASES / name, count)


def test_read_points_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        m.read_points(tmp_path / "highband_points.txt", 16)
