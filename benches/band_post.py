# -----------------------------------------------------------------------------
# band_post.py: band figures and settling of the 16 points
# -----------------------------------------------------------------------------
import sys

from post_common import measure, run

# A converged reference run holds one point (tools/converged.py)
POINTS = int(sys.argv[2]) if len(sys.argv) > 2 else 16

# Each point is measured over the last two windows of its span. A frequency or
# amplitude that still moves between them fails the run, because the band rows
# would then be read off a transient.
WINDOW = 10e-9


def main(bench):
    folder, vdd, dvdd = run()
    points = measure.read_points(folder / f"{bench}_points.txt", POINTS)
    w = measure.read_wrdata(folder / f"{bench}.txt")
    t, tank, out = w["time"], w["tank"], w["buffer"]

    rows, unsettled = [], []
    for p in points:
        t0, t1 = p["end"] - 2 * WINDOW, p["end"]
        label = f"point{p['n']}_code{p['code']}_tune{int(round(p['tune'] * 10)):02d}"
        if t0 < p["start"]:
            raise measure.MeasureError(f"{bench} {label}: {(t1 - p['start']) * 1e9:.4g} ns is "
                                       f"shorter than the two {WINDOW * 1e9:.4g} ns windows")

        # The buffer must keep the tank's polarity (outp with tp): a swapped pair fails here.
        measure.require_same_polarity(t, tank, out, t0, t1, what=f"{bench} {label}: buffer output against the tank")

        power = measure.supply_power(t, vdd + 0 * t, w["i(vavdd)"], t0, t1) + measure.average(t, -w["i(vdvdd)"] * dvdd, t0, t1)
        tail_ma = measure.average(t, w["tail_drop"], t0, t1) / 0.3 * 1e3
        row = dict(code=p["code"], tune=p["tune"], f_hz=measure.frequency(t, tank, t0, t1),
                   swing_v=measure.amplitude(t, tank, t0, t1), buffer_v=measure.amplitude(t, out, t0, t1),
                   power_w=power)
        change = measure.settling(t, tank, t0, t1)

        # One frequency per point (R13): the periods' spread over the span.
        inside = (t >= t0) & (t <= t1)
        crossings, _ = measure.rising_crossings(t[inside], tank[inside])
        periods = [b - a for a, b in zip(crossings, crossings[1:])]
        spread = (max(periods) - min(periods)) / (sum(periods) / len(periods))

        print(f"{label}: f {row['f_hz'] / 1e9:.4f} GHz, swing {row['swing_v']:.3f} V, "
              f"buffer {row['buffer_v']:.3f} V, power {power * 1e3:.2f} mW, tail {tail_ma:.3f} mA, "
              f"period spread {spread * 100:.2f} %, settling f {change['freq_change_pct']:+.4f} % "
              f"swing {change['amp_change_pct']:+.3f} %")
        if not measure.is_settled(change):
            unsettled.append(f"{label} (f {change['freq_change_pct']:+.4f} %, swing {change['amp_change_pct']:+.3f} %)")
        rows.append(row)

    if unsettled:
        sys.exit(f"{bench}: {len(unsettled)} of {POINTS} points not settled: their frequency or swing still "
                 f"moves between the last two {WINDOW * 1e9:.4g} ns windows by more than "
                 f"{measure.SETTLED_FREQ_PCT} % or {measure.SETTLED_AMP_PCT} %: " + ", ".join(unsettled))

    if POINTS < 16:
        return
    figures = measure.band_figures(rows)
    for name in ("fmin_ghz", "fmax_ghz", "overlap_mhz", "swing_v", "buffer_v", "power_mw"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main(sys.argv[1])          # lowband or highband
