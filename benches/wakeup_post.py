# ----------------------------------------------------------------------------
# wakeup_post.py: wake-up figures of the whole circuit
# ----------------------------------------------------------------------------

import numpy as np

from post_common import measure, run, waveforms

T0, T1 = 600e-9, 700e-9


def settle_after(t, x, edge, end, tol=0.01):
    """Time from edge until x (smoothed over 5 ns) stays within tol of its value at end, in ns."""
    window = 5e-9
    grid = np.arange(edge, end, 0.1e-9)
    xi = np.interp(grid, t, x)
    n = int(window / 0.1e-9)
    smooth = np.convolve(xi, np.ones(n) / n, mode="valid")
    tg = grid[n // 2: n // 2 + len(smooth)]
    final = smooth[-1]
    return (measure.settling_time(tg, smooth, final, tol, tg[0]) - edge) * 1e9


def main():
    folder, vdd, dvdd = run()
    w, t, tank, out = waveforms(folder / "wakeup.txt")
    measure.require_same_polarity(t, tank, out, T0, T1, what="wakeup: buffer output against the tank")
    wake = measure.wake_figures(t, w["v(en)"], w["v(ready)"], out, dvdd / 2, T0, T1)
    print(f"ready_ns = {wake['ready_ns']:.6g}")
    print(f"amp_err_pct = {wake['amp_err_pct']:.6g}")
    print(f"freq_err_pct = {wake['freq_err_pct']:.6g}")
    print(f"vbuf_v = {measure.amplitude(t, out, T0, T1):.6g}")
    # For review.
    bias_edge = measure.rising_crossings(t, w["v(xdut.bias_en)"], level=dvdd / 2)[0][0]
    core_edge = measure.rising_crossings(t, w["v(xdut.core_en)"], level=dvdd / 2)[0][0]
    # The mirror settles between bias_en and core_en (core_en's charge sharing disturbs it after).
    print(f"review_bias_settle_ns = {settle_after(t, w['v(xdut.xana.xbias.vpb)'], bias_edge, core_edge):.4g}")
    tail_drop = w["v(xdut.xana.itail_b)"] - w["v(xdut.xana.itail)"]
    print(f"review_tail_settle_ns = {settle_after(t, tail_drop, core_edge, T1):.4g}")
    # Tail current from the drop over the tail route's 0.3 ohm
    drop = measure.average(t, w["v(xdut.xana.itail_b)"] - w["v(xdut.xana.itail)"], T0, T1)
    print(f"review_tail_ma = {drop / 0.3 * 1e3:.4g}")
    # The stack's headroom (R7): the header's drop and what is left across the PMOS pair,
    # the tail's mirror (its source at itail, its drain at the tank's common mode).
    print(f"review_header_drop_v = {vdd - measure.average(t, w['v(xdut.xana.itail_b)'], T0, T1):.4g}")
    cm = (w["v(xdut.xana.tp)"] + w["v(xdut.xana.tn)"]) / 2
    print(f"review_pair_vsd_v = {measure.average(t, w['v(xdut.xana.itail)'] - cm, T0, T1):.4g}")
    print(f"review_tank_swing_v = {measure.amplitude(t, tank, T0, T1):.4g}")
    print(f"review_frequency_ghz = {measure.frequency(t, out, T0, T1) / 1e9:.6g}")
    print(f"review_iavdd_ma = {-measure.average(t, w['i(vavdd)'], T0, T1) * 1e3:.4g}")


if __name__ == "__main__":
    main()
