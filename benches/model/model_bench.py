# ----------------------------------------------------------------------------
# model_bench.py: VCO model parameters, and the model against transistors
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(HERE))
from cuprix import measure  # noqa: E402
from cuprix.measure import MeasureError  # noqa: E402
import tank  # noqa: E402

OSDI = ROOT / "build" / "model" / "cuprix_vco.osdi"
BANDS = ("low", "high")

# ---- Transistor and model runs ----
# The compared points, in three transients a band. After a step up in tune, or a bank bit
# set, the frequency still moves 0.1-0.3 % 30 ns later, so every step here clears a bit or
# lowers the tune, and a point that would need another step starts a transient of its own.
# The last transient starts at the reference point, whose start-up, swing and frequency
# the block runs use, and ends with the collapse.
RUNS = [[(3, 1.0), (0, 1.0)], [(4, 1.0), (4, 0.2)], [(7, 1.0), (7, 0.2), (3, 0.2), (0, 0.2)]]
REFERENCE_RUN = len(RUNS) - 1
FIRST = 30e-9           # s, from the biased operating point: start-up on the coils' noise
HOLD = 30e-9            # s, each further point
WINDOW = 5e-9           # s, frequency over the last window of each point
EDGE = 100e-12
COLLAPSE = 12e-9        # s, after core_en falls at the end of the low band's run
# Trapezoidal integration with the band benches' step caps, which read the tank 0.5 % (low)
# and 1.1 % (high) slow. Over each point's window an isolated sine on a capacitor, a period
# longer than the cap, holds the step near 3 ps (40 GHz) or 2 ps (70 GHz), as in the band
# benches. At typ gear with 8 ps and 4 ps caps had read the transistors 0.3 % and 0.4-0.7 % low
# against trap with 3 ps and 1.5 ps (design note 33).
STEP = {"low": "16p", "high": "10p"}
FINE_HZ = {"low": 40e9, "high": 70e9}
FINE_LEAD = 1e-9        # s, the fine step starts this long before a window
TAIL_ROUTE = 0.3        # ohm, XRWTAIL: the tail current is read from its drop, as band_post.py does

# ---- Block runs ----
# Each condition is one copy of the macro with its tank held at a sine of the settled
# swing. The compared tunes (0.2 V and 1.0 V) are left out on purpose: the model must
# reach them through its varactor curve. The high band, three times dearer a copy, takes
# the curve's shape from the low band and sets its level and height from two tunes.
CONDITIONS = {"low": [(7, 0.0), (7, 0.3), (7, 0.6), (7, 0.9), (7, 1.2), (0, 0.6)],
              "high": [(7, 0.3), (7, 0.9), (0, 0.6)]}
UNIT_TUNE = 0.6
BLOCK_TIME = 15e-9      # s, the blocking capacitors and varactor gates settle in about 10 ns
BLOCK_WINDOW = 8e-9     # s, ending with the run
BLOCK_STEP = {"low": "10p", "high": "5p"}
# The drive reaches the tank through a series resonator: a short at the drive's
# frequency, and kilohms at its harmonics, so the tank's harmonics stay its own.
DRIVE_L = {"low": 50e-9, "high": 20e-9}

# Reference frequencies of the coil sections' series resistance and inductance
REFERENCE = {"low": 2.3e9, "high": 5.5e9}


class BenchError(RuntimeError):
    """A simulation failed or could not be measured."""


# ---- Run environment ----

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    return folder, header, netlist, corner, float(os.environ.get("SIGNOFF_DVDD", vdd))


CPU = []


def ngspice(folder, name, text):
    """Run one deck in the run folder; returns its log. Its CPU time is kept in CPU."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU.append((name, usage.ru_utime + usage.ru_stime))
    text = log_path.read_text(errors="replace")
    for sign in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "Unable to open"):
        if sign in text:
            raise BenchError(f"{name}: ngspice reports '{sign}' (see {log_path})")
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {process.returncode} (see {log_path})")
    return text


def parallel(jobs):
    """Run (function, arguments) pairs side by side; returns their results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def top_lines(header, netlist, *more):
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{TOP}/cuprix.spice"', *more]


# ---- The project's top-level files, with $ROOT written out ----
# signoff writes out $ROOT in the decks that it runs. These decks are the bench's own, so
# it writes copies of the top-level files into its run folder (TOP) for them to include.
TOP = "top"
TOP_FILES = ("cuprix.spice", "coil.spice", "seq.spice")


def with_root(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: str(ROOT), text)


def write_top(folder):
    (folder / TOP).mkdir(exist_ok=True)
    for name in TOP_FILES:
        (folder / TOP / name).write_text(with_root((ROOT / "cells" / name).read_text()))


def bits(code):
    return [(code >> bit) & 1 for bit in (2, 1, 0)]


# ---- Schedule of the compared points ----

def schedule(run):
    """(code, tune, start, end) of each point of one run, in run order."""
    rows, start = [], 0.0
    for k, (code, tune) in enumerate(RUNS[run]):
        end = start + (FIRST if k == 0 else HOLD)
        rows.append((code, tune, start, end))
        start = end
    return rows


def pwl_steps(rows, values):
    """PWL text of a pin that takes values[k] over point k, moving with EDGE ramps."""
    text = f"0 {values[0]:.6g}"
    for k in range(1, len(rows)):
        t = rows[k][2]
        text += f" {t:.6e} {values[k - 1]:.6g} {t + EDGE:.6e} {values[k]:.6g}"
    return text


# ---- Transistors: the band benches' circuit at the compared points ----

def fine_windows(rows):
    """PWL text of the fine-step envelope: 1 over each point's window and FINE_LEAD before it."""
    text = "0 0"
    for _, _, _, end in rows:
        start = end - WINDOW - FINE_LEAD
        text += f" {start - EDGE:.6e} 0 {start:.6e} 1 {end:.6e} 1 {end + EDGE:.6e} 0"
    return text


def tx_deck(band, header, netlist, dvdd):
    """One ngspice run a band: each transient starts from its own operating point."""
    last = schedule(REFERENCE_RUN)[-1][3]
    core_en = f"PWL(0 {dvdd} {last:.6e} {dvdd} {last + EDGE:.6e} 0)"
    nodes = "v(xdut.tp) v(xdut.tn) v(outp) v(outn) i(vavdd) v(xdut.itail) v(xdut.itail_b)"
    first_code, first_tune = RUNS[0][0]
    lines = [f"Cuprix model bench: transistors, {band} band",
             *top_lines(header, netlist,
                        f'.include "{ROOT / "benches" / "common.spice"}"',
                        f'.include "{ROOT / "benches" / "pins.spice"}"'),
             f".param band={1 if band == 'high' else 0} code={first_code} tune={first_tune}",
             "Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog",
             f"Vben ben_s 0 {dvdd}",
             "Rben ben_s bias_en 100",
             "* core_en falls as the reference transient ends, for the collapse",
             f"Vcen cen_s 0 {core_en}",
             "Rcen cen_s core_en 100",
             "* The fine-step source: it shares no net with the macro and makes no breakpoint",
             "* but its envelope's corners",
             "Vfwin fwin 0 PWL(0 0 1n 0)",
             f"Bfine fine 0 V = sin({2 * math.pi * FINE_HZ[band]:.6e}*time) * 0.5 * v(fwin)",
             "Cfine fine 0 1p",
             f".save {nodes}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "set numdgt=13",
             "* reltol 1e-3 and trapezoidal integration, as in the band benches",
             "option reltol=1e-3 method=trap"]
    for run in range(len(RUNS)):
        rows = schedule(run)
        codes = [code for code, *_ in rows]
        tunes = [tune for _, tune, *_ in rows]
        stop = rows[-1][3] + (COLLAPSE if run == REFERENCE_RUN and band == "low" else 0)
        lines.append(f"alter @vtune[pwl] = [ {pwl_steps(rows, tunes)} ]")
        lines.append(f"alter @vfwin[pwl] = [ {fine_windows(rows)} ]")
        for bit, name in zip((2, 1, 0), ("vcode2", "vcode1", "vcode0")):
            lines.append(f"alter @{name}[pwl] = [ {pwl_steps(rows, [((c >> bit) & 1) * dvdd for c in codes])} ]")
        lines += [f"tran {STEP[band]} {stop:.6e} 0 {STEP[band]}",
                  f"wrdata tx_{band}_{run}.txt {nodes}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def tx_measure(band, folder):
    """The band's compared points, in run order, and its envelope constants."""
    points, result = [], {}
    for run in range(len(RUNS)):
        w = measure.read_wrdata(folder / f"tx_{band}_{run}.txt")
        t = w["time"]
        tank_v = w["v(xdut.tp)"] - w["v(xdut.tn)"]
        out = w["v(outp)"] - w["v(outn)"]
        rows = schedule(run)
        for code, tune, start, end in rows:
            t0 = end - WINDOW
            what = f"{band} band code {code} tune {tune}"
            measure.require_same_polarity(t, tank_v, out, t0, end, what=what)
            f = measure.frequency(t, tank_v, t0, end)
            points.append({
                "code": code, "tune": tune, "f": f,
                "swing": measure.amplitude(t, tank_v, t0, end),
                "fundamental": abs(tank.phasor(t, tank_v, f, end, int(WINDOW * f))),
                "buffer": measure.amplitude(t, out, t0, end),
                "drift": measure.settling(t, tank_v, t0, end)["freq_change_pct"],
                "supply": -measure.average(t, w["i(vavdd)"], t0, end),
                "tail": measure.average(t, w["v(xdut.itail_b)"] - w["v(xdut.itail)"], t0, end) / TAIL_ROUTE,
                "outcm": measure.average(t, (w["v(outp)"] + w["v(outn)"]) / 2, t0, end),
            })
        if run == REFERENCE_RUN:
            # Start-up from the first point, and the collapse at the end of the low band's run
            first = t <= rows[0][3]
            tm, amp = measure.envelope(t[first], tank_v[first], level=0.0, hyst_frac=1e-5)
            result["tau_start"], result["seed"], result["tau_settle"] = tank.growth(tm, amp, points[-len(rows)]["swing"])
            if band == "low":
                tail = t >= rows[-1][2]
                tm, amp = measure.envelope(t[tail], tank_v[tail], level=0.0, hyst_frac=0.01)
                result["tau_off"] = tank.decay(tm, amp, rows[-1][3])
    result["points"] = points
    result["reference"] = points[sum(len(run) for run in RUNS[:REFERENCE_RUN])]
    return result


def swing_at(points, code, tune):
    """Fundamental of the tank swing at a code and tune, linear in the tune between the compared ones."""
    mine = sorted((q["tune"], q["fundamental"]) for q in points if q["code"] == code)
    if len(mine) < 2:
        raise BenchError(f"code {code} was not run at two tunes")
    (v0, a0), (v1, a1) = mine[0], mine[-1]
    return a0 + (a1 - a0) * (tune - v0) / (v1 - v0)


# ---- The macro's top level, taken apart at its coils ----

def analog_lines(path=ROOT / "cells" / "cuprix.spice"):
    """Port list and element lines of cuprix_analog."""
    text = with_root(Path(path).read_text())
    match = re.search(r"(?ms)^\.subckt\s+cuprix_analog\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"{path} holds no subckt cuprix_analog")
    body = re.sub(r"\n\+", " ", match[2])
    lines = [line.split() for line in body.split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return match[1].split(), lines


def subckt_of(words):
    """The subcircuit that an instance line names: its last word before any name=value."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def is_coil(words):
    return words[0][0].lower() == "x" and subckt_of(words).startswith("coil_")


def split_top(path=ROOT / "cells" / "cuprix.spice"):
    """cuprix_analog with a 0 V source between its coils and everything else at tp, tn, la, lb."""
    ports, lines = analog_lines(path)
    inner = {"tp": "tp_c", "tn": "tn_c", "la": "la_c", "lb": "lb_c"}
    body = [" ".join(words if is_coil(words) else [inner.get(word, word) for word in words]) for words in lines]
    body += [f"Vam{node} {node} {core} 0" for node, core in inner.items()]
    if not any(is_coil(words) for words in lines):
        raise BenchError("cuprix_analog instantiates no coil_* section")
    return "\n".join([f".subckt analog_split {' '.join(ports)} tp tn", *body, ".ends analog_split"])


# ---- Coil sections: series branch and shunt capacitances by AC analysis ----

def coil_deck():
    _, lines = analog_lines()
    kinds = sorted({subckt_of(words) for words in lines if is_coil(words)})
    body = ["Cuprix model bench: coil sections",
            f'.include "{TOP}/coil.spice"']
    for k, kind in enumerate(kinds):
        for side in ("a", "b"):
            n = f"{k}{side}"
            far = "b" if side == "a" else "a"
            nodes = {side: f"d{n}", far: f"g{n}"}
            body += [f"Vd{n} d{n} 0 dc 0 ac 1", f"Vg{n} g{n} 0 0", f"X{n} {nodes['a']} {nodes['b']} 0 {kind}"]
    body += [".control"]
    for band in BANDS:
        f = REFERENCE[band]
        body.append(f"ac lin 1 {f:.6e} {f:.6e}")
        for k, kind in enumerate(kinds):
            for side in ("a", "b"):
                n = f"{k}{side}"
                # Current into the driven node less the series branch's is the driven end's shunt
                body += [f"let series = i(vg{n})",
                         f"let shunt = -i(vd{n}) - i(vg{n})",
                         f"let {kind}_{side}_{band}_sre = real(series)",
                         f"let {kind}_{side}_{band}_sim = imag(series)",
                         f"let {kind}_{side}_{band}_c = imag(shunt) / {2 * math.pi * f:.9e}",
                         f"print {kind}_{side}_{band}_sre {kind}_{side}_{band}_sim {kind}_{side}_{band}_c"]
    body += [".endc"]
    return "\n".join(body) + "\n", kinds


def coil_measure(folder, kinds):
    values = measure.read_values(folder / "coils.log")
    _, lines = analog_lines()
    sections = {}
    for kind in kinds:
        for band in BANDS:
            w = 2 * math.pi * REFERENCE[band]
            ys = complex(values[f"{kind}_a_{band}_sre"], values[f"{kind}_a_{band}_sim"])
            if abs(ys) == 0:
                raise BenchError(f"coil section {kind} passes no current at {REFERENCE[band] / 1e9:g} GHz")
            zs = 1 / ys
            if not zs.imag > 0:
                raise BenchError(f"coil section {kind} is not inductive at {REFERENCE[band] / 1e9:g} GHz")
            sections[kind, band] = {"l": zs.imag / w, "r": zs.real,
                                    "ca": values[f"{kind}_a_{band}_c"], "cb": values[f"{kind}_b_{band}_c"]}
    # Shunt capacitance of the coils at each node of the tank's positive half
    node_c = {}
    for words in lines:
        if is_coil(words):
            a, b, kind = words[1], words[2], subckt_of(words)
            node_c[a] = node_c.get(a, 0.0) + sections[kind, "low"]["ca"]
            node_c[b] = node_c.get(b, 0.0) + sections[kind, "low"]["cb"]
    return sections, node_c


# ---- Default model: drive frequencies for the block runs ----

def model_op_deck(params, conditions, dvdd):
    """One model instance a condition (band, code, tune), each on its own pins."""
    body = ["Cuprix model bench: model at its operating points", f'.include "{params}"',
            f"Vavdd avdd 0 {dvdd}", f"Ven en 0 {dvdd}"]
    for k, (band, code, tune) in enumerate(conditions):
        c2, c1, c0 = bits(code)
        body += [f"Vt{k} t{k} 0 {tune}", f"Vb{k} b{k} 0 {dvdd if band == 'high' else 0}",
                 f"Vc{k} c2{k} 0 {c2 * dvdd}", f"Vd{k} c1{k} 0 {c1 * dvdd}", f"Ve{k} c0{k} 0 {c0 * dvdd}",
                 f"N{k} avdd 0 t{k} b{k} c2{k} c1{k} c0{k} en en p{k} m{k} vco",
                 f"Rp{k} p{k} 0 1meg", f"Rm{k} m{k} 0 1meg"]
    body += [".control", f"pre_osdi {OSDI}", "op"]
    for k in range(len(conditions)):
        body += [f"let freq{k} = @n{k}[freq]", f"let rtank{k} = @n{k}[rtank]", f"print freq{k} rtank{k}"]
    body += [".endc"]
    return "\n".join(body) + "\n"


def model_op(folder, name, params, conditions, dvdd):
    ngspice(folder, name, model_op_deck(params, conditions, dvdd))
    values = measure.read_values(folder / f"{name}.log")
    return [(values[f"freq{k}"], values[f"rtank{k}"]) for k in range(len(conditions))]


# ---- Block runs: the core, bias and buffer with the tank held at a sine ----

def block_deck(band, header, netlist, dvdd, amplitudes, frequencies):
    level = dvdd if band == "high" else 0
    body = [f"Cuprix model bench: block, {band} band",
            *top_lines(header, netlist),
            "* The coils' noise stays off: the drive sets the swing",
            ".param coil_noise=0",
            split_top(),
            f"Vavdd avdd 0 {{vdd}}"]
    saves = []
    for k, ((code, tune), f, amplitude) in enumerate(zip(CONDITIONS[band], frequencies, amplitudes)):
        c2, c1, c0 = bits(code)
        cap = 1 / ((2 * math.pi * f) ** 2 * DRIVE_L[band])
        body += [f"* {band} band, code {code}, tune {tune} V, drive at {f / 1e9:.4f} GHz",
                 f"Vt{k} t{k} 0 {tune}", f"Rt{k} t{k} vt{k} 1k",
                 f"Iref{k} 0 iref{k} 50u",
                 f"Vpin{k} pin{k} 0 {dvdd}",
                 f"Rben{k} pin{k} ben{k} 100", f"Rcen{k} pin{k} cen{k} 100",
                 f"Vband{k} band{k} 0 {level}",
                 f"Vc2{k} c2{k} 0 {c2 * dvdd}", f"Vc1{k} c1{k} 0 {c1 * dvdd}", f"Vc0{k} c0{k} 0 {c0 * dvdd}",
                 f"X{k} avdd 0 iref{k} vt{k} band{k} c2{k} c1{k} c0{k} ben{k} cen{k} op{k} on{k} tp{k} tn{k} analog_split",
                 f"XCMP{k} op{k} 0 cap_cmim w=6.32u l=6.32u m=1",
                 f"XCMN{k} on{k} 0 cap_cmim w=6.32u l=6.32u m=1",
                 f"Vdrive{k} dp{k} dn{k} sin(0 {amplitude:.6g} {f:.6e} 0 0 90)",
                 f"Rdrive{k} dp{k} tp{k} 1m",
                 f"Lres{k}a dn{k} ra{k} {DRIVE_L[band] / 2:.6e}",
                 f"Cres{k} ra{k} rb{k} {cap:.6e}",
                 f"Lres{k}b rb{k} tn{k} {DRIVE_L[band] / 2:.6e}"]
        saves += [f"v(tp{k})", f"v(tn{k})", f"v(x{k}.la)", f"v(x{k}.lb)",
                  f"i(v.x{k}.vamtp)", f"i(v.x{k}.vamtn)", f"i(v.x{k}.vamla)", f"i(v.x{k}.vamlb)"]
    body += [f".save {' '.join(saves)}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=13", "option reltol=1e-3",
             f"tran {BLOCK_STEP[band]} {BLOCK_TIME:.6e} 0 {BLOCK_STEP[band]}",
             f"wrdata block_{band}.txt {' '.join(saves)}", ".endc"]
    return "\n".join(body) + "\n"


def block_measure(band, folder, frequencies):
    w = measure.read_wrdata(folder / f"block_{band}.txt")
    t = w["time"]
    rows = []
    for k, ((code, tune), f) in enumerate(zip(CONDITIONS[band], frequencies)):
        cycles = int(BLOCK_WINDOW * f)
        tank_y = tank.differential_admittance(t, w[f"v(tp{k})"], w[f"v(tn{k})"], w[f"i(v.x{k}.vamtp)"],
                                              w[f"i(v.x{k}.vamtn)"], f, t[-1], cycles)
        tap_y = tank.differential_admittance(t, w[f"v(x{k}.la)"], w[f"v(x{k}.lb)"], w[f"i(v.x{k}.vamla)"],
                                             w[f"i(v.x{k}.vamlb)"], f, t[-1], cycles)
        swing = abs(tank.phasor(t, w[f"v(tp{k})"] - w[f"v(tn{k})"], f, t[-1], cycles))
        rows.append({"code": code, "tune": tune, "f": f, "c": tank_y.imag / (2 * math.pi * f),
                     "g": tank_y.real, "tap": tap_y, "swing": swing})
    return rows


# ---- Supply current with the core off ----

def idle_deck(header, netlist, dvdd):
    nodes = "i(vavdd)"
    return "\n".join([
        "Cuprix model bench: supply current, powered down and biased",
        *top_lines(header, netlist,
                   f'.include "{ROOT / "benches" / "common.spice"}"',
                   f'.include "{ROOT / "benches" / "pins.spice"}"'),
        ".param coil_noise=0",
        ".param band=0 code=0 tune=0.6",
        "Xdut avdd 0 iref vtune band code2 code1 code0 bias_en core_en outp outn cuprix_analog",
        f"Vben ben_s 0 PWL(0 0 40n 0 40.1n {dvdd})",
        "Rben ben_s bias_en 100",
        "Vcen cen_s 0 0",
        "Rcen cen_s core_en 100",
        f".save {nodes}",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=13",
        "tran 50p 100n 0 50p",
        f"wrdata idle.txt {nodes}",
        ".endc"]) + "\n"


def idle_measure(folder):
    w = measure.read_wrdata(folder / "idle.txt")
    t, i = w["time"], -w["i(vavdd)"]
    off = measure.average(t, i, 30e-9, 40e-9)
    biased = measure.average(t, i, 90e-9, 100e-9)
    if not (off >= 0 and biased > off):
        raise BenchError(f"idle: {off * 1e6:.4g} uA powered down and {biased * 1e6:.4g} uA biased")
    return off, biased - off


# ---- The model at the compared points ----

def model_deck(band, run, params, dvdd):
    rows = schedule(run)
    codes = [code for code, *_ in rows]
    tunes = [tune for _, tune, *_ in rows]
    lines = [f"Cuprix model bench: model, {band} band, run {run}", f'.include "{params}"',
             f"Vavdd avdd 0 {dvdd}",
             f"Vben bias_en 0 {dvdd}", f"Vcen core_en 0 {dvdd}",
             f"Vband band 0 {dvdd if band == 'high' else 0}",
             f"Vtune vtune 0 PWL({pwl_steps(rows, tunes)})"]
    for bit in (2, 1, 0):
        lines.append(f"Vcode{bit} code{bit} 0 PWL({pwl_steps(rows, [((c >> bit) & 1) * dvdd for c in codes])})")
    lines += ["N1 avdd 0 vtune band code2 code1 code0 bias_en core_en outp outn vco",
              "Coutp outp 0 60f", "Coutn outn 0 60f",
              ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames", "set numdgt=13",
              f"tran 2p {rows[-1][3]:.6e} 0 2p",
              f"wrdata model_{band}_{run}.txt v(outp) v(outn)", ".endc"]
    return "\n".join(lines) + "\n"


def model_measure(band, folder):
    found = []
    for run in range(len(RUNS)):
        w = measure.read_wrdata(folder / f"model_{band}_{run}.txt")
        t, out = w["time"], w["v(outp)"] - w["v(outn)"]
        found += [measure.frequency(t, out, end - WINDOW, end) for _, _, _, end in schedule(run)]
    return found


# ---- Parameters ----

def coil_roles():
    """Kinds of the sections L1 (tp to ta), L2 (ta to ct) and the feed (ta to la)."""
    _, lines = analog_lines()
    by_nodes = {frozenset(words[1:3]): subckt_of(words) for words in lines if is_coil(words)}
    try:
        return by_nodes[frozenset(("tp", "ta"))], by_nodes[frozenset(("ta", "ct"))], by_nodes[frozenset(("ta", "la"))]
    except KeyError:
        raise BenchError("cuprix_analog's coils are not tp-L1-ta-L2-ct with a feed from ta to la") from None


def parameters(sections, node_c, kinds, blocks, tx, idle):
    l1, l2, feed = kinds
    p = {}
    for band, tag in (("low", "lo"), ("high", "hi")):
        p[f"l1_{tag}"] = sections[l1, band]["l"]
        p[f"r1_{tag}"] = sections[l1, band]["r"]
    p["l2"] = sections[l2, "low"]["l"]
    p["r2"] = sections[l2, "low"]["r"]

    # la's term: the core's taps, the coils' ends at ta and the feed's far end
    taps = [2 * row["tap"].imag / (2 * math.pi * row["f"]) for row in blocks["low"]]
    p["cla"] = float(np.mean(taps)) + node_c.get("ta", 0.0) + node_c.get("la", 0.0)

    # The switch path from tap to tap: both feeds, then the core between la and lb
    paths = [1 / row["tap"] for row in blocks["high"]]
    p["lsw"] = 2 * sections[feed, "high"]["l"]
    p["csw"] = float(np.mean([-1 / (2 * math.pi * row["f"] * z.imag) for row, z in zip(blocks["high"], paths)]))
    p["rsw"] = float(np.mean([z.real for z in paths])) + 2 * sections[feed, "high"]["r"]

    # Bank and varactor: the coils' capacitance at tp joins the core's
    coil = node_c.get("tp", 0.0) / 2
    for band, tag in (("low", "lo"), ("high", "hi")):
        floor = [row for row in blocks[band] if row["code"] == 7]
        tunes = [row["tune"] for row in floor]
        caps = [row["c"] + coil for row in floor]
        if band == "low":
            c_mid, dc, v_mid, width = tank.fit_varactor(tunes, caps)
        else:
            v_mid, width = p["vvar_lo"], p["wvar_lo"]
            c_mid, dc = tank.scale_varactor(tunes, caps, v_mid, width)
        p[f"cfloor_{tag}"], p[f"dcvar_{tag}"], p[f"vvar_{tag}"], p[f"wvar_{tag}"] = c_mid, dc, v_mid, width
        full = next(row["c"] + coil for row in blocks[band] if row["code"] == 0 and row["tune"] == UNIT_TUNE)
        empty = c_mid + dc * math.tanh((UNIT_TUNE - v_mid) / width)
        p[f"cunit_{tag}"] = (full - empty) / 7

        points = tx[band]["points"]
        p[f"itail_{tag}"] = float(np.mean([q["tail"] for q in points]))
        p[f"gbuf_{tag}"] = float(np.mean([q["buffer"] / q["swing"] for q in points]))
        p[f"tau_start_{tag}"] = tx[band]["tau_start"]
        p[f"tau_settle_{tag}"] = tx[band]["tau_settle"]
        p[f"irun_{tag}"] = float(np.mean([q["supply"] for q in points])) - idle[0] - idle[1]
    p["vcm_out"] = float(np.mean([q["outcm"] for band in BANDS for q in tx[band]["points"]]))
    p["tau_off"] = tx["low"]["tau_off"]
    p["aseed"] = math.sqrt(tx["low"]["seed"] * tx["high"]["seed"])
    p["ioff"], p["ibias"] = idle
    return p


def write_params(path, corner, p):
    width = max(len(name) for name in p)
    lines = [f"* Cuprix VCO model at {corner}: the model bench's block simulations", ".model vco cuprix_vco"]
    lines += [f"+ {name:<{width}} = {value:.6g}" for name, value in p.items()]
    path.write_text("\n".join(lines) + "\n")


def swing_limits(folder, params_path, corner, p, tx, dvdd):
    """amax of each band, so that the settled swing at the reference point is the transistors'."""
    conditions = [(band, *RUNS[REFERENCE_RUN][0]) for band in BANDS]
    write_params(params_path, corner, p)
    found = model_op(folder, "model_tank", params_path, conditions, dvdd)
    for (band, *_), (_, rtank) in zip(conditions, found):
        tag = "lo" if band == "low" else "hi"
        swing = tx[band]["reference"]["swing"]
        drive = 4 / math.pi * p[f"itail_{tag}"] * rtank
        # Where the tail alone would not reach the swing, the tail is taken as just enough
        # for it at the supply's limit of 1.5 times the swing.
        if drive < 1.1 * swing:
            p[f"itail_{tag}"] *= 1.5 * swing / math.sqrt(1.5 ** 2 - 1) / drive
            drive = 4 / math.pi * p[f"itail_{tag}"] * rtank
        p[f"amax_{tag}"] = swing * drive / math.sqrt(drive ** 2 - swing ** 2)
    write_params(params_path, corner, p)


# ---- Main ----

def main():
    folder, header, netlist, corner, dvdd = environment()
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    started = time.time()
    write_top(folder)

    coils_text, coil_kinds = coil_deck()
    default = folder / "model_default.params"
    default.write_text("* The model's own defaults\n.model vco cuprix_vco\n")
    guess_conditions = [(band, *RUNS[REFERENCE_RUN][0]) for band in BANDS]
    guess_conditions += [(band, code, tune) for band in BANDS for code, tune in CONDITIONS[band]]
    _, guesses, *_ = parallel([
        (ngspice, (folder, "coils", coils_text)),
        (model_op, (folder, "model_default", default, guess_conditions, dvdd)),
        (ngspice, (folder, "idle", idle_deck(header, netlist, dvdd))),
    ] + [(ngspice, (folder, f"tx_{band}", tx_deck(band, header, netlist, dvdd))) for band in BANDS])
    sections, node_c = coil_measure(folder, coil_kinds)
    kinds = coil_roles()
    idle = idle_measure(folder)
    tx = {band: tx_measure(band, folder) for band in BANDS}

    # Drive frequencies: the default model's, scaled to the transistors' reference point
    frequencies = {}
    for k, band in enumerate(BANDS):
        scale = tx[band]["reference"]["f"] / guesses[k][0]
        mine = [g for (b, *_), g in zip(guess_conditions[2:], guesses[2:]) if b == band]
        frequencies[band] = [f * scale for f, _ in mine]
    amplitudes = {band: [swing_at(tx[band]["points"], code, tune) for code, tune in CONDITIONS[band]] for band in BANDS}
    parallel([(ngspice, (folder, f"block_{band}", block_deck(band, header, netlist, dvdd, amplitudes[band],
                                                             frequencies[band]))) for band in BANDS])
    blocks = {band: block_measure(band, folder, frequencies[band]) for band in BANDS}

    p = parameters(sections, node_c, kinds, blocks, tx, idle)
    params_path = folder / f"model_{corner}.params"
    swing_limits(folder, params_path, corner, p, tx, dvdd)

    parallel([(ngspice, (folder, f"model_{band}_{run}", model_deck(band, run, params_path, dvdd)))
              for band in BANDS for run in range(len(RUNS))])
    pairs, lines = [], []
    for band in BANDS:
        model_f = model_measure(band, folder)
        for q, f in zip(tx[band]["points"], model_f):
            pairs.append((f, q["f"]))
            lines.append(f"{band:<4} code {q['code']} tune {q['tune']:.1f} V: transistors {q['f'] / 1e9:.4f} GHz "
                         f"(drift {q['drift']:+.3f} %), model {f / 1e9:.4f} GHz, error {(f / q['f'] - 1) * 100:+.2f} %")

    for band in BANDS:
        for row in blocks[band]:
            print(f"block {band:<4} code {row['code']} tune {row['tune']:.1f} V at {row['f'] / 1e9:.4f} GHz: "
                  f"core {row['c'] * 1e15:.2f} fF, {row['g'] * 1e3:+.3f} mS, swing {row['swing']:.3f} V")
    print(f"parameters: {params_path}")
    print("\n".join(lines))
    cpu = sum(seconds for _, seconds in CPU)
    print("CPU of the simulations: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in CPU)
          + f"; {cpu:.0f} s in all, {time.time() - started:.0f} s of wall time")
    worst, where = tank.worst_error(pairs)
    print(f"largest error: {lines[where]}")
    print(f"freq_err_pct = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
