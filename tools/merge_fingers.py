#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py: join a Magic extraction's MOS fingers into devices
# ============================================================================
"""Usage: merge_fingers.py IN.spice OUT.spice"""
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s+(.*)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match[1]) * UNITS[match[2]]


def params(text):
    out = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"unreadable parameter {item!r}")
        key, val = item.split("=", 1)
        out[key.lower()] = val
    return out


# Magic extracts every gate stripe of a multi-finger MOS as a device of its own, so the
# core's 50 transistors come out as about 400 PSP instances and a transient costs about four
# times the schematic's. Fingers in parallel (same model, length, gate and bulk, and the same
# pair of channel nodes in either order) are joined into one device with the summed width,
# ng set to their count, and the summed junction areas and perimeters on the right nodes.
# A device whose four terminals are one net (a layout dummy) is dropped: no voltage lies
# across any of its junctions or its channel, so it carries no current and no charge, and
# each PSP instance costs the same time a step whatever it does.
# Every other line, the wiring capacitors included, is kept as it is.
def merge(lines):
    """The netlist's lines with parallel MOS fingers joined and dummies dropped; the first finger's place is kept."""
    groups, order, out = {}, [], []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's extraction")
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if drain == gate == source == bulk:
            continue
        p = params(rest)
        for key in ("w", "l"):
            if key not in p:
                raise NetlistError(f"{name}: no {key}")
        key = (model, p["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = dict(name=name, d=drain, s=source, g=gate, b=bulk, model=model, l=p["l"],
                               w=0.0, ng=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, extra={})
            order.append(key)
            out.append(key)
        group = groups[key]
        straight = drain == group["d"]
        group["w"] += value(p["w"])
        group["ng"] += int(float(p.get("ng", "1")))
        for mine, theirs in (("ad", "ad"), ("pd", "pd"), ("as_", "as"), ("ps", "ps")):
            node = mine if straight else {"ad": "as_", "pd": "ps", "as_": "ad", "ps": "pd"}[mine]
            group[node] += value(p.get(theirs, "0"))
        for k, v in p.items():
            if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"):
                if group["extra"].setdefault(k, v) != v:
                    raise NetlistError(f"{name}: {k}={v} differs from its parallel fingers")
    text = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in g["extra"].items())
            text.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} "
                        f"w={g['w']:.6g} l={g['l']} ng={g['ng']} ad={g['ad']:.6g} as={g['as_']:.6g} "
                        f"pd={g['pd']:.6g} ps={g['ps']:.6g} {extra}".rstrip())
        else:
            text.append(item)
    return text


def main(src, dst):
    lines = open(src).read().splitlines()
    if not any(MOS.match(line) for line in lines):
        raise NetlistError(f"{src}: no MOS device found")
    merged = merge(lines)
    with open(dst, "w") as f:
        f.write("* fingers joined by tools/merge_fingers.py from " + src + "\n")
        f.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if MOS.match(line))
    after = sum(1 for line in merged if MOS.match(line))
    dummies = sum(1 for line in lines if (m := MOS.match(line)) and len(set(m.groups()[1:5])) == 1)
    print(f"merge_fingers: {before} MOS fingers into {after} devices, {dummies} dummy fingers dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
