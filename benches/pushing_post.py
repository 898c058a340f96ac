# ----------------------------------------------------------------------------
# pushing_post.py: supply pushing from the avdd step
# ----------------------------------------------------------------------------
from post_common import measure, run

STEP = 250e-9
HIGH_END = 560e-9
LOCAL_ENDS = (710e-9, 860e-9)
WINDOW = 10e-9


def settled_frequency(t, tank, end, what):
    """Frequency over the last window before end, after checking that it no longer moves."""
    change = measure.settling(t, tank, end - 2 * WINDOW, end)
    if not measure.is_settled(change):
        raise measure.MeasureError(f"pushing: {what} not settled (f {change['freq_change_pct']:+.4f} % "
                                   f"between the last two {WINDOW * 1e9:.4g} ns windows)")
    return measure.frequency(t, tank, end - WINDOW, end)


def main():
    folder, vdd, _ = run()
    w = measure.read_wrdata(folder / "pushing.txt")
    t, tank, supply = w["time"], w["tank"], w["v(avdd_push)"]

    # Across the range
    low_v = measure.average(t, supply, STEP - WINDOW, STEP)
    high_v = measure.average(t, supply, HIGH_END - WINDOW, HIGH_END)
    f_low = settled_frequency(t, tank, STEP, "at the low supply")
    f_high = settled_frequency(t, tank, HIGH_END, "at the high supply")
    print(f"avdd {low_v:.4f} V: {f_low / 1e9:.5f} GHz; avdd {high_v:.4f} V: {f_high / 1e9:.5f} GHz")
    print(f"review_frequency_ghz = {f_low / 1e9:.6g}")
    print(f"mhz_per_v = {abs(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")
    print(f"review_signed_mhz_per_v = {(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")

    # Around the corner's own supply
    levels = [(low_v, f_low), (high_v, f_high)]
    for end in LOCAL_ENDS:
        if t[-1] < end - 1e-12:
            break
        levels.append((measure.average(t, supply, end - WINDOW, end),
                       settled_frequency(t, tank, end, f"at {end * 1e9:.0f} ns")))
    near = sorted(levels, key=lambda level: abs(level[0] - vdd))[:2]
    (v_a, f_a), (v_b, f_b) = sorted(near)
    if len(levels) < 3 or v_b - v_a > 0.07:
        raise measure.MeasureError(f"pushing: no two levels within 70 mV around avdd {vdd:g} V")
    print(f"around {vdd:g} V: avdd {v_a:.4f} V {f_a / 1e9:.5f} GHz, {v_b:.4f} V {f_b / 1e9:.5f} GHz")
    print(f"review_local_mhz_per_v = {(f_b - f_a) / (v_b - v_a) / 1e6:.6g}")

if __name__ == "__main__":
    main()
