# ----------------------------------------------------------------------------
# pdown_post.py: power-down current over the pin states
# ----------------------------------------------------------------------------
import numpy as np

from post_common import measure, run

PINS = ("v(band)", "v(code2)", "v(code1)", "v(code0)")


def main():
    folder, _, dvdd = run()
    w = measure.read_wrdata(folder / "pdown.txt")
    t = w["time"]
    if np.max(w["v(ready)"]) > dvdd / 2:
        raise measure.MeasureError("pdown: ready rose with en low")
    # States run from one pin edge to the next and are read from the pins' own levels.
    edges = sorted({float(x) for pin in PINS for x in np.concatenate(
        [measure.rising_crossings(t, w[pin], level=dvdd / 2)[0], measure.rising_crossings(t, -w[pin], level=-dvdd / 2)[0]])})
    # Pins that move together (code 1 -> 2 moves two bits) make one state change.
    merged = []
    for edge in edges:
        if not merged or edge - merged[-1] > 5e-9:
            merged.append(edge)
    bounds = [t[0]] + merged + [t[-1]]
    seen, worst = set(), None
    for start, end in zip(bounds, bounds[1:]):
        if end - start < 120e-9:
            raise measure.MeasureError(f"pdown: a state from {start * 1e9:.4g} to {end * 1e9:.4g} ns is too short to settle and measure")
        bits = [measure.average(t, w[pin], end - 100e-9, end) > dvdd / 2 for pin in PINS]
        band, code = int(bits[0]), 4 * bits[1] + 2 * bits[2] + bits[3]
        iavdd = -measure.average(t, w["i(vavdd)"], end - 100e-9, end)
        idvdd = -measure.average(t, w["i(vdvdd)"], end - 100e-9, end)
        print(f"review_band{band}_code{code}: iavdd {iavdd * 1e6:.4g} uA, idvdd {idvdd * 1e6:.4g} uA "
              f"({(end - 100e-9) * 1e9:.0f}-{end * 1e9:.0f} ns)")
        seen.add((band, code))
        worst = iavdd if worst is None else max(worst, iavdd)
    if len(seen) != 16:
        raise measure.MeasureError(f"pdown: {len(seen)} distinct pin states, not 16")
    print(f"iavdd_ua = {worst * 1e6:.6g}")


if __name__ == "__main__":
    main()
