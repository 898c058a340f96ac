# ----------------------------------------------------------------------------
# pushing_post.py: supply pushing from one transient a supply level
# ----------------------------------------------------------------------------
import re

from post_common import measure, run

WINDOW = 10e-9
LEVELS_LOW_HIGH = (1.08, 1.32)


def settled_frequency(t, tank, what):
    """Frequency over the run's last window, after checking that it no longer moves."""
    end = t[-1]
    change = measure.settling(t, tank, end - 2 * WINDOW, end)
    if not measure.is_settled(change):
        raise measure.MeasureError(f"pushing: {what} not settled (f {change['freq_change_pct']:+.4f} % "
                                   f"between the last two {WINDOW * 1e9:.4g} ns windows)")
    return measure.frequency(t, tank, end - WINDOW, end)


def levels(folder):
    """(avdd read from the run, frequency) of each level's transient."""
    listing = (folder / "pushing_levels.txt").read_text().splitlines()
    out = []
    for line in filter(None, map(str.strip, listing)):
        match = re.fullmatch(r"level (\d+) avdd (\S+)", line)
        if not match:
            raise measure.MeasureError(f"pushing_levels.txt: unreadable line {line!r}")
        w = measure.read_wrdata(folder / f"pushing_{match[1]}.txt")
        t, tank, supply = w["time"], w["tank"], w["v(avdd_push)"]
        volts = measure.average(t, supply, t[-1] - WINDOW, t[-1])
        if abs(volts - float(match[2])) > 1e-3:
            raise measure.MeasureError(f"pushing level {match[1]}: avdd reads {volts:.4f} V, not {match[2]} V")
        out.append((volts, settled_frequency(t, tank, f"at {volts:.3f} V")))
    return out


def main():
    folder, vdd, _ = run()
    found = levels(folder)
    if len(found) < 3:
        raise measure.MeasureError(f"pushing: {len(found)} supply levels, not at least 3")
    for volts, freq in found:
        print(f"avdd {volts:.4f} V: {freq / 1e9:.5f} GHz")

    # Across the range
    ends = [next((level for level in found if abs(level[0] - v) < 1e-3), None) for v in LEVELS_LOW_HIGH]
    if None in ends:
        raise measure.MeasureError(f"pushing: no level at {LEVELS_LOW_HIGH[0]} V and {LEVELS_LOW_HIGH[1]} V")
    (low_v, f_low), (high_v, f_high) = ends
    print(f"review_frequency_ghz = {f_low / 1e9:.6g}")
    print(f"mhz_per_v = {abs(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")
    print(f"review_signed_mhz_per_v = {(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")

    # Around the corner's own supply
    near = sorted(found, key=lambda level: abs(level[0] - vdd))[:2]
    (v_a, f_a), (v_b, f_b) = sorted(near)
    if v_b - v_a > 0.07 or v_b - v_a < 0.03:
        raise measure.MeasureError(f"pushing: no two levels 30-70 mV apart around avdd {vdd:g} V")
    print(f"around {vdd:g} V: avdd {v_a:.4f} V {f_a / 1e9:.5f} GHz, {v_b:.4f} V {f_b / 1e9:.5f} GHz")
    print(f"review_local_mhz_per_v = {(f_b - f_a) / (v_b - v_a) / 1e6:.6g}")


if __name__ == "__main__":
    main()
