#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_break.py: bias netlist with the regulator loop cut open
# ----------------------------------------------------------------------------
# A deck cannot cut a net inside a cell, so the loop-gain bench simulates a copy of the
# bias cell's netlist in which the divider's tap is fb_drive and MEA1's gate stays on fb.
# The copy is written from the netlist that every other bench simulates, so the two
# cannot drift apart.
#
#   python3 tools/loop_break.py build/netlist/bias.spice cells/cuprix.spice OUT
import re
import sys
from pathlib import Path

GATE_DEVICE = "xmea1"       # amplifier input, the break point
NET = "fb"                  # net that is cut
DRIVE = "fb_drive"          # divider side of the cut
MOS_GATE = 2                # gate word of "name d g s b model"


def fail(message):
    sys.exit(f"loop_break: {message}")


def block(lines, name, commented):
    """(start, end) line indices of the subckt NAME; xschem writes its header as **.subckt."""
    head = ("**.subckt" if commented else ".subckt").lower()
    tail = ("**.ends" if commented else ".ends").lower()
    start = end = None
    for k, line in enumerate(lines):
        words = line.lower().split()
        if start is None and len(words) > 1 and words[0] == head and words[1] == name:
            start = k
        elif start is not None and words and words[0] == tail:
            end = k
            break
    if start is None or end is None:
        fail(f"no subckt {name} ({head} ... {tail})")
    return start, end


def bias_copy(text):
    lines = text.splitlines()
    start, end = block(lines, "bias", commented=True)
    out, gates = [], 0
    for k in range(start, end + 1):
        line = lines[k]
        words = line.split()
        if k == start:
            line = ".subckt bias_loopgain " + " ".join(words[2:])
            if NET in [w.lower() for w in words[2:]]:
                fail(f"{NET} is a port of bias: the cut would reach outside the cell")
        elif k == end:
            line = ".ends bias_loopgain"
        elif words and not words[0].startswith("*"):
            nets = words[1:]
            if words[0].lower() == GATE_DEVICE:
                if len(words) < 6 or words[MOS_GATE].lower() != NET:
                    fail(f"{GATE_DEVICE}'s gate is not on {NET}: {line}")
                gates += 1
                nets = [(DRIVE if (n.lower() == NET and i + 1 != MOS_GATE) else n) for i, n in enumerate(nets)]
            else:
                nets = [(DRIVE if n.lower() == NET else n) for n in nets]
            line = " ".join([words[0], *nets])
        out.append(line)
    if gates != 1:
        fail(f"{gates} instances {GATE_DEVICE} in bias, not 1")
    drives = sum(line.split()[1:].count(DRIVE) for line in out[1:-1] if not line.startswith("*"))
    if drives == 0:
        fail(f"nothing but {GATE_DEVICE} is on {NET}: no divider to cut from")
    return out


def analog_copy(text):
    lines = text.splitlines()
    start, end = block(lines, "cuprix_analog", commented=False)
    out, placed = [], 0
    for k in range(start, end + 1):
        words = lines[k].split()
        if k == start:
            out.append(".subckt cuprix_analog_loopgain " + " ".join(words[2:]))
        elif k == end:
            out.append(".ends cuprix_analog_loopgain")
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "bias":
            placed += 1
            out.append(" ".join([*words[:-1], "bias_loopgain"]))
        else:
            out.append(lines[k])
    if placed != 1:
        fail(f"{placed} instances of bias in cuprix_analog, not 1")
    return out


def main(bias_path, top_path, out_path):
    bias = bias_copy(Path(bias_path).read_text())
    analog = analog_copy(Path(top_path).read_text())
    header = [f"* Written by tools/loop_break.py from {bias_path} and {top_path}: do not edit.",
              f"* bias_loopgain is bias with the divider's tap on {DRIVE} and {GATE_DEVICE[1:].upper()}'s gate on {NET}."]
    Path(out_path).write_text("\n".join(header + bias + analog) + "\n")
    print(f"loop_break: wrote {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_break.py BIAS_NETLIST TOP_SPICE OUT")
    main(*sys.argv[1:])
