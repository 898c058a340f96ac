"""Post script of the lowband and highband benches: the band figures from the 16 points.

Reads <bench>_points.txt and <bench>_N.txt (ngspice wrdata) in $SIGNOFF_DIR, measures each
point over 18-30 ns with cuprix.measure, and prints the figures of the locked rows
(fmin_ghz, fmax_ghz, overlap_mhz, swing_v, buffer_v, power_mw) and, for review, each point
with its tail current (the tail route's drop over its 0.3 ohm nominal metal resistance) and
the spread of its periods (one frequency per point, R13).
Usage: python3 benches/band_post.py lowband|highband
"""
import re
import sys

from post_common import measure, run, waveforms

T0, T1 = 18e-9, 30e-9


def main(bench):
    folder, vdd, dvdd = run()
    listing = (folder / f"{bench}_points.txt").read_text().split("\n")
    points = []
    for line in filter(None, listing):
        match = re.fullmatch(r"point (\d+) code (\d) tune (\S+)", line.strip())
        if not match:
            raise measure.MeasureError(f"{bench}_points.txt: unreadable line {line!r}")
        n, code, tune = int(match[1]), int(match[2]), float(match[3])
        w, t, tank, out = waveforms(folder / f"{bench}_{n}.txt", tank="xdut")
        # The buffer must keep the tank's polarity (outp with tp): a swapped pair fails here.
        measure.require_same_polarity(t, tank, out, T0, T1, what=f"{bench} point {n}: buffer output against the tank")
        # Power from the macro's supply pins: avdd (the supply that carries it) and dvdd.
        power = measure.supply_power(t, vdd + 0 * t, w["i(vavdd)"], T0, T1) + measure.average(t, -w["i(vdvdd)"] * dvdd, T0, T1)
        tail_ma = measure.average(t, w["v(xdut.itail_b)"] - w["v(xdut.itail)"], T0, T1) / 0.3 * 1e3
        point = dict(code=code, tune=tune, f_hz=measure.frequency(t, tank, T0, T1),
                     swing_v=measure.amplitude(t, tank, T0, T1), buffer_v=measure.amplitude(t, out, T0, T1), power_w=power)
        # One frequency per point (R13): the periods' spread over the window.
        crossings, _ = measure.rising_crossings(t[(t >= T0) & (t <= T1)], tank[(t >= T0) & (t <= T1)])
        periods = [b - a for a, b in zip(crossings, crossings[1:])]
        spread = (max(periods) - min(periods)) / (sum(periods) / len(periods))
        print(f"point{n}_code{code}_tune{int(round(tune * 10)):02d}: f {point['f_hz'] / 1e9:.4f} GHz, swing {point['swing_v']:.3f} V, "
              f"buffer {point['buffer_v']:.3f} V, power {power * 1e3:.2f} mW, tail {tail_ma:.3f} mA, period spread {spread * 100:.2f} %")
        points.append(point)
    if len(points) != 16:
        raise measure.MeasureError(f"{bench}: {len(points)} points, not 16")
    figures = measure.band_figures(points)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_mhz", "swing_v", "buffer_v", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])
