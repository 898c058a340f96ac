# ----------------------------------------------------------------------------
# test_loopgain.py: phase margin on loops with known answers
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuprix import measure as m
from cuprix.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "loopgain_post.py"
START, STOP = 1.0, 10e9


# --------------------------------------------------------------------- helpers

def sweep(start=START, stop=STOP, per_decade=40):
    """The bench's sweep: ac dec 40 1 10g."""
    decades = round(math.log10(stop / start))
    return start * 10.0 ** (np.arange(decades * per_decade + 1) / per_decade)


def poles(freq, a0, *p):
    """T(f) = a0 / product of (1 + j f / p_k)."""
    t = np.full(freq.shape, a0, dtype=complex)
    for pole in p:
        t /= 1 + 1j * freq / pole
    return t


def two_pole_answer(a0, p1, p2):
    """(phase margin in degrees, crossover in Hz) of a0 / ((1 + jf/p1)(1 + jf/p2))."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


def write_loop(path, freq, gain):
    """A loop-gain file as the bench's wrdata of t_re and t_im writes it."""
    with open(path, "w") as fh:
        fh.write(f"{'frequency':<22} {'t_re':<22} {'t_im':<22}\n")
        for f, t in zip(freq, gain):
            fh.write(f"{f: .12e} {t.real: .12e} {t.imag: .12e} \n")
    return path


# ---------------------------------------------------------------- loop_margins

@pytest.mark.parametrize("a0, p1, p2", [(1000, 10e3, 20e6), (1000, 10e3, 5e6), (300, 100e3, 40e6)])
def test_two_pole_loop_reads_its_analytic_margin(a0, p1, p2):
    freq = sweep()
    pm, fc = two_pole_answer(a0, p1, p2)
    got = m.loop_margins(freq, poles(freq, a0, p1, p2))
    assert got["phase_margin_deg"] == pytest.approx(pm, abs=0.1)
    assert got["crossover_hz"] == pytest.approx(fc, rel=5e-3)
    assert got["crossings"] == 1
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.01)
    assert got["gain_margin_db"] is None and got["phase180_hz"] is None


def test_three_pole_loop_reads_its_gain_margin():
    """Three equal poles: the phase is -180 deg at sqrt(3) p, where |T| = a0 / 8."""
    a0, p = 4.0, 1e6
    x = math.sqrt(a0 ** (2 / 3) - 1)
    got = m.loop_margins(sweep(), poles(sweep(), a0, p, p, p))
    assert got["gain_margin_db"] == pytest.approx(20 * math.log10(8 / a0), abs=0.02)
    assert got["phase180_hz"] == pytest.approx(math.sqrt(3) * p, rel=5e-3)
    assert got["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)


def test_a_loop_that_never_reaches_0_db_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match=r"-40\.00 dB at 1 Hz, so the loop gain never reaches 0 dB"):
        m.loop_margins(freq, poles(freq, 0.01, 10e3, 20e6))


def test_a_sweep_that_ends_above_0_db_fails():
    freq = sweep(stop=1e6)
    with pytest.raises(MeasureError, match="no 0 dB crossing inside the sweep"):
        m.loop_margins(freq, poles(freq, 1000, 10e3, 20e6))


def test_positive_feedback_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        m.loop_margins(freq, -poles(freq, 1000, 10e3, 20e6))


def test_every_crossing_is_counted():
    """A gain that dips under 0 dB and comes back crosses three times. The dip's edges
    sit near -84 deg, so the least margin is still the last crossing's."""
    freq = sweep()
    gain = poles(freq, 1000, 10e3, 20e6)
    gain[(freq > 1e5) & (freq < 1e6)] *= 1e-3
    got = m.loop_margins(freq, gain)
    assert got["crossings"] == 3
    assert got["phase_margin_deg"] == pytest.approx(two_pole_answer(1000, 10e3, 20e6)[0], abs=0.1)


def test_worst_margin_takes_the_lower_band():
    freq = sweep()
    bands = {0: m.loop_margins(freq, poles(freq, 1000, 10e3, 20e6)),
             1: m.loop_margins(freq, poles(freq, 1000, 10e3, 5e6))}
    band, worst = m.worst_margin(bands)
    assert band == 1
    assert worst["phase_margin_deg"] == pytest.approx(two_pole_answer(1000, 10e3, 5e6)[0], abs=0.1)
    with pytest.raises(MeasureError, match="no loop to judge"):
        m.worst_margin({})


# -------------------------------------------------------------- read_loop_gain

def test_read_loop_gain_round_trip(tmp_path):
    freq = sweep()
    path = write_loop(tmp_path / "loopgain_ac_0.txt", freq, poles(freq, 1000, 10e3, 20e6))
    f, t = m.read_loop_gain(path, START, STOP)
    assert m.loop_margins(f, t)["phase_margin_deg"] == pytest.approx(two_pole_answer(1000, 10e3, 20e6)[0], abs=0.1)


def test_a_record_cut_after_the_crossing_fails(tmp_path):
    """Whole rows, but the sweep stops at 100 MHz: the margin would read, so the stop must be checked."""
    freq = sweep()
    keep = freq <= 100e6
    path = write_loop(tmp_path / "loopgain_ac_0.txt", freq[keep], poles(freq[keep], 1000, 10e3, 20e6))
    with pytest.raises(MeasureError, match=r"ends at 1e\+08 Hz, not 1e\+10 Hz \(a truncated record\)"):
        m.read_loop_gain(path, START, STOP)


def test_a_record_cut_mid_row_fails(tmp_path):
    freq = sweep()
    path = write_loop(tmp_path / "loopgain_ac_0.txt", freq, poles(freq, 1000, 10e3, 20e6))
    text = path.read_text()
    path.write_text(text[: text.rindex(" ", 0, len(text) - 30)])
    with pytest.raises(MeasureError, match="truncated or garbled row"):
        m.read_loop_gain(path, START, STOP)


def test_a_record_cut_before_the_crossing_fails():
    freq = sweep()
    keep = freq <= 1e5
    with pytest.raises(MeasureError, match="no 0 dB crossing inside the sweep"):
        m.loop_margins(freq[keep], poles(freq[keep], 1000, 10e3, 20e6))


def test_read_loop_gain_needs_both_columns(tmp_path):
    path = tmp_path / "loopgain_ac_0.txt"
    path.write_text("frequency t_re\n" + "".join(f"{f:.6e} 1.0\n" for f in sweep()))
    with pytest.raises(MeasureError, match="no column t_im"):
        m.read_loop_gain(path, START, STOP)


# ------------------------------------------------------------------ post script

def write_case(folder, loops):
    """An operating point and one loop a band, as the bench leaves them."""
    values = {"ac_start_hz": START, "ac_stop_hz": STOP, "bands": len(loops)}
    for band, gain in enumerate(loops):
        values.update({f"hg_b{band}": 0.8, f"xb_b{band}": 1.1, f"fb_b{band}": 0.682, f"fb_drive_b{band}": 0.682,
                       f"vref_b{band}": 0.66, f"itail_b{band}": 1.08})
        write_loop(folder / f"loopgain_ac_{band}.txt", sweep(), gain)
    (folder / "loopgain_op.txt").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.32")
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_gives_the_worse_band(tmp_path):
    freq = sweep()
    write_case(tmp_path, [poles(freq, 1000, 10e3, 20e6), poles(freq, 1000, 10e3, 5e6)])
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if line.startswith("phase_margin_deg = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(two_pole_answer(1000, 10e3, 5e6)[0], abs=0.1)


def test_post_fails_with_no_figure_when_one_band_is_open(tmp_path):
    freq = sweep()
    write_case(tmp_path, [poles(freq, 1000, 10e3, 20e6), poles(freq, 0.01, 10e3, 20e6)])
    done = post(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
    assert "loop gain never reaches 0 dB" in done.stderr
    assert "review band 0 operating point" in done.stdout and "review band 1 operating point" in done.stdout


def test_post_fails_on_a_truncated_record(tmp_path):
    freq = sweep()
    write_case(tmp_path, [poles(freq, 1000, 10e3, 20e6), poles(freq, 1000, 10e3, 5e6)])
    path = tmp_path / "loopgain_ac_1.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:300]))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
    assert "a truncated record" in done.stderr


def test_post_fails_on_a_missing_band(tmp_path):
    freq = sweep()
    write_case(tmp_path, [poles(freq, 1000, 10e3, 20e6), poles(freq, 1000, 10e3, 5e6)])
    (tmp_path / "loopgain_ac_1.txt").unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "phase_margin_deg" not in done.stdout
