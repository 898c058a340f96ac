#!/usr/bin/env python3
# ============================================================================
# datasheet.py: Cuprix datasheet from its template and a sign-off run
# ============================================================================
import argparse
import csv
import hashlib
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOT_RUN = "not in this run"
CLOCK_NS = 25.0


class DatasheetError(Exception):
    pass


# ---- Sign-off run ----------------------------------------------------------

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """row -> [(where, value, unit)] from a run's spec/values.csv"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (did the run reach its benches?)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")

    values = {}
    seen = set()
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, _ = (field.strip() for field in fields)
        if not row or not where:
            raise DatasheetError(f"{path}:{number}: empty row or place")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
        seen.add((row, where))
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_report(path):
    """The run's report.json, checked for the parts the datasheet uses."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not valid JSON ({exc})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no checks in the report")
    if not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict in the report")

    spec = report["checks"].get("spec")
    if "spec" in report.get("not_run", []) or spec is None:
        raise DatasheetError(f"{path}: the run did not run its benches (verdict {report['verdict']}, "
                             f"not run: {', '.join(report.get('not_run', [])) or 'none listed'})")
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise DatasheetError(f"{path}: the spec check has no list of items")
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(k), str) for k in ("name", "status", "text")):
            raise DatasheetError(f"{path}: a spec item lacks its name, status or text: {item!r}")
    return report


def spec_items(report):
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def read_config(config):
    """(corners, rows) of a sign-off configuration and its includes, in file order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DatasheetError(f"{config}: {exc}") from None
    corners, rows = [], {}
    if "include" in data:
        corners, rows = read_config(ROOT / data["include"])
    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        if "." not in spec.get("figure", ""):
            raise DatasheetError(f"{config}: row {spec.get('name')} has no bench.figure")
        rows[spec["name"]] = spec
    return corners, rows


def check_agreement(values, report, rows):
    """values.csv and report.json must tell the same story about which rows ran."""
    items = spec_items(report)
    for name in values:
        if name not in rows:
            raise DatasheetError(f"values.csv holds row {name}, which the configuration does not have")
        if name not in items and not rows[name].get("stretch"):
            raise DatasheetError(f"values.csv holds row {name}, which report.json does not judge")
    for name, item in items.items():
        if item["status"] == "pass" and name not in values:
            raise DatasheetError(f"report.json passes row {name}, but values.csv has no figure for it")


def read_pending(path):
    """[(key, reason)] from signoff/pending"""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(maxsplit=1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: {parts[0]} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


# ---- Design sources ----------------------------------------------------------

def read_counts(rtl):
    """N_BIAS, N_CORE and N_BAND from the sequencer's parameters"""
    text = Path(rtl).read_text()
    counts = {}
    for name in ("N_BIAS", "N_CORE", "N_BAND"):
        match = re.search(rf"parameter\s+int\s+unsigned\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise DatasheetError(f"{rtl}: no parameter {name}")
        counts[name] = int(match.group(1))
    return counts


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_coils(spice):
    """(L1, L2) in henries: the l parameter of subcircuits coil_l1 and coil_l2"""
    text = Path(spice).read_text()
    found = []
    for cell in ("coil_l1", "coil_l2"):
        body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise DatasheetError(f"{spice}: no subcircuit {cell}")
        param = re.search(r"^\.param\b.*?\bl\s*=\s*(\S+)", body.group(1), re.M | re.I)
        if not param:
            raise DatasheetError(f"{spice}: {cell} has no .param l=")
        try:
            value = spice_number(param.group(1))
        except DatasheetError as exc:
            raise DatasheetError(f"{spice}: {cell}: {exc}") from None
        if value <= 0:
            raise DatasheetError(f"{spice}: {cell} has l = {param.group(1)}")
        found.append(value)
    return tuple(found)


POINT = re.compile(r"point\d+_code(\d)_tune(\d+): f (\S+) GHz")


def read_points(log):
    """code -> {tune V: GHz} from a band bench's post.log"""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = POINT.match(line)
        if match:
            code, tune, frequency = match.groups()
            try:
                found.setdefault(int(code), {})[int(tune) / 10] = float(frequency)
            except ValueError:
                raise DatasheetError(f"{log}: garbled point {line!r}") from None
    if len(found) != 8 or any(len(tunes) != 2 for tunes in found.values()):
        raise DatasheetError(f"{log}: does not hold 16 points")
    return found


def bench_log(run, bench, corner):
    """A bench's post.log at a corner; a command bench leaves command.log instead."""
    for name in ("post.log", "command.log"):
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path
    return None


LOCAL = re.compile(r"around (\S+) V: avdd (\S+) V (\S+) GHz, (\S+) V (\S+) GHz")


def pushing_table(run):
    """Pushing across 1.08-1.32 V and around each corner's own supply, from pushing's post.log"""
    body = []
    for corner in run.corners:
        log = bench_log(run.folder, "pushing", corner)
        if log is None:
            raise DatasheetError(f"pushing at {corner}: no post.log")
        text = log.read_text()
        local = LOCAL.search(text)
        across = re.search(r"^mhz_per_v = (\S+)$", text, re.M)
        if not local or not across:
            raise DatasheetError(f"{log}: no pushing figures")
        v_a, f_a, v_b, f_b = (float(x) for x in local.groups()[1:])
        body.append([corner, f"{v_a:.2f}-{v_b:.2f}", f"{(f_b - f_a) / (v_b - v_a) * 1e3:.0f}",
                     f"{float(across[1]):.0f}"])
    return table(["Corner", "Around (V)", "Slope there (MHz/V)", "Across 1.08-1.32 V (MHz/V)"], body, right={2, 3})


def seqtest_en_ns():
    """en's rising edge in seqtest's wake_high case, read from the bench itself"""
    path = ROOT / "benches" / "seqtest" / "seqtest.py"
    spec = importlib.util.spec_from_file_location("seqtest", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (OSError, ImportError) as exc:
        raise DatasheetError(f"{path}: cannot be loaded for its cases ({exc})") from None
    for case in module.CASES:
        if case.name == "wake_high":
            return min(t for t, level in case.en if level == 1)
    raise DatasheetError(f"{path}: no case wake_high")


def seqtest_wake_high(log):
    """Time (ns) of ready's first rise in seqtest's wake_high case"""
    for line in Path(log).read_text().splitlines():
        if line.startswith("wake_high:"):
            match = re.search(r"ready rise ([\d.]+) ns", line)
            if not match:
                raise DatasheetError(f"{log}: wake_high has no ready rise: {line!r}")
            return float(match.group(1))
    raise DatasheetError(f"{log}: no wake_high line")


# ---- Coil and area -------------------------------------------------------------

MU0 = 4e-7 * math.pi
OCTAGON = (2.25, 3.55)


def inner_diameter(outer, turns, width, spacing):
    return outer - 2 * (turns * width + (turns - 1) * spacing)


def wheeler(outer, turns, width, spacing, k=OCTAGON):
    """Inductance (H) of a planar spiral by the modified Wheeler formula; lengths in um"""
    if not (turns >= 1 and width > 0 and spacing >= 0 and outer > 0):
        raise DatasheetError(f"coil: turns {turns}, width {width}, spacing {spacing}, outer {outer} um")
    inner = inner_diameter(outer, turns, width, spacing)
    if inner <= 0:
        raise DatasheetError(f"coil: {turns} turns of {width} um at {spacing} um do not fit in {outer} um")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return k[0] * MU0 * turns**2 * average * 1e-6 / (1 + k[1] * fill)


def size_coil(inductance, turns, width, spacing, k=OCTAGON):
    """Outer diameter (um) that gives the inductance; the formula rises with it"""
    if not (inductance > 0 and math.isfinite(inductance)):
        raise DatasheetError(f"coil: inductance {inductance} H")
    low = 2 * (turns * width + (turns - 1) * spacing) + 1e-6
    if wheeler(low, turns, width, spacing, k) > inductance:
        raise DatasheetError(f"coil: {turns} turns give more than {inductance * 1e9:.3g} nH at any size")
    high = max(2 * low, 100.0)
    while wheeler(high, turns, width, spacing, k) < inductance:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if wheeler(middle, turns, width, spacing, k) < inductance:
            low = middle
        else:
            high = middle
    return high


def gds_box(gds):
    """(width, height) in um of the GDS top cell by KLayout's module under $PYTHON_EXE, or None"""
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout()\nlayout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\nprint(box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE", "python3")
    if not Path(gds).is_file():
        return None
    try:
        out = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired):
        return None
    if out.returncode != 0:
        return None
    width, height = (float(x) for x in out.stdout.split())
    return width, height


def readme_box(readme):
    match = re.search(r"measures ([\d.]+) um by ([\d.]+) um", Path(readme).read_text())
    if not match:
        raise DatasheetError(f"{readme}: no core size (measures W um by H um)")
    return float(match.group(1)), float(match.group(2))


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# ---- Formatting ------------------------------------------------------------------

def number(value, digits=4):
    """Fixed-point with the given significant digits, never in exponent form"""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def table(header, rows, right=()):
    """A Markdown table with its columns padded to line up; right holds right-aligned columns"""
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    widths = [max(len(str(h)), *(len(r[i]) for r in rows)) if rows else len(str(h))
              for i, h in enumerate(header)]
    widths = [max(w, 3) for w in widths]

    def line(cells):
        padded = [cell.rjust(widths[i]) if i in right else cell.ljust(widths[i]) for i, cell in enumerate(cells)]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (w - 1) + ":" if i in right else "-" * w for i, w in enumerate(widths)]
    return "\n".join([line(list(header)), "| " + " | ".join(rule) + " |", *(line(r) for r in rows)])


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    if "max" in spec:
        return f"at most {spec['max']}"
    return "printed only"


def worst(values, spec):
    """The (where, value) nearest its limit: the largest under a max, the smallest over a min"""
    if not values:
        raise DatasheetError(f"{spec['name']}: no values to pick a worst from")
    if "max" in spec:
        return max(values, key=lambda entry: entry[1])
    if "min" in spec:
        return min(values, key=lambda entry: entry[1])
    raise DatasheetError(f"{spec['name']}: no limit to pick a worst by")


# ---- The run as the datasheet sees it --------------------------------------------------

TRANSISTOR_BENCHES = {"wakeup", "wakeup_high", "lowband", "highband", "pdown", "startup", "bandtoggle",
                      "clockstop", "stress", "pnoise", "pushing", "loopgain"}
EXTRACTED = "build/extracted/core_merged.spice"


class Run:
    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.report = read_report(self.folder / "report.json")
        self.values = read_values(self.folder / "spec" / "values.csv")
        corners, self.rows = read_config(config)
        self.corners = [corner["name"] for corner in corners]
        self.corner_data = corners
        check_agreement(self.values, self.report, self.rows)
        self.items = spec_items(self.report)
        self.extracted = any(key.endswith(EXTRACTED) for key in self.report.get("inputs", {}))

    def spec(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the configuration has no row {name}")
        return self.rows[name]

    def bench(self, name):
        return self.spec(name)["figure"].split(".")[0]

    def source(self, name):
        bench = self.bench(name)
        if bench in TRANSISTOR_BENCHES:
            return "extracted core" if self.extracted else "schematic"
        sources = {"model": "model", "seqtest": "RTL", "flow": "routed layout"}
        if bench not in sources:
            raise DatasheetError(f"row {name}: no source known for bench {bench}")
        return sources[bench]

    def ran(self, name):
        """Whether the run had a bench for the row"""
        if name in self.values:
            return True
        item = self.items.get(name)
        return item is not None and not item["text"].startswith("there is no [[bench]]")

    def corners_of(self, name):
        spec = self.spec(name)
        if "corners" in spec:
            return spec["corners"]
        return ["typ"] if "samples" in spec else self.corners

    def at(self, name, corner):
        """Values of a row at a corner, mismatch samples included"""
        return [(where, value) for where, value, _ in self.values.get(name, [])
                if where == corner or where.startswith(f"{corner} sample ")]

    def cell(self, name, corner):
        if corner not in self.corners_of(name):
            return ""
        if not self.ran(name):
            return NOT_RUN
        found = self.at(name, corner)
        if not found:
            return "no figure"
        return number(worst(found, self.spec(name))[1])

    def unit(self, name):
        spec = self.spec(name)
        unit = spec.get("unit", "")
        for where, _, csv_unit in self.values.get(name, []):
            if csv_unit != unit:
                raise DatasheetError(f"values.csv gives {name} at {where} in {csv_unit!r}, the row in {unit!r}")
        return unit

    def worst_cell(self, name):
        """(value, where) of a row over all its runs"""
        if not self.ran(name):
            return NOT_RUN, ""
        found = [(where, value) for where, value, _ in self.values.get(name, [])]
        if not found:
            return "no figure", ""
        where, value = worst(found, self.spec(name))
        return number(value), where


# ---- Sections -------------------------------------------------------------------------

ELECTRICAL = [
    ("lowband_fmin", "Low band, lowest frequency"),
    ("lowband_fmax", "Low band, highest frequency"),
    ("lowband_overlap", "Low band, least overlap of adjacent codes"),
    ("highband_fmin", "High band, lowest frequency"),
    ("highband_fmax", "High band, highest frequency"),
    ("highband_overlap", "High band, least overlap of adjacent codes"),
    ("swing_lowband", "Tank swing, low band, least (peak differential)"),
    ("swing_highband", "Tank swing, high band, least (peak differential)"),
    ("buffer_lowband", "Buffer output, low band, least (peak differential)"),
    ("buffer_highband", "Buffer output, high band, least (peak differential)"),
    ("main", "Buffer output after wake-up, whole macro"),
    ("power", "Power from avdd and dvdd, high band, most"),
    ("wake_ready", "Ready after en, low band"),
    ("wake_amplitude", "Amplitude error at ready"),
    ("wake_frequency", "Frequency error at ready"),
    ("powerdown", "Power-down current from avdd"),
    ("startup", "Start-up swing from rest, least loop gain"),
    ("startup_mismatch", "Start-up swing, worst of 8 mismatch samples"),
    ("regulator_stability", "Regulator loop phase margin, worse band"),
    ("model_agreement", "Model frequency error against the transistors"),
]

STRETCH = [
    ("phase_noise", "Phase noise at 1 MHz from 2.4 GHz (estimate)"),
    ("pushing", "Supply pushing, magnitude (estimate)"),
]

TIMING = [
    ("wake_ready", "Ready after en, low band code 0, tune 0.6 V"),
    ("wake_ready_split", "Ready after en, avdd 1.08 V with dvdd 1.32 V"),
    ("wake_high_ready", "Ready after en, high band code 0, tune 0.6 V"),
    ("wake_high_amplitude", "Amplitude error at ready, high band"),
    ("wake_high_frequency", "Frequency error at ready, high band"),
    ("bandtoggle_drop", "Band pin change to ready falling"),
    ("bandtoggle_amplitude", "Amplitude error at ready after a band change"),
    ("bandtoggle_frequency", "Frequency error at ready after a band change"),
    ("clockstop_ready", "en falling to ready falling, clock stopped"),
]

POWERDOWN = [
    ("powerdown", "en low, clock running"),
    ("clockstop_powerdown", "en low, clock stopped after running"),
    ("powerdown_split_low_dvdd", "en low, avdd 1.32 V with dvdd 1.08 V"),
    ("powerdown_split_high_dvdd", "en low, avdd 1.08 V with dvdd 1.32 V"),
]

SEQUENCER = [
    ("logic_bench", "Self-checking testbench around the model: failures"),
    ("logic_reset", "Outputs unknown after reset (Icarus)"),
    ("flow_violations", "Routed sequencer: DRC and antenna violations"),
    ("flow_slack_slow", "Worst setup and hold slack, slow corner, 5 % derate"),
    ("flow_slack_fast", "Worst setup and hold slack, fast corner, 5 % derate"),
]


def corner_table(run, rows):
    header = ["Parameter", *run.corners, "Limit", "Unit", "Source"]
    body = [[label, *(run.cell(name, c) for c in run.corners), limit_text(run.spec(name)),
             run.unit(name), run.source(name)] for name, label in rows]
    return table(header, body, right=set(range(1, len(run.corners) + 2)))


def worst_table(run, rows, first="Parameter"):
    header = [first, "Value", "Unit", "Where", "Limit", "Source"]
    body = []
    for name, label in rows:
        value, where = run.worst_cell(name)
        body.append([label, value, run.unit(name), where, limit_text(run.spec(name)), run.source(name)])
    return table(header, body, right={1, 4})


def corners_table(run):
    body = []
    for corner in run.corner_data:
        passives = corner.get("cap", "typical")
        body.append([corner["name"], corner["process"], number(corner["vdd"], 3), str(corner["temp"]), passives])
    return table(["Corner", "Process", "avdd and dvdd (V)", "Temperature (C)", "Passives"], body, right={2, 3})


def conditions_table(run):
    vdd = [c["vdd"] for c in run.corner_data]
    temp = [c["temp"] for c in run.corner_data]
    typical = next(c for c in run.corner_data if c["name"] == "typ")
    rows = [
        ["Analog supply avdd", number(min(vdd), 3), number(typical["vdd"], 3), number(max(vdd), 3), "V"],
        ["Logic supply dvdd", number(min(vdd), 3), number(typical["vdd"], 3), number(max(vdd), 3), "V"],
        ["Temperature", str(min(temp)), str(typical["temp"]), str(max(temp)), "C"],
        ["Tune voltage vtune", "0.2", "", "1.0", "V"],
        ["Reference current into iref", "", "50", "", "uA"],
        ["Clock clk", "", "40", "", "MHz"],
        ["Load on outp and on outn", "", "60", "", "fF"],
    ]
    return table(["Parameter", "Min", "Typ", "Max", "Unit"], rows, right={1, 2, 3})


def tuning_table(run):
    logs = [bench_log(run.folder, bench, "typ") for bench in ("lowband", "highband")]
    if None in logs:
        return f"The per-code ranges at typical are {NOT_RUN}."
    low, high = (read_points(log) for log in logs)
    body = [[str(code), number(low[code][1.0]), number(low[code][0.2]),
             number(high[code][1.0]), number(high[code][0.2])] for code in range(8)]
    return (prose("The range of each code at typical, from the lowband and highband testbenches of the same "
                  "run, is given below in GHz.") + "\n\n"
            + table(["Code", "Low band, 1.0 V", "Low band, 0.2 V", "High band, 1.0 V", "High band, 0.2 V"],
                    body, right={1, 2, 3, 4}))


def tuning_map():
    if (ROOT / "doc" / "tuning_map.png").is_file():
        return ("The Verilog-A model's tuning map over every code and tune voltage at the five corners\n"
                "is shown below (doc/tuning_map.png, `make tuning-map`).\n\n"
                "![Tuning map of the model](tuning_map.png)")
    return ("The Verilog-A model's tuning map over every code and tune voltage at the five corners\n"
            "(doc/tuning_map.png, `make tuning-map`) has not been drawn yet.")


def sequence_table(counts):
    rows = [
        ("en and rst_n high to bias_en", 2),
        ("bias_en to core_en (N_BIAS)", counts["N_BIAS"]),
        ("core_en to ready, low band (N_CORE)", counts["N_CORE"]),
        ("core_en to ready, high band (N_BAND)", counts["N_BAND"]),
        ("en to ready, low band", 2 + counts["N_BIAS"] + counts["N_CORE"]),
        ("en to ready, high band", 2 + counts["N_BIAS"] + counts["N_BAND"]),
        ("band or code change to ready falling", 3),
        ("band change to ready", 3 + counts["N_BAND"]),
        ("code change to ready", 3 + counts["N_CORE"]),
    ]
    body = [[label, str(edges), f"{edges * CLOCK_NS:g}"] for label, edges in rows]
    return table(["Interval", "Rising edges of clk", "Time at 40 MHz (ns)"], body, right={1, 2})


def high_band_wake(run, counts):
    """Sentence on the high band's wake-up: the RTL's count and seqtest's measurement"""
    cycles = 2 + counts["N_BIAS"] + counts["N_BAND"]
    text = (f"In the high band the RTL's count gives {cycles} edges, so ready rises "
            f"{(cycles - 1) * CLOCK_NS:g} to {cycles * CLOCK_NS:g} ns after en. ")
    log = bench_log(run.folder, "seqtest", "typ")
    if log is None:
        return text + f"The seqtest measurement of that wake-up on the model is {NOT_RUN}."
    rise = seqtest_wake_high(log)
    en = seqtest_en_ns()
    return (text + f"The seqtest case wake_high (RTL around the model) measured ready "
            f"{number(rise - en)} ns after en.")


def area(run, gds, readme, coil_spice, turns, width, spacing, keepout):
    box = gds_box(gds)
    if box is not None:
        same = ""
        inputs = run.report.get("inputs", {})
        digests = [v for k, v in inputs.items() if k.endswith("build/layout/core.gds")]
        if digests:
            same = (" The file is the one that the run used." if sha256(gds) == digests[0]
                    else " Its hash differs from the run's input (a GDS records its write time, so any"
                         " rebuild differs), so the size is that of this tree's layout.")
        core_text = (f"The core's bounding box, read from {label(gds)} with KLayout's module, "
                     f"is {box[0]:.1f} um by {box[1]:.1f} um.{same}")
    else:
        box = readme_box(readme)
        core_text = (f"The layout could not be read here (no GDS, or no KLayout module under $PYTHON_EXE), "
                     f"so the core's size is the README's figure, {box[0]:.1f} um by {box[1]:.1f} um.")

    l1, l2 = read_coils(coil_spice)
    total = 2 * (l1 + l2)
    outer = size_coil(total, turns, width, spacing)
    inner = inner_diameter(outer, turns, width, spacing)
    side = outer + 2 * keepout
    macro = (box[0] + side, max(box[1], side))
    assumptions = table(["Assumption", "Value"], [
        ["L1 and L2 per side (cells/coil.spice)", f"{l1 * 1e9:.3g} nH, {l2 * 1e9:.3g} nH"],
        ["Total differential inductance, 2 (L1 + L2)", f"{total * 1e9:.3g} nH"],
        ["Coil", "symmetric octagon, centre tap ct, taps ta and tb"],
        ["Turns", str(turns)],
        ["Trace width (TopMetal2)", f"{width:g} um"],
        ["Spacing", f"{spacing:g} um"],
        ["Formula constants (octagon)", f"K1 = {OCTAGON[0]}, K2 = {OCTAGON[1]}"],
        ["Keep-out around the coil", f"{keepout:g} um"],
    ])
    results = table(["Item", "Width (um)", "Height (um)", "Area (mm2)"], [
        ["Core, drawn", f"{box[0]:.1f}", f"{box[1]:.1f}", f"{box[0] * box[1] / 1e6:.4f}"],
        ["Coil, square of its outer diameter", f"{outer:.1f}", f"{outer:.1f}", f"{outer**2 / 1e6:.4f}"],
        ["Coil with its keep-out", f"{side:.1f}", f"{side:.1f}", f"{side**2 / 1e6:.4f}"],
        ["Macro, core beside the coil", f"{macro[0]:.1f}", f"{macro[1]:.1f}", f"{macro[0] * macro[1] / 1e6:.4f}"],
    ], right={1, 2, 3})
    return {
        "core_size": core_text,
        "coil_assumptions": assumptions,
        "coil_inner": f"{inner:.1f}",
        "coil_outer": f"{outer:.1f}",
        "area_table": results,
    }


def pending_table(run, entries):
    body = []
    for key, reason in entries:
        figure = ""
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            name = key.split(":")[2]
            if name in run.rows:
                value, where = run.worst_cell(name)
                figure = value if value == NOT_RUN or not where else f"{value} {run.unit(name)} at {where}"
        body.append([f"`{key}`", reason, figure])
    return table(["Item", "Reason", "This run"], body)


def prose(text):
    """Text wrapped at 90 columns, never between a number and its unit"""
    glued = re.sub(r"(\d) (?=[a-zA-Z%])", "\\1\u00a0", text)
    return textwrap.fill(glued, 90, break_long_words=False, break_on_hyphens=False).replace("\u00a0", " ")


def fill(template, fields):
    def replace(match):
        key = match.group(1)
        if key not in fields:
            raise DatasheetError(f"template field {{{{{key}}}}} is unknown")
        return str(fields[key])
    return re.sub(r"\{\{(\w+)\}\}", replace, template)


def build(args):
    run = Run(args.report, args.config)
    counts = read_counts(args.rtl)
    fields = {
        "commit": args.commit,
        "verdict": run.report["verdict"],
        "report": str(args.report_label),
        "extraction": prose("The run's inputs include the extracted core netlist (build/extracted/core_merged.spice). "
                            "Its MOS fingers are joined into multi-finger devices (ng), which these figures assume. "
                            "A netlist of the same layout with one device per finger carries more gate fringe "
                            "capacitance in the PDK's models. On such a netlist the low band's highest frequency "
                            "falls short of 2.4835 GHz at typ and at the slow corners, and the high band's falls "
                            "short of 5.825 GHz with ff transistors and wcs passives."
                       if run.extracted else
                       "The run's inputs do not include the extracted core, so its transistor figures are of the schematic."),
        "conditions": conditions_table(run),
        "corners": corners_table(run),
        "electrical": corner_table(run, ELECTRICAL),
        "tuning_map": tuning_map(),
        "tuning_table": tuning_table(run),
        "n_bias": counts["N_BIAS"],
        "n_core": counts["N_CORE"],
        "n_band": counts["N_BAND"],
        "sequence": sequence_table(counts),
        "high_band_wake": prose(high_band_wake(run, counts)),
        "timing": worst_table(run, TIMING),
        "powerdown": worst_table(run, POWERDOWN, first="Condition"),
        "sequencer": worst_table(run, SEQUENCER, first="Check"),
        "stretch": corner_table(run, STRETCH),
        "pushing": pushing_table(run),
        "pending": pending_table(run, read_pending(args.pending)),
    }
    fields.update(area(run, args.gds, args.readme, args.coil, args.turns, args.width, args.spacing, args.keepout))
    fields["core_size"] = prose(fields["core_size"])

    template = Path(args.template)
    first = (f"<!-- Generated by tools/datasheet.py from {args.template_label} and the CI sign-off run of "
             f"commit {args.commit} ({args.report_label}); edit the template, not this file. -->")
    return first + "\n" + fill(template.read_text(), fields)


def label(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_label(path):
    """A run folder as its clone names it, since CI runs in a clone elsewhere"""
    path = Path(path).resolve()
    if not path.is_relative_to(ROOT) and path.parts[-3:-1] == ("build", "signoff"):
        return "/".join(path.parts[-3:])
    return label(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from its template and a sign-off run.")
    parser.add_argument("--commit", required=True, help="commit that the CI run built")
    parser.add_argument("--report", default=ROOT / "build/signoff/cuprix", type=Path)
    parser.add_argument("--template", default=ROOT / "doc/datasheet_template.md", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/datasheet.md", type=Path)
    parser.add_argument("--config", default=ROOT / "signoff/cuprix.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff/pending", type=Path)
    parser.add_argument("--rtl", default=ROOT / "rtl/cuprix_seq.sv", type=Path)
    parser.add_argument("--coil", default=ROOT / "cells/coil.spice", type=Path)
    parser.add_argument("--gds", default=ROOT / "build/layout/core.gds", type=Path)
    parser.add_argument("--readme", default=ROOT / "README.md", type=Path)
    parser.add_argument("--turns", default=4, type=int)
    parser.add_argument("--width", default=10.0, type=float, help="coil trace width, um")
    parser.add_argument("--spacing", default=3.0, type=float, help="coil trace spacing, um")
    parser.add_argument("--keepout", default=50.0, type=float, help="keep-out around the coil, um")
    args = parser.parse_args(argv)
    args.report_label = run_label(args.report)
    args.template_label = label(args.template)

    try:
        text = build(args)
    except (DatasheetError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: wrote {label(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
