#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# converged.py: band bench edge points against converged runs
# ----------------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "converged"
POINT = re.compile(r"^(point\d+_code\d_tune\d\d): f ([0-9.]+) GHz, swing ([0-9.]+) V")

# The points that set each band's fmin and fmax: (point, code, tune)
EDGES = [(2, 7, 0.2), (8, 0, 1.0)]


def reference_deck(bench, point, code, tune, step, reltol):
    """The bench's deck held at one point from time zero, at a finer step and tolerance.

    At reltol 1e-5 (and 3e-5) the 16-point run's step collapsed on its code and tune
    edges (lowband, fast_hot, at 355 ns with 100 ps edges and at 520 ns with 1 ns edges),
    so the reference holds the point's code and tune from the start, with no edge, for
    the bench's first-point time, which is sized to settle from rest.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = re.sub(r"^\.include (\S+)$",
                  lambda m: f".include {(ROOT / 'benches' / m.group(1)).resolve()}", text, flags=re.M)
    edits = [(r"step_cap=[0-9.]+[a-z]* tran_reltol=[0-9.e+-]+", f"step_cap={step} tran_reltol={reltol}"),
             (r"^compose codes values( \d)+$", f"compose codes values {code}"),
             (r"^compose tunes values( [0-9.]+)+$", f"compose tunes values {tune}"),
             (r"^while k lt 16$", "while k lt 1")]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            sys.exit(f"{bench}.sp: expected one line matching {pattern!r}, found {count}")
    deck = OUT / f"{bench}_p{point}.sp"
    deck.write_text(text)
    return deck


def config(benches, step, reltol):
    lines = ['include = "signoff/cuprix.toml"', ""]
    for bench in benches:
        for point, code, tune in EDGES:
            deck = reference_deck(bench, point, code, tune, step, reltol).relative_to(ROOT)
            lines += ["[[bench]]", f'name = "{bench}_p{point}"', f'deck = "{deck}"',
                      f'post = "python3 benches/band_post.py {bench} 1"', "minutes = 300", ""]
    path = OUT / "converged.toml"
    path.write_text("\n".join(lines))
    return path


def simulate(job):
    conf, name, corner = job
    log = OUT / f"{name}-{corner}.log"
    done = subprocess.run(["signoff", "sim", str(conf.relative_to(ROOT)), name, "--corner", corner,
                           "--samples", "0", "-j", "1", "--out", str(OUT / f"{name}-{corner}")],
                          cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return log


def read(log, count):
    """{label: (f GHz, swing V)} from a run's post log; exits unless count points were read."""
    post = next(log.parent.glob(f"{log.stem}/spec/*/*/post.log"), None)
    if post is None:
        sys.exit(f"{log}: the run has no post log")
    points = {}
    for line in post.read_text().splitlines():
        m = POINT.match(line.strip())
        if m:
            points[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    if len(points) != count:
        sys.exit(f"{post}: {len(points)} points read, not {count}")
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=["lowband", "highband"], required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--step", default="1p")
    parser.add_argument("--reltol", default="1e-5")
    parser.add_argument("--report-only", action="store_true")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)

    conf = config(args.bench, args.step, args.reltol)
    jobs = []
    for bench in args.bench:
        jobs.append((ROOT / "signoff" / "cuprix.toml", bench, args.corner))
        jobs += [(conf, f"{bench}_p{point}", args.corner) for point, _, _ in EDGES]
    if not args.report_only:
        with ThreadPoolExecutor(len(jobs)) as pool:
            list(pool.map(simulate, jobs))

    # Report
    lines = [f"Band benches at {args.corner}: edge points against the same deck held at each point, "
             f"{args.step} step cap, reltol {args.reltol}", "",
             "| Bench | Point | Bench GHz | Reference GHz | Error % | Swing error % |", "|---|---|---|---|---|---|"]
    for bench in args.bench:
        points = read(OUT / f"{bench}-{args.corner}.log", 16)
        for point, code, tune in EDGES:
            label = f"point{point}_code{code}_tune{int(round(tune * 10)):02d}"
            f, swing = points[label]
            (f_ref, swing_ref), = read(OUT / f"{bench}_p{point}-{args.corner}.log", 1).values()
            lines.append(f"| {bench} | {label} | {f:.4f} | {f_ref:.4f} | {(f / f_ref - 1) * 100:+.3f} | "
                         f"{(swing / swing_ref - 1) * 100:+.2f} |")
    (OUT / f"report-{args.corner}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
