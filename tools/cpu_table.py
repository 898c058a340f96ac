#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_table.py: each bench's time in a `signoff run`, from its run folders
# ----------------------------------------------------------------------------
"""Usage: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]

RUN_FOLDER is a configuration's build/signoff/NAME of a finished `signoff run` (several
folders give one column each). A deck's run lasts from the write of its run.sp to the last
write in its folder (ngspice's log or the post's); with CI's eight runs at once on eight
cores that wall time is the run's CPU time to within the machine's sharing. The model bench
prints the CPU of its own simulations, which is taken instead. Prints a Markdown table.
"""
import re
import sys
from pathlib import Path

MODEL_CPU = re.compile(r"^CPU of the simulations: .*; (\d+) s in all", re.M)


def run_seconds(folder):
    """Seconds from a run folder's deck to its last written file."""
    deck = folder / "run.sp"
    if not deck.is_file():
        command = folder / "command.log"
        if not command.is_file():
            raise SystemExit(f"{folder}: neither run.sp nor command.log")
        found = MODEL_CPU.search(command.read_text(errors="replace"))
        if found:
            return float(found[1])
        deck = folder / "command.log.cmd"
    start = deck.stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start


def bench_times(root):
    """{bench: (runs, seconds)} of one signoff run's spec folders."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{root}: no spec folder (is it a finished signoff run?)")
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [p for p in bench.iterdir() if p.is_dir()]
        if runs:
            out[bench.name] = (len(runs), sum(run_seconds(p) for p in runs))
    return out


def main(roots):
    columns = [bench_times(root) for root in roots]
    names = sorted({name for column in columns for name in column},
                   key=lambda n: -max(column.get(n, (0, 0))[1] for column in columns))
    print("| Bench | " + " | ".join(f"Runs, s ({Path(r).name})" for r in roots) + " |")
    print("|---|" + "---:|" * len(roots))
    for name in names:
        cells = [f"{c[name][0]}, {c[name][1]:.0f}" if name in c else "-" for c in columns]
        print(f"| {name} | " + " | ".join(cells) + " |")
    totals = [sum(s for _, s in c.values()) for c in columns]
    print("| all | " + " | ".join(f"{t:.0f}" for t in totals) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
