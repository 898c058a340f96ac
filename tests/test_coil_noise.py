# ----------------------------------------------------------------------------
# test_coil_noise.py: the coils' noise samples and their source in ngspice
# ----------------------------------------------------------------------------
import math
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cuprix import measure as m
from cuprix.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import coil_noise  # noqa: E402


def gaussian(count, seed):
    rng = random.Random(seed)
    return [rng.gauss(0.0, 1.0) for _ in range(count)]


# ---- Whiteness measure ----

def test_white_sequences_pass():
    for seed in range(20, 30):
        stats = m.require_white(gaussian(20000, seed))
        assert np.max(np.abs(stats["rho"])) < 4.5 / math.sqrt(20000)
        assert np.max(np.abs(stats["band_power"] - 1)) < 4.5 / math.sqrt(stats["band_bins"])


def test_held_sequence_fails():
    # trrandom's failure: a few fresh values, then the last one held to the end
    held = gaussian(50, 12) + [0.731] * 19950
    with pytest.raises(MeasureError, match="repeats"):
        m.require_white(held)


def test_sample_and_hold_at_five_steps_fails():
    # A source refreshed every fifth sample only
    slow = np.repeat(gaussian(4000, 13), 5)
    with pytest.raises(MeasureError, match="repeats 5 times"):
        m.require_white(slow)


def test_low_passed_sequence_fails():
    # One-pole low-pass at a fifth of the sample rate: correlated, but never repeating
    x = np.array(gaussian(20000, 14))
    y = np.empty_like(x)
    a = math.exp(-2 * math.pi * 0.2)
    y[0] = x[0]
    for k in range(1, x.size):
        y[k] = a * y[k - 1] + (1 - a) * x[k]
    with pytest.raises(MeasureError, match="autocorrelation .* at lag 1 "):
        m.require_white(y)


def test_slightly_coloured_sequence_of_the_files_length_fails():
    # 5 % of the last sample added to each: lag-1 correlation 0.05 against a bound of 0.016
    x = np.array(gaussian(coil_noise.SAMPLES + 1, 19))
    with pytest.raises(MeasureError, match="at lag 1 "):
        m.require_white(x[1:] + 0.05 * x[:-1])


def test_late_correlation_fails_ljung_box():
    # Correlation spread thinly over lags 1-20, each under its own bound
    x = np.array(gaussian(20020, 31))
    y = x[20:] + 0.01 * sum(x[20 - k:-k] for k in range(1, 21))
    stats = m.whiteness(y)
    assert np.max(np.abs(stats["rho"])) < 4.5 / math.sqrt(y.size)
    with pytest.raises(MeasureError, match="Ljung-Box"):
        m.require_white(y)


def test_notched_spectrum_fails_the_band_check():
    # One band of 16 removed where cos(w) is near 0, so lag 1 alone sees almost nothing
    x = np.array(gaussian(20000, 32))
    spectrum = np.fft.rfft(x)
    bins = np.arange(spectrum.size) / x.size
    spectrum[(bins >= 7 / 32) & (bins < 8 / 32)] = 0
    notched = np.fft.irfft(spectrum, x.size)
    stats = m.whiteness(notched)
    assert stats["band_power"][7] < 0.05
    assert abs(stats["lag1"]) < 4.5 / math.sqrt(x.size)
    with pytest.raises(MeasureError, match="band 8 of 16"):
        m.require_white(notched, lags=1)
    with pytest.raises(MeasureError):
        m.require_white(notched)


def test_slow_sine_on_white_fails():
    x = np.array(gaussian(20000, 15)) + 0.3 * np.sin(2 * math.pi * np.arange(20000) / 400)
    with pytest.raises(MeasureError, match="autocorrelation"):
        m.require_white(x)


def test_offset_fails():
    with pytest.raises(MeasureError, match="mean"):
        m.require_white(np.array(gaussian(20000, 16)) + 0.1)


def test_empty_and_short_inputs_fail():
    with pytest.raises(MeasureError, match="too few"):
        m.whiteness([])
    with pytest.raises(MeasureError, match="fewer than 1000"):
        m.require_white(gaussian(500, 17))


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError, match="not numbers"):
        m.whiteness(["0.1", "x"] * 100)
    with pytest.raises(MeasureError, match="not finite"):
        m.whiteness(gaussian(200, 18) + [float("nan")])
    with pytest.raises(MeasureError, match="one value"):
        m.whiteness([0.5] * 200)


def test_chi_square_limit_known_answer():
    # 99.9 % quantile of chi-square with 20 degrees of freedom: 45.31 (tables)
    assert m._chi2_quantile(20, 3.0902) == pytest.approx(45.31, rel=0.005)


# ---- Committed files ----

@pytest.mark.parametrize("instance", coil_noise.INSTANCES)
def test_committed_file_is_what_the_generator_writes(instance):
    assert coil_noise.path(instance).read_text() == coil_noise.text(instance)


@pytest.mark.parametrize("instance", coil_noise.INSTANCES)
def test_committed_samples_are_white_with_unit_sigma(instance):
    values = coil_noise.read(coil_noise.path(instance))
    assert len(values) == coil_noise.SAMPLES
    stats = m.require_white(values)
    assert stats["std"] == pytest.approx(1.0, abs=0.02)


def test_instances_are_independent():
    series = [np.array(coil_noise.read(coil_noise.path(name))) for name in coil_noise.INSTANCES]
    for i in range(len(series)):
        for j in range(i + 1, len(series)):
            assert abs(np.corrcoef(series[i], series[j])[0, 1]) < 4.5 / math.sqrt(series[i].size)


def test_generator_check_mode_finds_a_changed_file(tmp_path, monkeypatch):
    monkeypatch.setattr(coil_noise, "FOLDER", tmp_path)
    assert coil_noise.main([]) == 0
    assert coil_noise.main(["--check"]) == 0
    target = coil_noise.path("l2n")
    target.write_text(target.read_text().replace("\n1 ", "\n1 0", 1))
    assert coil_noise.main(["--check"]) == 1


def test_reader_refuses_broken_files(tmp_path):
    good = coil_noise.text("l1p").splitlines()
    cases = {"no_sentinel": good[:-1],
             "bad_step": good[:3] + ["2 0.100"] + good[4:],
             "word": good[:3] + ["1 abc"] + good[4:],
             "short": good[:3]}
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(coil_noise.NoiseFileError):
            coil_noise.read(path)
    with pytest.raises(coil_noise.NoiseFileError):
        coil_noise.read(CASES / "empty.txt")


def test_every_coil_of_the_top_level_reads_its_own_file():
    # Each coil kind holds one source a file, its path quoted in a .model line (the one
    # place where ngspice keeps a string's case), and side picks the source that carries
    # current. The four coils of the top level must pick four different files.
    coils = (ROOT / "cells" / "coil.spice").read_text()
    files = {}
    for kind in ("coil_l1", "coil_l2"):
        body = re.search(rf"(?ms)^\.subckt {kind} .*?^\.ends", coils)[0]
        found = dict(re.findall(r'(?m)^\.model coil_noise_([pn]) filesource\(file="\$ROOT/(\S+)"', body))
        assert sorted(found) == ["n", "p"], kind
        assert "{(1 - side)*sigma}" in body and "{side*sigma}" in body, kind
        files[kind, 0], files[kind, 1] = found["p"], found["n"]
    top = (ROOT / "cells" / "cuprix.spice").read_text()
    used = re.findall(r"(?im)^X\S+(?:\s+\S+){3}\s+(coil_l[12])\s+side=([01])\s*$", top)
    assert len(used) == len(re.findall(r"(?im)^X\S+(?:\s+\S+){3}\s+coil_l[12]\b", top)) == 4
    picked = [files[kind, int(side)] for kind, side in used]
    assert len(set(picked)) == 4
    assert all((ROOT / name).is_file() for name in picked)


# ---- The source as ngspice runs it ----

NGSPICE = shutil.which("ngspice") or "ngspice"


def run_coil_deck(tmp_path, stop, params=""):
    """Both coil kinds, each shorted through a 0 V source that carries its noise current."""
    coil = re.sub(r"\$ROOT\b", str(ROOT), (ROOT / "cells" / "coil.spice").read_text())
    (tmp_path / "coil.spice").write_text(coil)
    lines = ["coil noise through a short",
             ".include coil.spice",
             *([f".param {params}"] if params else []),
             "X1 a 0 0 coil_l1",
             "Vs1 a 0 0",
             "X2 b 0 0 coil_l2 side=1",
             "Vs2 b 0 0",
             ".save i(vs1) i(vs2)",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             "option reltol=1e-3 method=trap",
             f"tran 8p {stop} 0 8p",
             "wrdata coil_noise.txt i(vs1) i(vs2)",
             ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_ngspice_follows_the_samples_to_the_end(tmp_path):
    # trrandom's chain died at an 8 ps cap. The filesource must follow its samples over
    # the whole run, so the current in the circuit is the committed white sequence.
    log = run_coil_deck(tmp_path, "1.4u")
    assert "rror" not in log and "too small" not in log, log
    w = m.read_wrdata(tmp_path / "coil_noise.txt")
    t = w["time"]
    assert t[-1] == pytest.approx(1.4e-6)
    assert np.max(np.diff(t)) <= 8.001e-12
    for column, instance in (("i(vs1)", "l1p"), ("i(vs2)", "l2n")):
        samples = np.array(coil_noise.read(coil_noise.path(instance)))
        grid = np.arange(samples.size) * 20e-12
        expected = np.interp(t, grid, samples)
        scale = np.dot(w[column], expected) / np.dot(expected, expected)
        resistance = {"l1p": 12 * 1.07e-9 * (1.4451e10 + 3.4558e10), "l2n": 24 * 3.76e-9 * 1.4451e10}[instance]
        assert abs(scale) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 / resistance / 40e-12), rel=1e-3)
        assert np.max(np.abs(w[column] - scale * expected)) < 1e-3 * abs(scale)
        covered = samples[:int(1.4e-6 / 20e-12) + 1]
        m.require_white(covered, what=column)


def test_a_run_past_the_samples_stops(tmp_path):
    log = run_coil_deck(tmp_path, "1.6u")
    assert re.search(r"Timestep too small; time = 1\.5e-06", log), log


def test_noise_off_is_zero(tmp_path):
    log = run_coil_deck(tmp_path, "2u", "coil_noise=0")
    assert "rror" not in log and "too small" not in log, log
    w = m.read_wrdata(tmp_path / "coil_noise.txt")
    assert w["time"][-1] == pytest.approx(2e-6)
    assert np.all(w["i(vs1)"] == 0) and np.all(w["i(vs2)"] == 0)
