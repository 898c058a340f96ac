#!/usr/bin/env python3
# ============================================================================
# results_table.py: README results table from a sign-off report
# ============================================================================
import argparse
import json
import sys
import tomllib
from pathlib import Path


def rows(config):
    """Every [[spec]] of a configuration and its includes, in file order."""
    data = tomllib.loads(Path(config).read_text())
    out = []
    if "include" in data:
        out += rows(data["include"])
    out += data.get("spec", [])
    return out


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    if "max" in spec:
        return f"at most {spec['max']}{unit}"
    return "printed only"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("report")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args()

    report = json.loads(Path(args.report).read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    pending = set()
    for line in Path(args.pending).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            pending.add(line.split()[0].rsplit(":", 1)[-1])

    print("| Row | Limit | Result | Status |")
    print("|---|---|---|---|")
    missing = []
    for spec in rows(args.config):
        item = items.get(spec["name"])
        if item is None:
            # Stretch rows are not judged: the report prints them as notes.
            about = spec.get("about", spec["name"])
            prefix = f"stretch row {spec['name']}, "
            note = next((n[len(prefix):] for n in notes if n.startswith(prefix)), None)
            if note is None:
                missing.append(spec["name"])
                print(f"| {about} ({spec['name']}) | {limit(spec)} | not in the report | not measured |")
                continue
            verdict, _, text = note.partition(": ")
            status = "met (stretch)" if verdict.startswith("met") else "missed (stretch, printed only)"
            print(f"| {about} ({spec['name']}) | {limit(spec)} | {text} | {status} |")
            continue
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if item["text"].startswith("there is no [[bench]]"):
            status = "not built"
        if spec["name"] in pending and item["status"] != "pass":
            status += " (out of reach, pending)" if spec.get("out_of_reach") else " (pending)"
        about = spec.get("about", spec["name"])
        print(f"| {about} ({spec['name']}) | {limit(spec)} | {item['text']} | {status} |")
    if missing:
        print(f"results_table: no item in the report for {', '.join(missing)}", file=sys.stderr)


if __name__ == "__main__":
    main()
