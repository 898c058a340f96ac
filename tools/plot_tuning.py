#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py: tuning range per code over the corners
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EDGES = {"lowband": (2.11, 2.4835), "highband": (5.15, 5.825)}
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
POINT = re.compile(r"point\d+_code(\d)_tune(\S+): f (\S+) GHz")


def points(log):
    """code -> {tune: GHz} from a band bench's post log"""
    found = {}
    for line in log.read_text().splitlines():
        match = POINT.match(line)
        if match:
            code, tune, f = match.groups()
            found.setdefault(int(code), {})[int(tune) / 10] = float(f)
    if len(found) != 8 or any(len(v) != 2 for v in found.values()):
        sys.exit(f"plot_tuning: {log} does not hold 16 points")
    return found


def main():
    # Arguments: the run folder of `signoff run signoff/cuprix.toml` and the PNG to write
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, bench in zip(axes, ("lowband", "highband")):
        for k, corner in enumerate(CORNERS):
            data = points(run / "spec" / bench / corner / "post.log")
            x = [code + (k - 2) * 0.12 for code in range(8)]
            low = [min(data[c].values()) for c in range(8)]
            high = [max(data[c].values()) for c in range(8)]
            ax.vlines(x, low, high, color=f"C{k}", lw=2, label=corner)
        for edge in EDGES[bench]:
            ax.axhline(edge, color="k", lw=0.8, ls="--")
        ax.set_title(bench)
        ax.set_xlabel("code (each bar: tune 1.0 to 0.2 V)")
        ax.set_xticks(range(8))
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[1].legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
