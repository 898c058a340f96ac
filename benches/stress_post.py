# ----------------------------------------------------------------------------
# stress_post.py: thin-oxide terminal voltages by device group
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from post_common import measure, run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
TOP = ROOT / "cells" / "cuprix.spice"
NETLIST = str(ROOT / "build" / "netlist" / "{cell}.spice")
CELLS = ("core", "bias", "buffer")
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
WINDOW = 30e-9         # s, the last part of each point that is read
POINTS = 4             # a band's four extremes, one run (benches/stress.sp)
DRIFT_LIMIT_V = 0.01
RATING_V = 1.32

# ---------------------------------------------------------------- device groups

GROUPS = {
    ("core", "xmn1"): "pair_n",
    ("core", "xmn2"): "pair_n",
    ("core", "xmp1"): "pair_p",
    ("core", "xmp2"): "pair_p",
    ("core", "xmsw"): "l2_switch",
    ("core", "xmb0"): "bank_switch",
    ("core", "xmb1"): "bank_switch",
    ("core", "xmb2"): "bank_switch",
    ("core", "xmvp"): "varactor",
    ("core", "xmvn"): "varactor",
}
OTHERS = {"core": "core_logic", "bias": "bias", "buffer": "buffer"}
ORDER = ("pair_n", "pair_p", "l2_switch", "bank_switch", "varactor", "buffer", "bias", "core_logic")


# ---------------------------------------------------------------- netlists

def subckt(path, name):
    """(ports, lines) of one .subckt in a SPICE file; xschem writes its header as **.subckt."""
    lines, ports, inside = [], None, False
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if len(words) > 1 and words[0] in (".subckt", "**.subckt") and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words and words[0] in (".ends", "**.ends"):
            return ports, lines
        elif inside and words and not words[0].startswith("*"):
            lines.append(words)
    raise measure.MeasureError(f"{path}: no subckt {name}")


def instance(path, name, cell):
    """Nets of the instance NAME of CELL in a SPICE file."""
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if words and words[0] == name and words[-1] == cell:
            return words[1:-1]
    raise measure.MeasureError(f"{path}: no instance {name} of {cell}")


def devices():
    """Every thin-oxide MOS of the leaf cells: (cell, name, {terminal: vector or 0.0})."""
    analog_ports, analog_lines = subckt(TOP, "cuprix_analog")
    top = dict(zip(analog_ports, instance(DECK, "xdut", "cuprix_analog")))

    def vector(net):
        if net == "0":
            return 0.0
        return f"v({net})"

    found = []
    for cell in CELLS:
        ports, lines = subckt(NETLIST.format(cell=cell), cell)
        placed = [words for words in analog_lines if words[-1] == cell]
        if len(placed) != 1:
            raise measure.MeasureError(f"{TOP}: {len(placed)} instances of {cell} in cuprix_analog, not 1")
        prefix = placed[0][0]
        outer = dict(zip(ports, placed[0][1:-1]))
        for words in lines:
            if len(words) < 6 or words[5] not in THIN_OXIDE:
                continue
            nets = {}
            for terminal, net in zip(TERMINALS, words[1:5]):
                if net in outer:
                    parent = outer[net]
                    nets[terminal] = vector(top[parent]) if parent in top else vector(f"xdut.{parent}")
                else:
                    nets[terminal] = vector(f"xdut.{prefix}.{net}")
            found.append((cell, words[0], nets))
    if not found:
        raise measure.MeasureError("stress: no thin-oxide device found in the netlists")
    return found


# ---------------------------------------------------------------- figures

def points(folder):
    listing = (folder / "stress_points.txt").read_text().splitlines()
    out = []
    for line in filter(None, map(str.strip, listing)):
        match = re.fullmatch(r"point (\d+) band (\d) code (\d) tune (\S+) from (\S+) to (\S+)", line)
        if not match:
            raise measure.MeasureError(f"stress_points.txt: unreadable line {line!r}")
        out.append((int(match[1]), int(match[2]), int(match[3]), float(match[4]), float(match[6])))
    if len(out) != POINTS:
        raise measure.MeasureError(f"stress_points.txt: {len(out)} points, not {POINTS}")
    return out


def switch_state(cell, name, band, code):
    """'off' or 'on' for the L2 and bank switches at a point, else None."""
    if cell != "core":
        return None
    if name == "xmsw":
        return "off" if band == 0 else "on"
    match = re.fullmatch(r"xmb(\d)", name)
    if match:
        return "off" if (code >> int(match[1])) & 1 else "on"
    return None


def main(vectors_only=False):
    found = devices()
    if vectors_only:
        print(" ".join(sorted({v for _, _, nets in found for v in nets.values() if isinstance(v, str)})))
        return

    folder, _, _ = run()
    states = points(folder)
    worst = {}
    by_state = {}
    drift = {}
    w = measure.read_wrdata(folder / "stress.txt")
    t = w["time"]
    for cell, name, nets in found:
        missing = [v for v in nets.values() if isinstance(v, str) and v not in w]
        if missing:
            raise measure.MeasureError(f"stress.txt: {', '.join(missing)} not saved")
    for n, band, code, tune, end in states:
        t0, t1 = end - WINDOW, end
        half = 0.5 * (t0 + t1)
        where = f"band {band} code {code} tune {tune:.1f}"
        for cell, name, nets in found:
            terminals = {k: (w[v] if isinstance(v, str) else v) for k, v in nets.items()}
            volts, pair = measure.terminal_stress(t, terminals, t0, t1)
            early, _ = measure.terminal_stress(t, terminals, t0, half)
            late, _ = measure.terminal_stress(t, terminals, half, t1)
            group = GROUPS.get((cell, name), OTHERS[cell])
            if group not in worst or volts > worst[group][0]:
                worst[group] = (volts, f"{cell} {name[1:].upper()} {pair}", where)
            drift[group] = max(drift.get(group, 0.0), abs(late - early))
            state = switch_state(cell, name, band, code)
            if state and ((group, state) not in by_state or volts > by_state[group, state][0]):
                by_state[group, state] = (volts, f"{cell} {name[1:].upper()} {pair}", where)

    # Settling
    # The two halves of the window must agree: a drifting node means the run is too short to read.
    for group, volts in drift.items():
        if volts > DRIFT_LIMIT_V:
            raise measure.MeasureError(f"stress: {group} moves {volts * 1e3:.1f} mV between the window's halves (not settled)")

    for group in ORDER:
        volts, device, where = worst[group]
        print(f"{group}_v = {volts:.6g}")
        print(f"review {group}: {volts:.4f} V on {device}, {where}, drift {drift[group] * 1e3:.2f} mV "
              f"({'over' if volts > RATING_V else 'within'} the {RATING_V:g} V rating)")
        for state in ("off", "on"):
            if (group, state) in by_state:
                volts, device, where = by_state[group, state]
                print(f"review {group} {state}: {volts:.4f} V on {device}, {where}")


if __name__ == "__main__":
    main(vectors_only="--vectors" in sys.argv[1:])
