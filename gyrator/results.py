# Results tables

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bpf.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# Conditions of a row's bench that its name does not give
CONDITIONS = {"idd_enabled": "no input"}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"at least {row['min']}{unit}"


def inside(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def number(value):
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"


def load(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"results: {path} is missing; run signoff first")
    values = {}
    with open(path) as file:
        for record in csv.DictReader(file):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def pending_rows():
    if not PENDING.exists():
        return set()
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()]
    return {key.split(":")[-1] for key in keys if key.startswith("bpf:spec:")}


def corner_of(where):
    return where.split()[0]


def label(name):
    return f"{name}, {CONDITIONS[name]}" if name in CONDITIONS else name


def tables(run, corners):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    values = load(run)
    pending = pending_rows()
    lines = ["| row | specification | " + " | ".join(corners) + " | status |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    spread = ["| row, 10 samples at tt | specification | least | greatest | status |",
              "|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        samples = "samples" in row
        if not samples:
            found = [(where, value) for where, value in found if corner_of(where) in corners]
        if found:
            met = all(inside(row, value) for _, value in found)
            status = "met" if met else "missed"
        else:
            status = "no figure"
        if row.get("stretch"):
            status += " (stretch)"
        if row["name"] in pending:
            status += ", pending"
        if samples:
            numbers = [value for _, value in found]
            least = number(min(numbers)) if numbers else "-"
            greatest = number(max(numbers)) if numbers else "-"
            spread.append(f"| {label(row['name'])} | {limit_text(row)} | {least} | {greatest} | {status} |")
        else:
            cells = []
            for corner in corners:
                here = [value for where, value in found if corner_of(where) == corner]
                cells.append(number(here[0]) if here else "-")
            lines.append(f"| {label(row['name'])} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines), "\n".join(spread)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the specification's rows against a signoff run")
    parser.add_argument("--run", default="build/signoff/bpf")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    table, spread = tables(args.run, corners)
    print(table)
    if len(corners) > 1 or "tt" in corners:
        has_samples = any(line.split("|")[3].strip() != "-" for line in spread.splitlines()[2:])
        if has_samples:
            print()
            print(spread)
    return 0


if __name__ == "__main__":
    sys.exit(main())
