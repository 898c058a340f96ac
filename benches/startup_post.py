"""Post script of the startup bench: the tank swing 250-300 ns after the core's release.

Reads startup.txt (ngspice wrdata) in $SIGNOFF_DIR. The release is core_en's rising
crossing of dvdd/2. Prints swing_v (V peak differential, averaged over the window) and, for
review, the time after release at which the tank's envelope first reaches 90 % of it.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from cuprix import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dvdd = float(os.environ.get("SIGNOFF_DVDD", os.environ["SIGNOFF_VDD"]))
    w = measure.read_wrdata(folder / "startup.txt")
    t = w["time"]
    tank = w["v(xdut.tp)"] - w["v(xdut.tn)"]
    release = measure.rising_crossings(t, w["v(core_en)"], level=dvdd / 2)[0][0]
    swing = measure.amplitude(t, tank, release + 250e-9, release + 300e-9, level=0.0)
    print(f"swing_v = {swing:.6g}")
    tm, env = measure.envelope(t, tank, level=0.0)
    reached = tm[(tm > release) & (env >= 0.9 * swing)]
    print(f"review_start_90pct_ns = {(reached[0] - release) * 1e9 if len(reached) else float('nan'):.4g}")
    print(f"review_frequency_ghz = {measure.frequency(t, tank, release + 250e-9, release + 300e-9, level=0.0) / 1e9:.6g}")


if __name__ == "__main__":
    main()
