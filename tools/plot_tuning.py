# ----------------------------------------------------------------------------
# plot_tuning.py: tuning map of a sign-off run
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from cuprix import measure  # noqa: E402

EDGES = {"lowband": (2.11, 2.4835), "highband": (5.15, 5.825)}
T0, T1 = 18e-9, 30e-9  # as benches/band_post.py


def points(folder, bench):
    found = []
    for line in filter(None, (folder / f"{bench}_points.txt").read_text().split("\n")):
        n, code, tune = re.fullmatch(r"point (\d+) code (\d) tune (\S+)", line.strip()).groups()
        w = measure.read_wrdata(folder / f"{bench}_{n}.txt")
        f = measure.frequency(w["time"], w["v(xdut.tp)"] - w["v(xdut.tn)"], T0, T1)
        found.append((int(code), float(tune), f / 1e9))
    return found


def main():
    # Arguments: the run folder (default: that of `signoff run signoff/cuprix.toml`) and the corner
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/cuprix"
    corner = sys.argv[2] if len(sys.argv) > 2 else "typ"
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for ax, bench in zip(axes, ("lowband", "highband")):
        data = points(run / "spec" / bench / corner, bench)
        for code in range(8):
            pts = sorted((tune, f) for c, tune, f in data if c == code)
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label=f"code {code}")
        for edge in EDGES[bench]:
            ax.axhline(edge, color="k", lw=0.8, ls="--")
        ax.set_xlabel("vtune (V)")
        ax.set_ylabel("frequency (GHz)")
        ax.set_title(f"{bench}, {corner}, schematic")
        ax.grid(alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    fig.suptitle("Cuprix tuning map (dashed: the specification's band edges)", fontsize=9)
    fig.tight_layout()
    # The PNG is generated: this script is its source.
    out = ROOT / "docs" / f"tuning_{corner}.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
