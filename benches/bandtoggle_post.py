# ----------------------------------------------------------------------------
# bandtoggle_post.py: ready and the output after a band change
# ----------------------------------------------------------------------------

from post_common import measure, run, waveforms

T0, T1 = 700e-9, 800e-9


def main():
    folder, vdd, dvdd = run()
    w, t, tank, out = waveforms(folder / "bandtoggle.txt")
    ready = w["v(ready)"]
    measure.require_same_polarity(t, tank, out, T0, T1, what="bandtoggle: buffer output against the tank")
    edges = measure.rising_crossings(t, w["v(band)"], level=dvdd / 2)[0]
    if len(edges) != 1:
        raise measure.MeasureError(f"bandtoggle: band rises {len(edges)} times, not once")
    t_band = edges[0]
    if measure.average(t, ready, t_band - 1e-9, t_band) < dvdd / 2:
        raise measure.MeasureError("bandtoggle: ready is not high when band changes")
    falls = measure.rising_crossings(t, -ready, level=-dvdd / 2)[0]
    falls = falls[falls > t_band]
    if not len(falls):
        raise measure.MeasureError("bandtoggle: ready never falls after the band change")
    rises = measure.rising_crossings(t, ready, level=dvdd / 2)[0]
    rises = rises[rises > falls[0]]
    if not len(rises):
        raise measure.MeasureError("bandtoggle: ready never rises again after the band change")
    print(f"drop_ns = {(falls[0] - t_band) * 1e9:.6g}")
    print(f"ready_ns = {(rises[0] - t_band) * 1e9:.6g}")
    # Errors at ready against the means over 700-800 ns
    errors = measure.errors_at(t, out, rises[0], T0, T1, what="bandtoggle")
    print(f"amp_err_pct = {errors['amp_err_pct']:.6g}")
    print(f"freq_err_pct = {errors['freq_err_pct']:.6g}")
    # For review: the tank's envelope within 1 %, and sa within 5 % of avdd of its settled level (vlo)
    tm, env = measure.envelope(t, tank, level=0.0)
    keep = tm > t_band
    settle = measure.settling_time(tm[keep], env[keep], measure.amplitude(t, tank, T0, T1, level=0.0), 0.01, t_band)
    print(f"review_tank_settle_ns = {(settle - t_band) * 1e9:.4g}")
    sa = w["v(xdut.xana.xcore.sa)"]
    settled = sa[(t >= T0) & (t <= T1)].mean()
    below = measure.rising_crossings(t, -sa, level=-(settled + 0.05 * vdd))[0]
    below = below[below > t_band]
    print(f"review_switch_drain_settle_ns = {(below[0] - t_band) * 1e9 if len(below) else float('nan'):.4g}")
    print(f"review_frequency_ghz = {measure.frequency(t, out, T0, T1, level=0.0) / 1e9:.6g}")


if __name__ == "__main__":
    main()
