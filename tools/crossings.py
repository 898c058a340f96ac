#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py: runs the crossing corners, writes doc/crossings.md
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
REPORT_ONLY = False

# ---- Crossings and benches ----
CROSSINGS = {
    "slow_cold":    "ss, 1.08 V, -40 C, wcs passives",
    "fast_hot_low": "ff, 1.08 V, 105 C, bcs passives",
    "ff_wcs_cold":  "ff, 1.32 V, -40 C, wcs passives",
    "ss_bcs_hot":   "ss, 1.08 V, 105 C, bcs passives",
    "ff_wcs_hot":   "ff, 1.32 V, 105 C, wcs passives",
}
# The regulator closes its loop where avdd is high. At a 1.08 V crossing its pass device is a
# switch and the loopgain bench finds no 0 dB crossing, as at the slow corners (the locked
# row's reason): that run shows the operating point, and a second run at the crossing's
# process and temperature with avdd at 1.32 V (as regulator_stability_slow) shows the loop.
LOW_SUPPLY = ("slow_cold", "fast_hot_low", "ss_bcs_hot")
OPEN_LOOP = "the loop is open"
HIGH_AVDD = "vdd=1.32"
JOBS = [(bench, corner, None)
        for bench in ("lowband", "highband", "startup", "stress", "loopgain")
        for corner in CROSSINGS]
JOBS += [("loopgain", corner, HIGH_AVDD) for corner in LOW_SUPPLY]
JOBS += [("pdown", "fast_hot_low", None), ("pdown", "ff_wcs_hot", None), ("clockstop", "ff_wcs_hot", None)]

# Band edges: the margin each crossing keeps against the limit
EDGE_MARGIN_PCT = 1.0


def name(corner, at):
    """A crossing's name in the report: with its avdd where the run sets it."""
    return corner if at is None else f"{corner}_{at.replace('=', '_')}"


def command(bench, corner, at=None):
    return (["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1"]
            + ([] if at is None else ["--at", at]) + ["--out", str(OUT / f"{bench}-{name(corner, at)}")])


def simulate(job):
    bench, corner, at = job
    out = OUT / f"{bench}-{name(corner, at)}"
    log = OUT / f"{bench}-{name(corner, at)}.log"
    timing = OUT / f"{bench}-{name(corner, at)}.seconds"
    if not REPORT_ONLY:
        start = time.monotonic()
        done = subprocess.run(command(bench, corner, at), cwd=ROOT, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        timing.write_text(f"{time.monotonic() - start:.0f}\n")
        print(f"{bench} at {name(corner, at)}: exit {done.returncode}, {timing.read_text().strip()} s", flush=True)
    rows = read_table(out / "spec" / "table.md")
    lines = [line for line in log.read_text().splitlines() if line.strip()] if log.is_file() else []

    # Failures
    # signoff exits non-zero for a missed row too, so only a run with no table or an error line counts as failed.
    problem = None
    for line in lines:
        if "exited with" in line or "error" in line.lower() or "timed out" in line.lower():
            problem = line
            break
    if not rows and not problem:
        problem = lines[-1] if lines else "no output"
    seconds = float(timing.read_text()) if timing.is_file() else float("nan")
    return (bench, name(corner, at)), rows, problem, seconds


def read_table(path):
    """Rows of signoff's own table.md: {about: (limit, value, unit, where, status)}."""
    if not path.is_file():
        return {}
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            about, limit, worst, unit, where, _, _, status = cells
            rows[about] = (limit, worst, unit, where, status)
    return rows


# ---- Regulator operating points ----
OPERATING_POINT = re.compile(r"review band (\d) operating point \(avdd (\S+) V\): hg (\S+) V, xb (\S+) V, "
                             r"fb (\S+) V, vref (\S+) V")
LOOP = re.compile(r"review band (\d) loop: (.*)")


def operating_points(corner):
    """Rows (run, band, avdd, hg, xb, fb, vref, loop) from the loopgain post logs of one crossing."""
    rows = []
    for log in sorted((OUT / f"loopgain-{corner}" / "spec" / "loopgain").glob("*/post.log")):
        text = log.read_text()
        loops = dict(LOOP.findall(text))
        for band, avdd, hg, xb, fb, vref in OPERATING_POINT.findall(text):
            loop = loops.get(band, "not read")
            margin = re.search(r"phase margin (\S+ deg)", loop)
            rows.append((log.parent.name, band, avdd, hg, xb, fb, vref,
                         margin[1] if margin else loop.replace("no phase margin: ", "").replace("|", "/")))
    return rows


# ---- Report ----
def cell(entry):
    limit, worst, unit, where, status = entry
    if not worst:
        return status
    mark = "**missed**" if "miss" in status else status.split(" on ")[0]
    return f"{worst} {unit} ({mark})".replace("  ", " ")


def write(results, commit, dirty, jobs):
    by_bench = {}
    for (bench, corner), rows, problem, seconds in results:
        by_bench.setdefault(bench, {})[corner] = (rows, problem, seconds)

    misses, failures, open_loops = [], [], []
    for (bench, corner), rows, problem, _ in results:
        if problem and bench == "loopgain" and corner in LOW_SUPPLY and OPEN_LOOP in problem:
            open_loops.append(f"- loopgain at {corner} (avdd 1.08 V): {problem}")
        elif problem:
            failures.append(f"- {bench} at {corner}: the run failed ({problem}).")
        for about, entry in rows.items():
            if "miss" in entry[4]:
                misses.append(f"- {bench} at {corner}: {about}, {entry[1]} {entry[2]} against {entry[0]}.")

    text = ["# Cuprix at the corner crossings", "",
            "The shortest bench of each block was run once at the crossings of process, supply,",
            "temperature and passives that the specification's ranges allow, on the extracted core",
            "with the schematic bias cell and buffer and estimated wire loads outside the core.",
            "These runs are outside CI. The figures and verdicts are those",
            "that `signoff sim` printed, against the specification's limits.", "",
            "## 1. Runs", "",
            f"The file was written by `make crossings` (tools/crossings.py, at most {jobs} runs at once) at commit",
            f"{commit}{' with uncommitted changes' if dirty else ''}."
            + (" This copy was rewritten from those runs' outputs by `tools/crossings.py --report`." if REPORT_ONLY else "")
            + " Each run was:", "",
            "    " + " ".join(command("BENCH", "CORNER")).replace(str(ROOT) + "/", ""), "",
            "The crossings are listed in the table below.", "",
            "| Crossing | Process, supply, temperature, passives |", "|---|---|"]
    text += [f"| {name} | {what} |" for name, what in CROSSINGS.items()]
    # Band-edge margins
    margins, short = [], []
    for (bench, corner), rows, _, _ in results:
        for about, (limit, worst, unit, _, _) in rows.items():
            if "reaches" not in about or not worst:
                continue
            bound = float(limit.split()[-1])
            value = float(worst)
            margin = (bound - value) / bound * 100 if limit.startswith("at most") else (value - bound) / bound * 100
            margins.append(f"| {bench} | {corner} | {about} | {worst} {unit} | {margin:+.2f} % |")
            if margin < EDGE_MARGIN_PCT:
                short.append(f"- {bench} at {corner}: {about} keeps {margin:+.2f} % ({worst} {unit} against {bound:g}), "
                             f"below the {EDGE_MARGIN_PCT:g} % margin.")
    misses += short

    text += ["", "## 2. Misses", ""]
    if misses or failures:
        text += ["The rows missed and the runs that failed are listed below.", ""]
        text += misses + failures
    else:
        text += ["No row was missed, every band edge kept its margin and every run completed."]
    if open_loops:
        text += ["", "At the 1.08 V crossings below, the regulator's loop is open, as at the slow corners, where",
                 "the locked row regulator_stability is not held: its pass device is a switch there. The",
                 "loopgain bench says so and gives no figure. The loopgain section shows each such run's",
                 "operating point and the same crossing's loop at avdd 1.32 V.", ""]
        text += open_loops
    text += ["", "Each band edge's margin against its limit, at least "
             f"{EDGE_MARGIN_PCT:g} % at a crossing, is given in the table below.", "",
             "| Bench | Crossing | Row | Figure | Margin |", "|---|---|---|---|---|"] + margins
    for number, (bench, corners) in enumerate(by_bench.items(), start=3):
        names = list(corners)
        abouts = []
        for rows, _, _ in corners.values():
            abouts += [about for about in rows if about not in abouts]
        text += ["", f"## {number}. {bench}", "",
                 f"The table below gives the {bench} bench's rows at each crossing it was run at.", "",
                 "| Row | Limit | " + " | ".join(names) + " |",
                 "|---|---|" + "---|" * len(names)]
        for about in abouts:
            limit = next(rows[about][0] for rows, _, _ in corners.values() if about in rows)
            values = [cell(corners[name][0][about]) if about in corners[name][0] else "not run" for name in names]
            text.append(f"| {about} | {limit} | " + " | ".join(values) + " |")
        failed = [f"{name}: {problem}" for name, (_, problem, _) in corners.items() if problem]
        if failed:
            text += ["", "Failed runs: " + "; ".join(failed) + "."]
        text += ["", "Run time (s, wall clock): " + ", ".join(f"{name} {seconds:.0f}" for name, (_, _, seconds) in corners.items()) + "."]
        if bench == "loopgain":
            rows = [row for name in names for row in operating_points(name)]
            text += ["", "The regulator's operating point and loop in each of its runs are given below (V).", "",
                     "| Run | Band | avdd | hg | xb | fb | vref | Phase margin |", "|---|---|---|---|---|---|---|---|"]
            text += ["| " + " | ".join(row) + " |" for row in rows]
    DOC.parent.mkdir(exist_ok=True)
    DOC.write_text("\n".join(text) + "\n")


def main():
    global REPORT_ONLY
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report", action="store_true", help="rewrite the file from the last runs in build/crossings")
    options = parser.parse_args()
    jobs = min(max(options.jobs, 1), os.cpu_count() or 1)
    REPORT_ONLY = options.report
    OUT.mkdir(parents=True, exist_ok=True)
    stamp = OUT / "commit.txt"
    if REPORT_ONLY:
        commit, dirty = stamp.read_text().split()[0], "dirty" in stamp.read_text()
    else:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                    capture_output=True, text=True).stdout.strip())
        stamp.write_text(f"{commit}{' dirty' if dirty else ''}\n")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(simulate, JOBS))
    write(results, commit, dirty, jobs)
    print(f"wrote {DOC.relative_to(ROOT)}")
    expected = lambda job, problem: job[0] == "loopgain" and job[1] in LOW_SUPPLY and OPEN_LOOP in problem
    return 1 if any(problem and not expected(job, problem) for job, _, problem, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
