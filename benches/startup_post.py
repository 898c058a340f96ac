# ----------------------------------------------------------------------------
# startup_post.py: tank swing after the core's release
# ----------------------------------------------------------------------------

from post_common import measure, run, waveforms


def main():
    folder, _, dvdd = run()
    w, t, tank, _ = waveforms(folder / "startup.txt", tank="xdut")
    release = measure.rising_crossings(t, w["v(core_en)"], level=dvdd / 2)[0][0]
    # The specification's figure: the swing averaged over 250 to 300 ns after the release
    if t[-1] < release + 300e-9:
        raise measure.MeasureError(f"startup: the run ends {(t[-1] - release) * 1e9:.4g} ns after the release, "
                                   "before the 250-300 ns window")
    swing = measure.amplitude(t, tank, release + 250e-9, release + 300e-9, level=0.0)
    print(f"swing_v = {swing:.6g}")
    # For review
    tm, env = measure.envelope(t, tank, level=0.0)
    reached = tm[(tm > release) & (env >= 0.9 * swing)]
    print(f"review_start_90pct_ns = {(reached[0] - release) * 1e9 if len(reached) else float('nan'):.4g}")
    print(f"review_frequency_ghz = {measure.frequency(t, tank, release + 250e-9, release + 300e-9, level=0.0) / 1e9:.6g}")


if __name__ == "__main__":
    main()
