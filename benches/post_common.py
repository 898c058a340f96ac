# ----------------------------------------------------------------------------
# post_common.py: run folder, supplies and waveforms for post scripts
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from cuprix import measure  # noqa: E402,F401  (the post scripts take measure from here)


def run():
    """(folder, vdd, dvdd) of the run that signoff is posting: $SIGNOFF_DIR and the corner's supplies."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    return Path(os.environ.get("SIGNOFF_DIR", ".")), vdd, float(os.environ.get("SIGNOFF_DVDD", vdd))


def waveforms(path, tank="xdut.xana"):
    """(columns, time, tank tp-tn, buffer outp-outn) of a wrdata file; tank is the instance path of the tank's nets."""
    w = measure.read_wrdata(path)
    return w, w["time"], w[f"v({tank}.tp)"] - w[f"v({tank}.tn)"], w["v(outp)"] - w["v(outn)"]
