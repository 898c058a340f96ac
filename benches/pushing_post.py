# ----------------------------------------------------------------------------
# pushing_post.py: supply pushing from the avdd step
# ----------------------------------------------------------------------------
from post_common import measure, run

STEP = 250e-9
WINDOW = 10e-9


def settled_frequency(t, tank, end, what):
    """Frequency over the last window before end, after checking that it no longer moves."""
    change = measure.settling(t, tank, end - 2 * WINDOW, end)
    if not measure.is_settled(change):
        raise measure.MeasureError(f"pushing: {what} not settled (f {change['freq_change_pct']:+.4f} % "
                                   f"between the last two {WINDOW * 1e9:.4g} ns windows)")
    return measure.frequency(t, tank, end - WINDOW, end)


def main():
    folder, _, _ = run()
    w = measure.read_wrdata(folder / "pushing.txt")
    t, tank, supply = w["time"], w["tank"], w["v(avdd_push)"]
    low_v = measure.average(t, supply, STEP - WINDOW, STEP)
    high_v = measure.average(t, supply, t[-1] - WINDOW, t[-1])
    f_low = settled_frequency(t, tank, STEP, "at the low supply")
    f_high = settled_frequency(t, tank, t[-1], "at the high supply")
    print(f"avdd {low_v:.4f} V: {f_low / 1e9:.5f} GHz; avdd {high_v:.4f} V: {f_high / 1e9:.5f} GHz")
    print(f"review_frequency_ghz = {f_low / 1e9:.6g}")
    print(f"mhz_per_v = {abs(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")
    print(f"review_signed_mhz_per_v = {(f_high - f_low) / (high_v - low_v) / 1e6:.6g}")


if __name__ == "__main__":
    main()
