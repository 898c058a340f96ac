# ----------------------------------------------------------------------------
# tuning_map.py: the VCO model's tuning map at the five corners
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from cuprix import measure  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
BANDS = {"low": (0, (2.11, 2.4835)), "high": (1, (5.15, 5.825))}
TUNE_STEP = 0.02
LEVEL = 1.2             # V: the pins' high level and avdd; the model's frequency does not depend on it


def deck(params, osdi, table):
    lines = ["Cuprix tuning map: the model at every band and code, tune 0 to 1.2 V", f'.include "{params}"',
             f"Vavdd avdd 0 {LEVEL}", f"Ven en 0 {LEVEL}", "Vtune vtune 0 0.6", f"Vhigh high 0 {LEVEL}"]
    saves = []
    for band, (level, _) in BANDS.items():
        for code in range(8):
            name = f"{band}{code}"
            pins = ["high" if (code >> bit) & 1 else "0" for bit in (2, 1, 0)]
            lines += [f"N{name} avdd 0 vtune {'high' if level else '0'} {' '.join(pins)} en en p{name} m{name} vco",
                      f"Rp{name} p{name} 0 1meg", f"Rm{name} m{name} 0 1meg"]
            saves.append(f"@n{name}[freq]")
    lines += [f".save {' '.join(saves)}", ".control", f"pre_osdi {osdi}",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"dc vtune 0 1.2 {TUNE_STEP}", f"wrdata {table} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(params, osdi, work):
    work.mkdir(parents=True, exist_ok=True)
    table = work / "map.txt"
    table.unlink(missing_ok=True)
    (work / "map.sp").write_text(deck(params, osdi, table.name))
    done = subprocess.run(["ngspice", "-b", "map.sp"], cwd=work, capture_output=True, text=True)
    (work / "map.log").write_text(done.stdout + done.stderr)
    log = done.stdout + done.stderr
    if done.returncode != 0 or any(sign in log for sign in ("Error", "error:", "Unable to open")):
        sys.exit(f"tuning_map: ngspice failed on {params} (see {work / 'map.log'})")
    return read_sweep(table)


def read_sweep(path):
    """(tunes, {(band, code): frequencies}) of the sweep's wrdata table."""
    columns = measure.read_wrdata(path, scale="v-sweep")
    found = {}
    for name, values in columns.items():
        if name.startswith("@n"):
            label = name[2:name.index("[")]
            band = "low" if label.startswith("low") else "high"
            found[band, int(label[len(band):])] = values
    if len(found) != 16:
        sys.exit(f"tuning_map: {path} holds {len(found)} curves, not 16")
    return columns["v-sweep"], found


def main():
    parser = argparse.ArgumentParser(description="The VCO model's tuning map at the five corners")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/cuprix/spec/model",
                        help="the model bench's run folders, one a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/tuning_map.png")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build/model/cuprix_vco.osdi")
    args = parser.parse_args()
    if not args.osdi.is_file():
        sys.exit(f"tuning_map: {args.osdi} is missing: run make model")
    missing = [c for c in CORNERS if not (args.runs / c / f"model_{c}.params").is_file()]
    if missing:
        sys.exit(f"tuning_map: no parameter file for {', '.join(missing)} under {args.runs}: run the model bench there")

    maps = {c: sweep((args.runs / c / f"model_{c}.params").resolve(), args.osdi.resolve(),
                     ROOT / "build" / "tuning_map" / c) for c in CORNERS}

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, len(CORNERS), figsize=(3.2 * len(CORNERS), 7), sharex=True, sharey="row")
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for column, corner in enumerate(CORNERS):
        tune, curves = maps[corner]
        for row, (band, (_, (f_lo, f_hi))) in enumerate(BANDS.items()):
            ax = axes[row, column]
            ax.axhspan(f_lo, f_hi, color="0.9", zorder=0)
            for code in range(8):
                ax.plot(tune, curves[band, code] / 1e9, color=colours[code], lw=1.2,
                        label=f"code {code}" if column == 0 and row == 0 else None)
            ax.axvline(0.2, color="0.6", lw=0.6, ls=":")
            ax.axvline(1.0, color="0.6", lw=0.6, ls=":")
            ax.grid(alpha=0.3)
            if row == 0:
                ax.set_title(corner)
            if row == 1:
                ax.set_xlabel("vtune (V)")
            if column == 0:
                ax.set_ylabel(f"{band} band (GHz)")
    figure.legend(loc="lower center", ncol=8, frameon=False)
    figure.suptitle("Cuprix VCO model: frequency against tune at every code (shaded: the band to cover)")
    figure.tight_layout(rect=(0, 0.05, 1, 0.96))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    print(f"tuning map: {args.out}")
    for corner in CORNERS:
        tune, curves = maps[corner]
        inside = (tune >= 0.2 - 1e-9) & (tune <= 1.0 + 1e-9)
        spans = [f"{band} {min(c[inside].min() for (b, _), c in curves.items() if b == band) / 1e9:.4f}-"
                 f"{max(c[inside].max() for (b, _), c in curves.items() if b == band) / 1e9:.4f} GHz"
                 for band in BANDS]
        print(f"{corner}: tune 0.2-1.0 V: " + ", ".join(spans))


if __name__ == "__main__":
    main()
