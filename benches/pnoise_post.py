# ----------------------------------------------------------------------------
# pnoise_post.py: phase-noise estimate from .noise and the tank's Q
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

from post_common import measure, run

BOLTZMANN = 1.380649e-23
OFFSET = 1e6
T0, T1 = 100e-9, 120e-9          # s, the transient's last 20 ns


def resonance(freq, zmag, zphase):
    """Frequency where the tank's phase crosses zero, its |Z| there (Rp) and Q from the phase slope."""
    falling = np.nonzero((zphase[:-1] > 0) & (zphase[1:] <= 0))[0]
    if len(falling) != 1:
        raise measure.MeasureError(f"pnoise: the tank's phase crosses zero {len(falling)} times "
                                   f"between {freq[0] / 1e9:.3g} and {freq[-1] / 1e9:.3g} GHz, not once")
    k = falling[0]
    f_r = freq[k] + (freq[k + 1] - freq[k]) * zphase[k] / (zphase[k] - zphase[k + 1])
    r_p = float(np.interp(f_r, freq, zmag))
    slope = (zphase[k + 1] - zphase[k]) / (freq[k + 1] - freq[k])
    return f_r, r_p, abs(slope) * f_r / 2


def main():
    folder, _, _ = run()
    kt = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

    w = measure.read_wrdata(folder / "pnoise_tran.txt")
    f0 = measure.frequency(w["time"], w["tank"], T0, T1)
    swing = measure.amplitude(w["time"], w["tank"], T0, T1)

    rppd = measure.read_wrdata(folder / "pnoise_rppd.txt", scale="frequency", min_rows=2)
    rppd_ratio = float(np.mean(rppd["inoise_spectrum"] * rppd["onoise_spectrum"])) / (4 * kt)
    if not 0.5 < rppd_ratio < 2:
        raise measure.MeasureError(f"pnoise: an rppd resistor makes {rppd_ratio:.3g} times 4kT/R of "
                                   "noise, so the kit's poly resistors are not noisy as they must be")

    nz = measure.read_wrdata(folder / "pnoise_noise.txt", scale="frequency", min_rows=2)
    s_i = float(np.interp(f0, nz["frequency"], nz["inoise_spectrum"])) ** 2

    ac = measure.read_wrdata(folder / "pnoise_ac.txt", scale="frequency")
    f_r, r_p, q = resonance(ac["frequency"], ac["zmag"], ac["zphase"])

    # Linear estimate (Leeson's form, the noise factor from .noise): half the noise near the
    # carrier is phase noise, and the tank's impedance at the offset is Rp f0 / (2 Q offset).
    z_offset = r_p * f0 / (2 * q * OFFSET)
    v_rms = swing / math.sqrt(2)
    dbc = 10 * math.log10(s_i * z_offset ** 2 / (2 * v_rms ** 2))
    factor = s_i / (4 * kt / r_p)

    print(f"estimate from .noise at the operating point and the tank's Q; not a periodic noise analysis")
    print(f"review_frequency_ghz = {f0 / 1e9:.6g}")
    print(f"review_swing_v = {swing:.4g}")
    print(f"review_tank_q = {q:.4g}")
    print(f"review_tank_rp_ohm = {r_p:.4g}")
    print(f"review_tank_resonance_ghz = {f_r / 1e9:.5g}")
    print(f"review_noise_factor = {factor:.4g}")
    print(f"review_rppd_noise_ratio = {rppd_ratio:.4g}")
    print(f"dbc_hz = {dbc:.5g}")


if __name__ == "__main__":
    main()
