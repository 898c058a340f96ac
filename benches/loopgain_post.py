# ----------------------------------------------------------------------------
# loopgain_post.py: regulator phase margin, worse band
# ----------------------------------------------------------------------------
import sys

from post_common import measure, run

BANDS = (0, 1)
NODES = ("hg", "xb", "fb", "fb_drive", "vref", "itail")


def operating_point(op, band, vdd):
    hg, xb, fb, fb_drive, vref, itail = (op[f"{node}_b{band}"] for node in NODES)
    if abs(fb - fb_drive) > 1e-6:
        raise measure.MeasureError(f"loopgain band {band}: fb {fb:.6g} V and fb_drive {fb_drive:.6g} V differ, "
                                   "so the inductor does not close the loop at DC")

    # The divider is linear, so the target is the xb at which fb would equal vref.
    target = xb * vref / fb
    print(f"review band {band} operating point (avdd {vdd:g} V): hg {hg:.4f} V, xb {xb:.4f} V, "
          f"fb {fb:.4f} V, vref {vref:.4f} V, fb - vref {(fb - vref) * 1e3:+.1f} mV, "
          f"target {target:.4f} V, itail {itail:.4f} V")
    print(f"review_hg_band{band}_v = {hg:.5g}")
    print(f"review_xb_band{band}_v = {xb:.5g}")
    print(f"review_target_band{band}_v = {target:.5g}")


def margins(folder, band, start, stop):
    freq, gain = measure.read_loop_gain(folder / f"loopgain_ac_{band}.txt", start, stop)
    m = measure.loop_margins(freq, gain, what=f"loopgain band {band}")
    gm = ("none, the phase stays above -180 deg" if m["gain_margin_db"] is None
          else f"{m['gain_margin_db']:.2f} dB at {m['phase180_hz'] / 1e6:.4g} MHz")
    print(f"review band {band} loop: DC gain {m['dc_gain_db']:.2f} dB, crossover {m['crossover_hz'] / 1e6:.4g} MHz "
          f"({m['crossings']} crossing(s) of 0 dB), phase margin {m['phase_margin_deg']:.2f} deg, gain margin {gm}")
    print(f"review_pm_band{band}_deg = {m['phase_margin_deg']:.4g}")
    if m["gain_margin_db"] is not None:
        print(f"review_gm_band{band}_db = {m['gain_margin_db']:.4g}")
    return m


def main():
    folder, vdd, _ = run()
    names = ["ac_start_hz", "ac_stop_hz", "bands"] + [f"{node}_b{band}" for band in BANDS for node in NODES]
    op = measure.read_values(folder / "loopgain_op.txt", names)
    if op["bands"] != len(BANDS):
        raise measure.MeasureError(f"loopgain: {op['bands']:g} bands run, not {len(BANDS)}")

    # Operating points
    for band in BANDS:
        operating_point(op, band, vdd)

    # Loop gain
    # Both bands are read before the verdict, so an open loop in one still shows the other.
    found, failures = {}, []
    for band in BANDS:
        try:
            found[band] = margins(folder, band, op["ac_start_hz"], op["ac_stop_hz"])
        except measure.MeasureError as error:
            print(f"review band {band} loop: no phase margin: {error}")
            failures.append(str(error))
    if failures:
        sys.exit("loopgain: no phase margin, " + "; ".join(failures))

    band, worst = measure.worst_margin(found)
    print(f"review worse band: {band}")
    print(f"phase_margin_deg = {worst['phase_margin_deg']:.5g}")


if __name__ == "__main__":
    main()
