# Crossing-corner and rshunt records

import argparse
import datetime
import hashlib
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS_CONFIG = "benches/crossings.toml"
CROSSINGS_BENCHES = ["cdba", "loops", "lvlshift", "tuning", "ac500", "function", "thd", "wakeup", "testmode"]
CROSSINGS_CORNERS = ["ss_hot", "ff_cold", "ff_cold_hv", "ss_bcs", "ff_wcs"]
LONG_BENCHES = ["wakeup", "thd", "testmode", "function"]
CROSSINGS_DOC = "doc/crossings.md"
RSHUNT_CONFIG = "signoff/bpf.toml"
RSHUNT_BENCH = "ac500"
RSHUNT_CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORDS = "build/records"
SOURCES = ["circuits", "benches", "signoff", "gyrator", "rtl"]

# Wait twice as long as signoff's 30-minute limit on a bench, so that signoff's own time-out is the
# one reported.
TIMEOUT_S = 3600

FIGURE_LIST = re.compile(r"\w+=\S+(, \w+=\S+)*")
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)")


@dataclass
class Run:
    config: str
    bench: str
    corner: str
    folder: Path
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    crash: str = ""
    seconds: float = 0.0
    sources: str = ""

    @property
    def missed(self):
        return [row for row in self.rows if not row[1].startswith("met")]


def parse(run, output, returncode):
    """Fill a run's figures, row verdicts and crash from what signoff sim printed."""
    prefix = f"{run.bench} {run.corner}: "
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(prefix):
            body = line[len(prefix):]
            if FIGURE_LIST.fullmatch(body):
                run.figures.update(FIGURE.findall(body))
            else:
                run.crash = body
        elif match := ROW.match(line):
            run.rows.append(match.groups())

    # Record a run that printed no figure, or failed with every row met, as a crash
    if not run.crash and (not run.figures or (returncode != 0 and not run.missed)):
        run.crash = lines[-1] if lines else f"no output, exit status {returncode}"


def text(stream):
    if isinstance(stream, bytes):
        return stream.decode(errors="replace")
    return stream or ""


def sources_digest():
    """Hash the files that a run reads, to find edits made while the runs were in progress."""
    digest = hashlib.sha256()
    for top in SOURCES:
        for path in sorted((ROOT / top).rglob("*")):
            # Skip the pending list, which no simulation reads
            if path.is_file() and "__pycache__" not in path.parts and path.name != "pending":
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def simulate(config, bench, corner, folder):
    """Run one bench at one corner in its own folder and keep its log beside the folder."""
    run = Run(config, bench, corner, folder, sources=sources_digest())
    command = ["signoff", "sim", "-j", "1", "--out", str(folder), config, bench,
               "--corner", corner, "--samples", "0"]
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
        output, returncode = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired as error:
        output, returncode = text(error.stdout) + text(error.stderr), None
        run.crash = f"timed out after {TIMEOUT_S} s"
    except OSError as error:
        output, returncode = "", None
        run.crash = f"signoff could not start: {error}"
    run.seconds = time.monotonic() - start

    log = ROOT / folder.parent / f"{folder.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + output)
    if not run.crash:
        parse(run, output, returncode)

    # Report progress
    if run.crash:
        state = f"crash: {run.crash}"
    else:
        state = f"{len(run.figures)} figures, {len(run.rows)} rows, {len(run.missed)} missed"
    print(f"{bench} at {corner} ({config}): {state} ({run.seconds:.0f} s)", flush=True)
    return run


def run_all(jobs, tasks):
    """Run (config, bench, corner, folder) tasks, at most jobs at a time, in the order given."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, *task) for task in tasks]
        return [future.result() for future in futures]


def revision():
    """Give the commit checked out, and say whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=ROOT).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        return f"an unknown commit ({error})"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def corner_table(config):
    """Describe the crossing corners as the configuration sets them."""
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / config).read_text())["corner"]}
    rows = []
    for name in CROSSINGS_CORNERS:
        corner = corners[name]
        passives = "/".join(sorted({corner.get(key, "-") for key in ("res", "cap", "hbt")}))
        rows.append([name, corner["process"], f"{corner['temp']} C", f"{corner['vdd']} V",
                     f"{corner['params']['vddl']} V", passives])
    return table(["corner", "process", "temperature", "VDD", "VDDL", "res, cap, hbt"], rows)


def crossings_doc(runs, started, commit, seconds, jobs):
    lines = [f"Generated by `make crossings` from gyrator/crossings.py on {started:%Y-%m-%d} at {commit}.", ""]
    lines += ["# Crossing corners", ""]
    lines += ["The corners of the sign-off configuration pair slow transistors with the cold end of the ranges "
              "and fast ones with the hot end. This record runs each block's shortest bench once at the "
              "crossings that the supply, temperature and passives ranges also allow, with the extracted core and "
              "the other blocks on their schematics. "
              "It runs outside CI, and its misses are not part of the sign-off verdict.", ""]
    lines += corner_table(CROSSINGS_CONFIG) + [""]
    lines += [f"To refresh this page, run `make crossings`. Each run calls `signoff sim {CROSSINGS_CONFIG} "
              f"BENCH --corner CORNER --samples 0`, at most {jobs} at a time, and leaves its log and folder "
              f"under {RECORDS}/crossings. The {len(runs)} runs of this page took {seconds / 60:.0f} minutes.",
              ""]
    versions = list(dict.fromkeys(run.sources for run in runs))
    if len(versions) > 1:
        lines += [f"Warning: the files under {', '.join(SOURCES)} changed while the runs were in progress, "
                  f"so the figures come from {len(versions)} versions of the sources:", ""]
        for number, version in enumerate(versions, 1):
            names = ", ".join(f"{run.bench} at {run.corner}" for run in runs if run.sources == version)
            lines.append(f"{number}. {names}")
        lines.append("")
    lines += ["Note that `--corner` judges every row at the corner given, so rows that the specification "
              "states at the typical corner only are judged here too.", ""]

    # Tabulate each bench
    lines += ["## Figures", ""]
    for bench in CROSSINGS_BENCHES:
        bench_runs = {run.corner: run for run in runs if run.bench == bench}
        names = list(dict.fromkeys(name for run in bench_runs.values() for name in run.figures))
        rows = []
        for name in names:
            rows.append([name] + [("crash" if bench_runs[corner].crash else
                                   bench_runs[corner].figures.get(name, "-")) for corner in CROSSINGS_CORNERS])
        row_names = list(dict.fromkeys(row[0] for run in bench_runs.values() for row in run.rows))
        for name in row_names:
            verdicts = []
            for corner in CROSSINGS_CORNERS:
                found = [re.sub(r" on the .*", "", row[1]) for row in bench_runs[corner].rows if row[0] == name]
                verdicts.append(found[0] if found else "-")
            rows.append([f"row {name}"] + verdicts)
        if not rows:
            rows = [["(no figure)"] + ["crash" if bench_runs[corner].crash else "-" for corner in CROSSINGS_CORNERS]]
        lines += [f"### {bench}", ""] + table(["figure"] + CROSSINGS_CORNERS, rows) + [""]

    # List misses and crashes
    lines += ["## Rows missed", ""]
    missed = [f"- {row[0]} at {run.corner} ({run.bench}): {row[1]}: {row[2]}"
              for run in runs for row in run.missed]
    lines += (missed or ["Every row that was judged was met."]) + [""]
    lines += ["## Runs that failed", ""]
    crashed = [f"- {run.bench} at {run.corner}: {run.crash}" for run in runs if run.crash]
    lines += (crashed or ["Every run finished and printed its figures."]) + [""]
    return "\n".join(lines)


def crossings(jobs):
    started = datetime.datetime.now()
    commit = revision()
    start = time.monotonic()
    print(f"crossings: {len(CROSSINGS_BENCHES)} benches at {len(CROSSINGS_CORNERS)} corners, "
          f"{jobs} at a time", flush=True)

    # Start the long transients first, so that no long run is left alone at the end
    order = sorted(CROSSINGS_BENCHES, key=lambda bench: bench not in LONG_BENCHES)
    tasks = [(CROSSINGS_CONFIG, bench, corner, Path(RECORDS) / "crossings" / f"{bench}.{corner}")
             for bench in order for corner in CROSSINGS_CORNERS]
    runs = run_all(jobs, tasks)
    seconds = time.monotonic() - start

    (ROOT / CROSSINGS_DOC).write_text(crossings_doc(runs, started, commit, seconds, jobs))
    crashes = sum(1 for run in runs if run.crash)
    missed = sum(len(run.missed) for run in runs)
    print(f"crossings: wrote {CROSSINGS_DOC} after {seconds / 60:.1f} minutes, "
          f"{crashes} runs failed, {missed} rows missed", flush=True)
    return 1 if crashes else 0


def without_rshunt(folder):
    """Write a copy of the project's configuration whose spice options lack rshunt."""
    text = (ROOT / RSHUNT_CONFIG).read_text()
    pattern = re.compile(r'^(options\s*=\s*")([^"]*)(")', re.MULTILINE)
    match = pattern.search(text)
    if not match or not re.search(r"\brshunt=\S+", match.group(2)):
        raise SystemExit(f"rshunt: no rshunt option found in {RSHUNT_CONFIG}")
    options = " ".join(option for option in match.group(2).split() if not option.startswith("rshunt="))
    if "reltol=1e-4" not in options.split():
        raise SystemExit(f"rshunt: reltol=1e-4 is missing from the options of {RSHUNT_CONFIG}")
    copy = folder / "bpf_without_rshunt.toml"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text[:match.start(2)] + options + text[match.end(2):])
    return copy.relative_to(ROOT)


def difference(with_value, without_value):
    try:
        return f"{float(with_value) - float(without_value):.4g}"
    except ValueError:
        return "-"


def rshunt(jobs):
    commit = revision()
    folder = ROOT / RECORDS / "rshunt"
    copy = str(without_rshunt(folder))
    print(f"rshunt: {RSHUNT_BENCH} at {', '.join(RSHUNT_CORNERS)} with {RSHUNT_CONFIG} and {copy}", flush=True)
    tasks = []
    for corner in RSHUNT_CORNERS:
        tasks.append((RSHUNT_CONFIG, RSHUNT_BENCH, corner, Path(RECORDS) / "rshunt" / f"with.{corner}"))
        tasks.append((copy, RSHUNT_BENCH, corner, Path(RECORDS) / "rshunt" / f"without.{corner}"))
    runs = run_all(jobs, tasks)

    # Pair the runs by corner
    rows = []
    for corner in RSHUNT_CORNERS:
        with_run, without_run = [run for run in runs if run.corner == corner]
        names = list(dict.fromkeys(list(with_run.figures) + list(without_run.figures)))
        for name in names:
            with_value = "crash" if with_run.crash else with_run.figures.get(name, "-")
            without_value = "crash" if without_run.crash else without_run.figures.get(name, "-")
            rows.append([name, corner, with_value, without_value, difference(with_value, without_value)])
        if not names:
            rows.append(["(no figure)", corner, "crash" if with_run.crash else "-",
                         "crash" if without_run.crash else "-", "-"])

    lines = [f"Generated by `make rshunt` from gyrator/crossings.py on {datetime.date.today()} at {commit}.", ""]
    lines += [f"# Effect of rshunt=1e12 on {RSHUNT_BENCH}", ""]
    lines += ["Figures are compared as signoff sim prints them, to five significant digits.", ""]
    lines += table(["figure", "corner", "with", "without", "difference"], rows) + [""]
    times = [[corner] + [f"{run.seconds:.0f}" for run in runs if run.corner == corner] for corner in RSHUNT_CORNERS]
    lines += table(["corner", "run time with (s)", "run time without (s)"], times) + [""]
    lines += [f"- {run.bench} at {run.corner} ({run.config}): {run.crash}" for run in runs if run.crash]
    text = "\n".join(lines).rstrip() + "\n"
    (ROOT / RECORDS / "rshunt.md").write_text(text)
    print(text, end="")
    print(f"rshunt: wrote {RECORDS}/rshunt.md", flush=True)
    return 1 if any(run.crash for run in runs) else 0


def main():
    parser = argparse.ArgumentParser(description="Crossing-corner and rshunt records")
    parser.add_argument("record", choices=["crossings", "rshunt"])
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once, one core each")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return crossings(args.jobs) if args.record == "crossings" else rshunt(args.jobs)


if __name__ == "__main__":
    sys.exit(main())
