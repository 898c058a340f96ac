# ----------------------------------------------------------------------------
# test_model_bench.py: the model bench's measurements on known signals
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from cuprix.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import model_bench  # noqa: E402
import tank  # noqa: E402

CASES = Path(__file__).parent / "cases"


def uneven_times(tstop, dt_max, seed=3):
    rng = np.random.default_rng(seed)
    steps = dt_max * rng.uniform(0.3, 1.0, int(tstop / (0.3 * dt_max)) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < tstop], tstop)


# ---- phasor ----

def test_phasor_reads_amplitude_and_phase():
    f = 2.3e9
    t = uneven_times(20e-9, 5e-12)
    x = 0.7 + 0.62 * np.cos(2 * math.pi * f * t + 0.4) + 0.05 * np.cos(6 * math.pi * f * t - 1.0)
    one = tank.phasor(t, x, f, 20e-9, 30)
    assert abs(one) == pytest.approx(0.62, rel=1e-3)
    assert math.atan2(one.imag, one.real) == pytest.approx(0.4, abs=1e-3)
    three = tank.phasor(t, x, f, 20e-9, 30, harmonic=3)
    assert abs(three) == pytest.approx(0.05, rel=1e-2)
    assert math.atan2(three.imag, three.real) == pytest.approx(-1.0, abs=1e-2)


def test_phasor_refuses_a_window_outside_the_record():
    t = uneven_times(5e-9, 5e-12)
    x = np.cos(2 * math.pi * 2e9 * t)
    with pytest.raises(MeasureError, match="not inside the record"):
        tank.phasor(t, x, 2e9, 5e-9, 20)


def test_phasor_refuses_coarse_samples():
    t = np.linspace(0, 10e-9, 200)
    with pytest.raises(MeasureError, match="samples"):
        tank.phasor(t, np.cos(2 * math.pi * 5e9 * t), 5e9, 10e-9, 40)


def test_phasor_refuses_garbled_input():
    t = uneven_times(10e-9, 5e-12)
    x = np.cos(2 * math.pi * 2e9 * t)
    x[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        tank.phasor(t, x, 2e9, 10e-9, 10)
    with pytest.raises(MeasureError, match="shape"):
        tank.phasor(t, x[:-5], 2e9, 10e-9, 10)


# ---- differential_admittance ----

def balanced(f, amplitude, t):
    v = 0.5 * amplitude * np.sin(2 * math.pi * f * t)
    dv = 0.5 * amplitude * 2 * math.pi * f * np.cos(2 * math.pi * f * t)
    return 0.6 + v, 0.6 - v, dv


def test_admittance_of_a_capacitance_across_the_port():
    f, c, g = 2.5e9, 300e-15, 0.8e-3
    t = uneven_times(12e-9, 4e-12)
    vp, vn, dv = balanced(f, 1.2, t)
    current = c * 2 * dv + g * (vp - vn)
    y = tank.differential_admittance(t, vp, vn, current, -current, f, 12e-9, 25)
    assert y.imag / (2 * math.pi * f) == pytest.approx(c, rel=1e-3)
    assert y.real == pytest.approx(g, rel=1e-3)


def test_admittance_of_capacitances_to_ground_counts_half():
    f, c = 5.5e9, 200e-15
    t = uneven_times(6e-9, 2e-12)
    vp, vn, dv = balanced(f, 1.0, t)
    y = tank.differential_admittance(t, vp, vn, c * dv, -c * dv, f, 6e-9, 30)
    assert y.imag / (2 * math.pi * f) == pytest.approx(c / 2, rel=1e-3)


def test_admittance_with_the_currents_swapped_turns_negative():
    f, c = 2.5e9, 300e-15
    t = uneven_times(12e-9, 4e-12)
    vp, vn, dv = balanced(f, 1.2, t)
    current = c * 2 * dv
    y = tank.differential_admittance(t, vp, vn, -current, current, f, 12e-9, 25)
    assert y.imag / (2 * math.pi * f) == pytest.approx(-c, rel=1e-3)


def test_admittance_refuses_a_port_without_swing():
    t = uneven_times(12e-9, 4e-12)
    flat = np.full_like(t, 0.6)
    with pytest.raises(MeasureError, match="no fundamental"):
        tank.differential_admittance(t, flat, flat, flat, flat, 2.5e9, 12e-9, 25)


# ---- fit_varactor ----

TUNES = [0.0, 0.3, 0.6, 0.9, 1.2]


def test_varactor_fit_recovers_its_curve():
    truth = (300e-15, 35e-15, 0.69, 0.39)
    caps = [truth[0] + truth[1] * math.tanh((v - truth[2]) / truth[3]) for v in TUNES]
    c_mid, dc, v_mid, width = tank.fit_varactor(TUNES, caps)
    assert c_mid == pytest.approx(truth[0], rel=1e-3)
    assert dc == pytest.approx(truth[1], rel=2e-2)
    assert v_mid == pytest.approx(truth[2], abs=0.01)
    assert width == pytest.approx(truth[3], rel=3e-2)
    for v in (0.2, 1.0):
        fitted = c_mid + dc * math.tanh((v - v_mid) / width)
        assert fitted == pytest.approx(truth[0] + truth[1] * math.tanh((v - truth[2]) / truth[3]), rel=1e-3)


def test_varactor_fit_refuses_a_falling_curve():
    caps = [300e-15 - 35e-15 * math.tanh((v - 0.6) / 0.4) for v in TUNES]
    with pytest.raises(MeasureError, match="does not rise"):
        tank.fit_varactor(TUNES, caps)


def test_varactor_fit_refuses_few_or_bad_points():
    with pytest.raises(MeasureError, match="at least 5"):
        tank.fit_varactor(TUNES[:4], [1e-13, 2e-13, 3e-13, 4e-13])
    with pytest.raises(MeasureError, match="not positive"):
        tank.fit_varactor(TUNES, [1e-13, 2e-13, -3e-13, 4e-13, 5e-13])
    with pytest.raises(MeasureError, match="equal"):
        tank.fit_varactor(TUNES, [1e-13, 2e-13])


def test_varactor_scale_with_a_given_shape():
    caps = [310e-15 + 30e-15 * math.tanh((v - 0.66) / 0.36) for v in (0.3, 0.9)]
    c_mid, dc = tank.scale_varactor([0.3, 0.9], caps, 0.66, 0.36)
    assert c_mid == pytest.approx(310e-15, rel=1e-9)
    assert dc == pytest.approx(30e-15, rel=1e-9)


def test_varactor_scale_refuses_a_falling_curve_or_one_tune():
    caps = [310e-15 - 30e-15 * math.tanh((v - 0.66) / 0.36) for v in (0.3, 0.9)]
    with pytest.raises(MeasureError, match="not positive"):
        tank.scale_varactor([0.3, 0.9], caps, 0.66, 0.36)
    with pytest.raises(MeasureError, match="at least 2"):
        tank.scale_varactor([0.3, 0.3], [3e-13, 3e-13], 0.66, 0.36)


# ---- growth and decay ----

def start_up(tau_start, seed, tau_settle, final, period=0.4e-9):
    """Per-cycle envelope: exponential from seed to half of final, then an exponential approach."""
    tm = np.arange(0.5 * period, 200e-9, period)
    t_half = tau_start * math.log(0.5 * final / seed)
    early = seed * np.exp(tm / tau_start)
    late = final * (1 - 0.5 * np.exp(-(tm - t_half) / tau_settle))
    return tm, np.where(tm < t_half, early, late)


def test_growth_recovers_both_time_constants():
    tm, amp = start_up(2.5e-9, 1e-4, 8e-9, 1.2)
    tau_start, seed, tau_settle = tank.growth(tm, amp, 1.2)
    assert tau_start == pytest.approx(2.5e-9, rel=1e-3)
    assert seed == pytest.approx(1e-4, rel=1e-2)
    assert tau_settle == pytest.approx(8e-9, rel=2e-2)


def test_growth_seed_at_the_release():
    tm, amp = start_up(2.5e-9, 1e-4, 8e-9, 1.2)
    seed = tank.growth(tm + 10e-9, amp, 1.2, t_release=10e-9)[1]
    assert seed == pytest.approx(1e-4, rel=1e-2)


def test_growth_tells_the_faster_start_from_the_slower_settling():
    fast = tank.growth(*start_up(2e-9, 1e-4, 10e-9, 1.0), 1.0)
    slow = tank.growth(*start_up(4e-9, 1e-4, 5e-9, 1.0), 1.0)
    assert fast[0] < slow[0] and fast[2] > slow[2]


def test_growth_refuses_an_envelope_that_never_grows():
    tm = np.arange(0, 100e-9, 0.4e-9)
    with pytest.raises(MeasureError, match="never passes 30 %"):
        tank.growth(tm, np.full_like(tm, 0.1), 1.2)


def test_growth_refuses_a_record_cut_before_settling():
    tm, amp = start_up(2.5e-9, 1e-4, 8e-9, 1.2)
    keep = amp < 0.95 * 1.2
    with pytest.raises(MeasureError, match="99 %"):
        tank.growth(tm[keep], amp[keep], 1.2)


def test_decay_recovers_its_time_constant():
    tm = np.arange(0.2e-9, 20e-9, 0.4e-9)
    amp = np.where(tm < 5e-9, 1.2, 1.2 * np.exp(-(tm - 5e-9) / 1.3e-9))
    assert tank.decay(tm, amp, 5e-9) == pytest.approx(1.3e-9, rel=1e-3)


def test_decay_refuses_an_envelope_that_stays():
    tm = np.arange(0.2e-9, 20e-9, 0.4e-9)
    with pytest.raises(MeasureError, match="cycles between"):
        tank.decay(tm, np.full_like(tm, 1.2), 5e-9)


# ---- worst_error ----

def test_worst_error_in_either_order():
    pairs = [(2.02e9, 2.0e9), (5.0e9, 5.1e9)]
    assert tank.worst_error(pairs) == (pytest.approx(100 * (1 - 5.0 / 5.1)), 1)
    assert tank.worst_error(pairs[::-1]) == (pytest.approx(100 * (1 - 5.0 / 5.1)), 0)


def test_worst_error_refuses_empty_or_bad_points():
    with pytest.raises(MeasureError, match="no points"):
        tank.worst_error([])
    with pytest.raises(MeasureError, match="point 1"):
        tank.worst_error([(2e9, 2e9), (float("nan"), 2e9)])
    with pytest.raises(MeasureError, match="point 0"):
        tank.worst_error([(0.0, 2e9)])


# ---- The top level taken apart at its coils ----

def test_split_top_puts_a_meter_between_coils_and_core():
    text = model_bench.split_top(CASES / "model_top.spice")
    lines = text.split("\n")
    assert lines[0].split()[-2:] == ["tp", "tn"]
    assert "XL1P tp ta vss coil_l1 side=0" in lines
    assert "Xbuf avdd vss tp_c tn_c vbn outp outn buffer" in lines
    assert "Vamla la la_c 0" in lines


def test_split_top_refuses_a_top_without_coils():
    with pytest.raises(model_bench.BenchError, match="no coil"):
        model_bench.split_top(CASES / "model_top_nocoil.spice")


# ---- Swing at a block condition ----

def swing_points():
    return [{"code": 3, "tune": 1.0, "fundamental": 1.10}, {"code": 3, "tune": 0.2, "fundamental": 1.30},
            {"code": 0, "tune": 0.2, "fundamental": 1.20}]


def test_swing_between_and_beyond_the_compared_tunes():
    points = swing_points()
    assert model_bench.swing_at(points, 3, 0.6) == pytest.approx(1.20)
    assert model_bench.swing_at(points, 3, 1.2) == pytest.approx(1.05)
    assert model_bench.swing_at(points[::-1], 3, 0.0) == pytest.approx(1.35)


def test_swing_refuses_a_code_run_at_one_tune():
    with pytest.raises(model_bench.BenchError, match="code 0"):
        model_bench.swing_at(swing_points(), 0, 0.6)


# ---- The tuning map's table ----

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tuning_map  # noqa: E402


def test_tuning_sweep_reads_every_curve():
    tune, curves = tuning_map.read_sweep(CASES / "tuning_sweep.txt")
    assert tune[0] == 0.0 and tune[-1] == pytest.approx(1.2) and len(tune) == 13
    assert len(curves) == 16
    assert curves["low", 0][0] == pytest.approx(2.0e9)
    assert curves["high", 7][12] == pytest.approx(5.0e9 * 1.21 * 0.94)


def test_tuning_sweep_refuses_a_missing_curve_or_file():
    with pytest.raises(SystemExit, match="15 curves"):
        tuning_map.read_sweep(CASES / "tuning_sweep_short.txt")
    with pytest.raises(MeasureError, match="no such file"):
        tuning_map.read_sweep(CASES / "no_such_sweep.txt")
