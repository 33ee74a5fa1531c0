# Model tuning-curve record

import argparse
import csv
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/model_record.toml"
BENCH = "model_record"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORDS = Path("build/records/model")
CURVE = "model_tuning.csv"
THD = "model_thd.csv"


def read_table(folder, name):
    """Rows of the one file of that name in a run folder, or none if there is not exactly one."""
    found = sorted((ROOT / folder).rglob(name))
    if len(found) != 1:
        return []
    with open(found[0], newline="") as file:
        return list(csv.reader(file))


def simulate(corner):
    """Run the record bench at one corner and return its curve and THD rows, its time and any failure."""
    folder = RECORDS / corner
    command = ["signoff", "sim", "-j", "1", "--out", str(folder), CONFIG, BENCH, "--corner", corner, "--samples", "0"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / RECORDS / f"{corner}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)

    # Take the curve and the THD sweep that the bench wrote in its run folder
    curve, thd = read_table(folder, CURVE), read_table(folder, THD)
    if result.returncode != 0 or not curve or not thd:
        failure = f"exit status {result.returncode}, curve {'found' if curve else 'missing'}, " \
                  f"THD sweep {'found' if thd else 'missing'}; see {RECORDS}/{corner}.log"
        print(f"model record at {corner}: failed ({failure}, {seconds:.0f} s)", flush=True)
        return [], [], seconds, failure
    print(f"model record at {corner}: {len(curve) - 1} points, {len(thd) - 1} tones ({seconds:.0f} s)", flush=True)
    return curve, thd, seconds, ""


def join(path, tables):
    """Tables of the corners under one header."""
    header = next((rows[0] for rows in tables if rows), None)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        if header:
            writer.writerow(header)
        for rows in tables:
            writer.writerows(rows[1:])


def main():
    parser = argparse.ArgumentParser(description="Model against the whole filter over the tuning span")
    parser.add_argument("--jobs", type=int, default=1, help="corners at once, one core each")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to run, comma-separated")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    (ROOT / RECORDS).mkdir(parents=True, exist_ok=True)
    print(f"model record: {BENCH} at {', '.join(corners)}, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(simulate, corners))

    # Join the corners' tables, and list each run with its time and failure
    join(ROOT / RECORDS / CURVE, [curve for curve, _, _, _ in results])
    join(ROOT / RECORDS / THD, [thd for _, thd, _, _ in results])
    with open(ROOT / RECORDS / "runs.csv", "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "seconds", "failure"])
        for corner, (_, _, seconds, failure) in zip(corners, results):
            writer.writerow([corner, f"{seconds:.0f}", failure])

    failures = [corner for corner, (_, _, _, failure) in zip(corners, results) if failure]
    print(f"model record: wrote {RECORDS}/{CURVE}, {RECORDS}/{THD} and {RECORDS}/runs.csv, "
          f"{len(failures)} corners failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
