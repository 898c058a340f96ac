# ----------------------------------------------------------------------------
# seqtest.py: sequencer RTL around the VCO model, and reset test
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from cuprix import measure  # noqa: E402

RTL = ROOT / "rtl" / "cuprix_seq.sv"
VVP = ROOT / "build" / "rtl" / "cuprix_seq.vvp"
MODEL = ROOT / "model" / "cuprix_vco.va"
PARAMS = ROOT / "model" / "cuprix_typ.params"
RESET_TB = Path(__file__).resolve().parent / "reset_tb.sv"

# ---- Bench ----
DVDD = 1.2
PERIOD = 25.0           # ns, 40 MHz
CLOCK_START = 3.0       # ns, first rising ramp
EDGE = 0.1              # ns, every bench edge
STEP = "5p"
JOBS = 1                # one ngspice at a time: CI runs benches side by side

# ---- Limits ----
AMP_TOL = 0.10          # tank swing at ready against the model's settled swing
FREQ_TOL = 0.005        # output frequency at ready against the model's target
FREQ_WINDOW = 4e-9      # s, ending at ready's rise
DROP_BOUND = 80e-9      # s, band or code pin to ready low
CLEAR_BOUND = 5e-9      # s, en or rst_n pin to every output low
STOPPED = 40e-9         # s, no clock edge this long before a stopped-clock fall
MID_LIMIT = 0.1e-9      # s, a clean output edge spends 25 ps between 25 % and 75 %


def edge(k):
    """Time (ns) at which the clock's k-th rising ramp crosses dvdd/2."""
    return CLOCK_START + EDGE / 2 + k * PERIOD


@dataclass
class Case:
    name: str
    band: int
    code: int
    stop: float                                   # ns
    ready_rises: int
    en: list = field(default_factory=lambda: [(10.0, 1)])
    rst_n: list = field(default_factory=list)
    band_at: list = field(default_factory=list)   # (ns, level)
    code_at: list = field(default_factory=list)   # (ns, code)
    clock: list = field(default_factory=lambda: [(0, None)])  # (first edge, last edge) indices
    quiet_until: float = 0.0                      # ns: every output low before this
    clock_stopped_at: list = field(default_factory=list)   # ns: clears meant with the clock stopped


# ---- Cases ----
# Edge arithmetic for en at 10 ns: bias_en on edge 2, core_en on edge 5, ready on edge 17
# (low band) or 12 (high band). A pin change is seen on the third edge after it. Changes
# placed 0.5 ns after an edge miss it, so they take the longest drop.
CASES = [
    Case("wake_low", band=0, code=0, stop=1120.0, ready_rises=3,
         band_at=[(edge(18) + 0.5, 1)],
         code_at=[(edge(29) + 2.0, 3)]),
    Case("wake_high", band=1, code=7, stop=970.0, ready_rises=3,
         band_at=[(edge(13) + 12.0, 0)],
         code_at=[(edge(23) + 5.0, 0)]),
    # Code change seen mid-count (edge 10), then one seen on edge 22, where ready would rise
    Case("settling", band=0, code=2, stop=870.0, ready_rises=1,
         code_at=[(edge(7) + 10.0, 6), (edge(19) + 10.0, 7)]),
    Case("band_twice", band=1, code=4, stop=650.0, ready_rises=2,
         band_at=[(edge(13) + 0.5, 0), (edge(13) + 60.5, 1)]),
    Case("clear_running", band=1, code=0, stop=700.0, ready_rises=2,
         en=[(10.0, 1), (edge(13) + 6.0, 0), (360.0, 1)],
         rst_n=[(edge(27) + 0.3, 0)]),
    Case("clear_stopped", band=1, code=0, stop=770.0, ready_rises=2,
         en=[(10.0, 1), (370.0, 0), (390.0, 1)],
         rst_n=[(745.0, 0)],
         clock=[(0, 13), (16, 28)],
         clock_stopped_at=[370.0, 745.0]),
    # Pulses shorter than a cycle: across edge 1, between edges 2 and 3, 24 ns across edge 4
    Case("en_pulse", band=1, code=0, stop=470.0, ready_rises=1,
         en=[(20.0, 1), (35.0, 0), (60.0, 1), (75.0, 0), (90.0, 1), (114.0, 0), (160.0, 1)],
         quiet_until=160.0),
]


# ---- Deck ----
def pwl(initial, changes):
    """PWL points (ns, V) of a pin starting at level initial and moving with EDGE ramps."""
    points = [(0.0, initial * DVDD)]
    level = initial
    for t, new in sorted(changes):
        points += [(t, level * DVDD), (t + EDGE, new * DVDD)]
        level = new
    return points


def clock_points(case):
    points = [(0.0, 0.0)]
    for first, last in case.clock:
        last = last if last is not None else int(case.stop / PERIOD) + 1
        for k in range(first, last + 1):
            t = CLOCK_START + k * PERIOD
            points += [(t, 0.0), (t + EDGE, DVDD), (t + PERIOD / 2, DVDD), (t + PERIOD / 2 + EDGE, 0.0)]
    return points


def source(name, node, points):
    body = " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)
    return f"V{name} {node} 0 PWL({body})"


def deck(case):
    code_bits = []
    for bit in (2, 1, 0):
        initial = (case.code >> bit) & 1
        changes = [(t, (c >> bit) & 1) for t, c in case.code_at]
        code_bits.append(source(f"code{bit}", f"code{bit}_s", pwl(initial, changes)))
    lines = [
        f"Cuprix seqtest {case.name}: sequencer RTL in Icarus around the VCO model",
        ".include ../cuprix_typ.params",
        "",
        "* Supplies",
        f"Vavdd avdd 0 {DVDD}",
        f"Vdvdd dvdd 0 {DVDD}",
        "",
        "* Clock and pins: bench sources through resistors, 100 ps edges",
        source("clk", "clk_s", clock_points(case)),
        "Rclk clk_s clk 50",
        source("en", "en_s", pwl(0, case.en)),
        "Ren en_s en 100",
        source("rst", "rst_s", pwl(1, case.rst_n)),
        "Rrst rst_s rst_n 100",
        source("band", "band_s", pwl(case.band, case.band_at)),
        "Rband band_s band 100",
        *code_bits,
        "Rcode2 code2_s code2 100",
        "Rcode1 code1_s code1 100",
        "Rcode0 code0_s code0 100",
        "Vtune vtune_s 0 0.6",
        "Rtune vtune_s vtune 1k",
        "",
        "* Receiver inputs, about a flop's D or clock pin",
        "Cclk clk 0 2.3f",
        "Cen en 0 2.3f",
        "Crst rst_n 0 2.3f",
        "Cband band 0 2.3f",
        "Ccode2 code2 0 2.3f",
        "Ccode1 code1 0 2.3f",
        "Ccode0 code0 0 2.3f",
        "",
        "* Sequencer: bridges as in cells/seq.spice",
        "aadc [clk en rst_n band code2 code1 code0]",
        "+    [d_clk d_en d_rst_n d_band d_code2 d_code1 d_code0] seq_adc",
        "artl [d_clk d_en d_rst_n d_band d_code2 d_code1 d_code0]",
        "+    [d_bias_en d_core_en d_ready] seq_rtl",
        "adac [d_bias_en d_core_en d_ready] [bias_en_d core_en_d ready_d] seq_dac",
        "Rbias bias_en_d bias_en 100",
        "Rcore core_en_d core_en 100",
        "Rready ready_d ready 100",
        "Cbias bias_en 0 5f",
        "Ccore core_en 0 5f",
        "Cready ready 0 5f",
        f".model seq_adc adc_bridge in_low={DVDD / 2} in_high={DVDD / 2} rise_delay=10p fall_delay=10p",
        "* sim_args is relative: ngspice lowercases it, and the run folder may hold capitals.",
        '.model seq_rtl d_cosim simulation="ivlng" delay=190.37p sim_args=["../cuprix_seq.vvp"]',
        f".model seq_dac dac_bridge out_low=0 out_high={DVDD} out_undef={DVDD / 2}",
        "+ input_load=1f t_rise=50p t_fall=50p",
        "",
        "* VCO model",
        "N1 avdd 0 vtune band code2 code1 code0 bias_en core_en outp outn vco",
        "Coutp outp 0 60f",
        "Coutn outn 0 60f",
        "",
        ".save v(clk) v(en) v(rst_n) v(band) v(code2) v(code1) v(code0)",
        "+ v(bias_en) v(core_en) v(ready) v(outp) v(outn) @n1[atank] @n1[aset] @n1[freq]",
        ".control",
        "set num_threads=1",
        "pre_osdi ../cuprix_vco.osdi",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP} {case.stop}n 0 {STEP}",
        "let vout = v(outp) - v(outn)",
        "wrdata wave.txt v(clk) v(en) v(rst_n) v(band) v(code2) v(code1) v(code0)"
        " v(bias_en) v(core_en) v(ready) vout @n1[atank] @n1[aset] @n1[freq]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- Build ----
class BenchError(RuntimeError):
    """The bench could not run or measure a case."""


def run(command, cwd, what):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{what} failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-600:]}")
    return result.stdout


def build(folder):
    if not VVP.is_file():
        raise BenchError(f"{VVP.relative_to(ROOT)} is missing: run make rtl")
    if VVP.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{VVP.relative_to(ROOT)} is older than {RTL.relative_to(ROOT)}: run make rtl")
    if not PARAMS.is_file():
        raise BenchError(f"{PARAMS.relative_to(ROOT)} is missing: run make model-params")
    shutil.copy(VVP, folder / "cuprix_seq.vvp")
    shutil.copy(PARAMS, folder / "cuprix_typ.params")
    run(["openvaf", str(MODEL), "-o", str(folder / "cuprix_vco.osdi")], folder, "openvaf")


def simulate(case, folder):
    work = folder / case.name
    work.mkdir(exist_ok=True)
    (work / "wave.txt").unlink(missing_ok=True)
    (work / "deck.sp").write_text(deck(case))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "ngspice.log").write_text(log)
    for sign in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
        if sign in log:
            raise BenchError(f"{case.name}: ngspice reports '{sign}' (see {work / 'ngspice.log'})")
    if result.returncode != 0:
        raise BenchError(f"{case.name}: ngspice exited with {result.returncode} (see {work / 'ngspice.log'})")
    w = measure.read_wrdata(work / "wave.txt")
    if w["time"][-1] < case.stop * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{case.name}: the run stopped at {w['time'][-1] * 1e9:.4g} ns, before {case.stop} ns")
    return w


# ---- Checks ----
def crossings(t, v, rising):
    v = v if rising else -v
    level = DVDD / 2 if rising else -DVDD / 2
    return measure.rising_crossings(t, v, level=level)[0]


def level_at(t, v, at):
    return float(np.interp(at, t, v))


def ns(x):
    return f"{x * 1e9:.1f} ns"


def check(case, w):
    """(failures, notes) of one case's waveforms; raises BenchError if the case can't be measured."""
    t = w["time"]
    fails = []
    notes = []
    outputs = ("bias_en", "core_en", "ready")
    ready = w["v(ready)"]

    # Unknown outputs: the dac bridge drives dvdd/2 for X
    for name in outputs:
        v = w[f"v({name})"]
        mid = (v > 0.25 * DVDD) & (v < 0.75 * DVDD)
        change = np.diff(mid.astype(int))
        starts = list(np.nonzero(change == 1)[0] + 1)
        ends = list(np.nonzero(change == -1)[0] + 1)
        if mid[0]:
            starts.insert(0, 0)
        if mid[-1]:
            ends.append(len(t) - 1)
        for a, b in zip(starts, ends):
            if t[b] - t[a] > MID_LIMIT:
                fails.append(f"{name} unknown (near dvdd/2) from {ns(t[a])} to {ns(t[b])}")

    # Ready's rises: the model settled at each, and as many as the case expects
    rises = crossings(t, ready, True)
    if len(rises) != case.ready_rises:
        seen = ", ".join(ns(x) for x in rises) or "never"
        fails.append(f"ready rose {len(rises)} times ({seen}), expected {case.ready_rises}")
    for at in rises:
        swing = level_at(t, w["@n1[atank]"], at)
        settled = level_at(t, w["@n1[aset]"], at)
        amp_err = abs(swing / settled - 1)
        try:
            freq = measure.frequency(t, w["vout"], at - FREQ_WINDOW, at, level=0.0)
        except measure.MeasureError as exc:
            fails.append(f"ready rose at {ns(at)} with no measurable oscillation ({exc})")
            continue
        target = measure.average(t, w["@n1[freq]"], at - FREQ_WINDOW, at)
        freq_err = abs(freq / target - 1)
        notes.append(f"ready rise {ns(at)}: swing {amp_err * 100:.2f} %, frequency {freq_err * 100:.3f} %")
        if amp_err > AMP_TOL:
            fails.append(f"ready rose at {ns(at)} with the tank swing {amp_err * 100:.1f} % from settled")
        if freq_err > FREQ_TOL:
            fails.append(f"ready rose at {ns(at)} with the frequency {freq_err * 100:.2f} % from settled")

    # Band and code changes: ready low within the stated bound
    codes = [case.code] + [c for _, c in sorted(case.code_at)]
    planned = len(case.band_at) + sum(bin(a ^ b).count("1") for a, b in zip(codes, codes[1:]))
    changes = []
    for pin in ("band", "code2", "code1", "code0"):
        v = w[f"v({pin})"]
        changes += [(x, pin) for x in np.concatenate((crossings(t, v, True), crossings(t, v, False)))]
    if len(changes) != planned:
        raise BenchError(f"{case.name}: {len(changes)} band and code pin changes in the waveforms, {planned} planned")
    # Bits of one code change cross within a few ps: judge the first of each group
    events = []
    for at, pin in sorted(changes):
        if events and at - events[-1][0] < 1e-9:
            continue
        events.append((at, "band" if pin == "band" else "code"))
    for at, pin in events:
        if at + DROP_BOUND > t[-1]:
            raise BenchError(f"{case.name}: the run ends before {pin}'s change at {ns(at)} can be judged")
        if level_at(t, ready, at + DROP_BOUND) > DVDD / 2:
            fails.append(f"ready still high {ns(DROP_BOUND)} after {pin} changed at {ns(at)}")
        elif level_at(t, ready, at) > DVDD / 2:
            falls = crossings(t, ready, False)
            notes.append(f"{pin} at {ns(at)}: ready fell {ns(falls[falls > at][0] - at)} later")

    # en and rst_n falling: every output low at once, and held low until both pins rise
    clock_rises = crossings(t, w["v(clk)"], True)
    release = np.minimum(w["v(en)"], w["v(rst_n)"])
    releases = crossings(t, release, True)
    for pin in ("en", "rst_n"):
        for at in crossings(t, w[f"v({pin})"], False):
            if at < case.quiet_until * 1e-9:
                continue
            near = clock_rises[(clock_rises > at - STOPPED) & (clock_rises < at + CLEAR_BOUND)]
            stopped = not len(near)
            meant = any(abs(at * 1e9 - s) < 1.0 for s in case.clock_stopped_at)
            if stopped != meant:
                raise BenchError(f"{case.name}: the clock {'stopped' if stopped else 'ran'} at {pin}'s fall"
                                 f" at {ns(at)}, against the case's plan")
            clock = "stopped" if stopped else "running"
            if level_at(t, ready, at) < DVDD / 2:
                fails.append(f"ready not high when {pin} fell at {ns(at)} (clock {clock}),"
                             " so the clear can't be judged")
                continue
            until = releases[releases > at]
            until = until[0] if len(until) else t[-1]
            held = (t >= at + CLEAR_BOUND) & (t <= until)
            for name in outputs:
                v = w[f"v({name})"]
                if level_at(t, v, at + CLEAR_BOUND) > DVDD / 2:
                    fails.append(f"{name} still high {ns(CLEAR_BOUND)} after {pin} fell at {ns(at)} (clock {clock})")
                elif v[held].max() > DVDD / 2:
                    fails.append(f"{name} high again before release after {pin} fell at {ns(at)} (clock {clock})")
            falls = crossings(t, ready, False)
            notes.append(f"{pin} fell at {ns(at)}, clock {clock}: ready fell {ns(falls[falls > at][0] - at)} later")

    # Short en pulses: no output rises before the lasting enable
    if case.quiet_until:
        before = t < case.quiet_until * 1e-9
        for name in outputs:
            v = w[f"v({name})"]
            if v[before].max() > DVDD / 2:
                k = int(np.argmax(v[before] > DVDD / 2))
                fails.append(f"{name} rose at {ns(t[k])} after an en pulse shorter than a cycle")

    return fails, notes


# ---- Reset test ----
def reset_test(folder):
    """(unknown samples, failures) of reset_tb in Icarus alone."""
    vvp = folder / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), str(RESET_TB), str(RTL)], folder, "iverilog (reset_tb)")
    out = run(["vvp", "-n", str(vvp)], folder, "vvp (reset_tb)")
    (folder / "reset_tb.log").write_text(out)
    unknown = 0
    summaries = 0
    fails = []
    for line in out.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "summary":
            unknown += int(words[3])
            summaries += 1
        elif words[0] == "fail":
            fails.append(f"reset_tb {' '.join(words[1:])}")
        elif words[0] == "unknown":
            print(f"reset_tb: {' '.join(words[1:])}")
    if summaries != 3:
        raise BenchError(f"reset_tb printed {summaries} case summaries, 3 expected (see {folder / 'reset_tb.log'})")
    return unknown, fails


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqtest").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build(folder)
        unknown, failures = reset_test(folder)
        with ThreadPoolExecutor(JOBS) as pool:
            waves = list(pool.map(lambda case: simulate(case, folder), CASES))
        for case, w in zip(CASES, waves):
            fails, notes = check(case, w)
            print(f"{case.name}: {'; '.join(notes)}")
            failures += [f"{case.name}: {text}" for text in fails]

            # Keep the waveforms of failing cases only (about 40 MB a case)
            if not fails:
                (folder / case.name / "wave.txt").unlink()
    except (BenchError, measure.MeasureError) as exc:
        print(f"seqtest: {exc}", file=sys.stderr)
        return 2

    for text in failures:
        print(f"FAIL {text}")
    cpu = os.times()
    print(f"seqtest: {cpu.children_user + cpu.children_system + cpu.user + cpu.system:.0f} s of CPU")
    print(f"failures = {len(failures)}")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
