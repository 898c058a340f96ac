# ----------------------------------------------------------------------------
# clockstop_post.py: power-down with the clock stopped
# ----------------------------------------------------------------------------
import numpy as np

from post_common import measure, run


def main():
    folder, _, dvdd = run()
    w = measure.read_wrdata(folder / "clockstop.txt")
    t = w["time"]
    en_falls = measure.rising_crossings(t, -w["v(en)"], level=-dvdd / 2)[0]
    if len(en_falls) != 1:
        raise measure.MeasureError(f"clockstop: en falls {len(en_falls)} times, not once")
    t_en = en_falls[0]
    clock_edges = measure.rising_crossings(t, w["v(clk)"], level=dvdd / 2)[0]
    if np.any(clock_edges > t_en - 40e-9):
        raise measure.MeasureError("clockstop: the clock still runs near en's fall")
    if measure.average(t, w["v(ready)"], t_en - 20e-9, t_en - 5e-9) < dvdd / 2:
        raise measure.MeasureError("clockstop: ready was not high before en fell, so the case shows nothing")
    ready_falls = measure.rising_crossings(t, -w["v(ready)"], level=-dvdd / 2)[0]
    ready_falls = ready_falls[ready_falls > t_en]
    if not len(ready_falls):
        raise measure.MeasureError("clockstop: ready never fell after en with the clock stopped")
    print(f"ready_fall_ns = {(ready_falls[0] - t_en) * 1e9:.6g}")
    # Read 400-500 ns after en fell, once the L2 switch's blocking capacitors have recharged
    # from avdd: the tank's common mode falls when the core stops.
    print(f"iavdd_ua = {-measure.average(t, w['i(vavdd)'], 900e-9, 1000e-9) * 1e6:.6g}")


if __name__ == "__main__":
    main()
