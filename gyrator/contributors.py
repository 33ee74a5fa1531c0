# Mismatch contributors, one device group at a time

import argparse
import datetime
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gyrator import measure
from gyrator.post import ac_response, read_sweep, real_vector
from gyrator.testmode import run_spice, spiceinit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bpf.toml"
RECORDS = ROOT / "build" / "records" / "contributors"
DOC = ROOT / "doc" / "mismatch_contributors.md"
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh",
               "rsil", "cap_cmim"}

# Device groups, each of which keeps the kit's mismatch alone while every other device gets mm_ok=0.
# A group is (label, where). A where entry is (parent block, instance, block) to give that
# one instance of the block its own mismatch, (block, None, None) for every instance of the
# block, or (block, [device names], None) for some devices placed directly in a block.
GROUPS = [
    ("all devices", "all"),
    ("CDBA1 paths (in the core)", [("gyrator_core", "XC1", "cdba")]),
    ("CDBA2 paths", [("bpf", "XC2", "cdba")]),
    ("CDBA3 paths", [("bpf", "XC3", "cdba")]),
    ("every wbuf (w and VW0 buffers)", [("wbuf", None, None)]),
    ("MRC1 and MRC3 (in the core)", [("gyrator_core", "XM1", "mrc"), ("gyrator_core", "XM3", "mrc")]),
    ("MRC2 and MRC4", [("bpf", "XM2", "mrc"), ("bpf", "XM4", "mrc")]),
    ("bias, VCM and VB divider", [("bias", None, None), ("vcmdrv", None, None),
                                  ("bpf", ["XRVT", "XRVB"], None)]),
    ("R, Rz, C and Cs", [("bpf", ["XR", "XRZ", "XCC1", "XCC2", "XCS1", "XCS2"], None)]),
    ("output amplifier", [("outamp", None, None)]),
]

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


# Netlist editing

def without_comment(line):
    """A netlist line without its inline ` $ ` comment."""
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def device_model(line):
    """The kit model of a device line, or None."""
    if not line[:1] in "Xx":
        return None
    for token in without_comment(line).split()[1:]:
        if "=" in token:
            break
        if token in KIT_DEVICES:
            return token
    return None


def instance_block(line):
    """The block a subcircuit instance line calls (last token before the parameters)."""
    tokens = [token for token in without_comment(line).split() if "=" not in token]
    return tokens[-1]


def blocks_of(lines):
    """Line ranges of each .subckt, and the lines outside any."""
    spans, name, start = {}, None, 0
    for k, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            name, start = match.group(1), k
        elif ENDS.match(line) and name:
            spans[name] = (start, k)
            name = None
    return spans


def mismatch_off(line):
    """Mismatch off for one device, placed ahead of any inline comment."""
    line = without_comment(line)
    return line if "mm_ok=" in line else line + " mm_ok=0"


def apply_group(text, where):
    """The netlist with mismatch on only in the group."""
    lines = text.splitlines()
    spans = blocks_of(lines)
    for name in ("bpf",) + tuple(block for block, _, _ in ([] if where == "all" else where)):
        if name not in spans:
            raise SystemExit(f"contributors: block {name} is not in the netlist")
    if where == "all":
        return text

    keep = set()          # (block, line index) of devices that keep their mismatch
    copies = []           # (block, instance, parent) to copy with mismatch on
    for block, which, copy in where:
        first, last = spans[block]
        if which is None:
            keep.update((block, k) for k in range(first, last) if device_model(lines[k]))
        elif isinstance(which, list):
            found = [k for k in range(first, last) if lines[k].split()[:1] and lines[k].split()[0] in which]
            if len(found) != len(which):
                raise SystemExit(f"contributors: not all of {which} are in {block}")
            keep.update((block, k) for k in found)
        else:
            copies.append((block, which, copy))

    out = []
    owner = None
    for k, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match:
            owner = match.group(1)
        if device_model(line) and (owner, k) not in keep:
            line = mismatch_off(line)
        for parent, instance, block in copies:
            if owner == parent and line.split()[:1] == [instance]:
                if instance_block(line) != block:
                    raise SystemExit(f"contributors: {parent}.{instance} does not call {block}")
                line = re.sub(rf"\s{block}(\s|$)", rf" {block}_mm_{instance}\1", line, count=1)
        if ENDS.match(line):
            owner = None
        out.append(line)

    # Append copies of the blocks whose one instance keeps its mismatch
    for parent, instance, block in copies:
        first, last = spans[block]
        body = lines[first:last + 1]
        body[0] = re.sub(rf"^(\.subckt\s+){block}\b", rf"\1{block}_mm_{instance}", body[0], flags=re.I)
        out.extend(body)
    return "\n".join(out) + "\n"


# Decks

def deck(template, where, seed, control, tone):
    text = template
    if tone:
        text, count = re.subn(r"^(Vin src 0 dc \{vdd/2\} ac 1)\s*$", r"\1 sin({vdd/2} 0.1 500k)", text, flags=re.M)
        if count != 1:
            raise SystemExit("contributors: the input source of the ac500 deck has changed")
    text, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise SystemExit("contributors: the deck holds no .option seed line")
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, text, flags=re.M | re.S)
    if count != 1:
        raise SystemExit("contributors: the deck holds no control block")
    return apply_group(text, where)


def control_search():
    search = (ROOT / "benches" / "common" / "vbsearch.inc").read_text()
    search = search.replace(".include center.inc", (ROOT / "benches" / "common" / "center.inc").read_text())
    return ".control\n" + search + "\n.endc"


def control_ac(vb):
    return f""".control
alter vvb dc = {vb}
ac dec 100 100k 3meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(out) v(in)
.endc"""


def control_tone(vb):
    return f""".control
alter vvb dc = {vb}
tran 10n 50u 0 10n
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(out) v(in)
.endc"""


# Runs

def seed_folder(out):
    """Let signoff write the ac500 deck of one mismatch sample on the schematics."""
    seed = out / "signoff"
    subprocess.run(["signoff", "sim", CONFIG, "ac500", "--corner", "tt", "--samples", "2", "--schematic",
                    "-j", "2", "--out", str(seed)], cwd=ROOT, check=True, capture_output=True, text=True)
    folder = seed / "spec" / "ac500" / "tt_sample_1"
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).exists():
            raise SystemExit(f"contributors: signoff wrote no {name} in {folder}")
    return folder


def template_of(folder):
    """The deck with the cells put inline, so that every block can be edited."""
    text = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    text, count = re.subn(r"^\.include cells\.spice$", lambda _: cells, text, flags=re.M)
    if count != 1:
        raise SystemExit("contributors: run.sp does not include cells.spice")

    # Drop repeated definitions, since ngspice keeps the first and ignores the rest
    lines, kept, seen, skipping = text.splitlines(), [], set(), False
    for line in lines:
        match = SUBCKT.match(line)
        if match:
            skipping = match.group(1) in seen
            seen.add(match.group(1))
        if not skipping:
            kept.append(line)
        if ENDS.match(line):
            skipping = False
    return "\n".join(kept) + "\n"


def run_job(job):
    kind, folder, text = job
    started = time.time()
    try:
        run_spice(folder, "run", text)
        if kind == "ac":
            peak = measure.peak_response(*ac_response(str(folder / "ac.txt"), "v(out)", "v(in)"))
            figures = {"q": peak.q, "peak_gain_db": peak.gain_db, "f0_khz": peak.f0 / 1e3}
        else:
            record = read_sweep(str(folder / "tone.txt"), "time")
            figures = {"thd_dbc": measure.thd_dbc(record.scale, real_vector(record, "v(out)"), 500e3, 10)}
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        figures = {"error": str(error)}
    return folder, figures, time.time() - started


def spread(values):
    good = [v for v in values if v is not None]
    if len(good) < 2:
        return float("nan"), float("nan")
    return statistics.mean(good), statistics.stdev(good)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rank device groups by their share of the mismatch spread")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--tone-seeds", type=int, default=6)
    parser.add_argument("-j", "--jobs", type=int, default=6)
    parser.add_argument("--groups", help="row numbers of the groups to run, with commas (default all)")
    parser.add_argument("--doc", default=str(DOC), help="where to write the table")
    args = parser.parse_args(argv)

    out = RECORDS
    started = datetime.datetime.now()
    folder = seed_folder(out)
    template = template_of(folder)

    # Find VB for 500 kHz with no mismatch at all
    base = out / "nominal"
    base.mkdir(parents=True, exist_ok=True)
    spiceinit(base)
    printed = run_spice(base, "run", deck(template, [], 1, control_search(), False))
    vb = float(re.findall(r"^vb500_v = (\S+)", printed, re.M)[-1])

    chosen = range(len(GROUPS)) if not args.groups else [int(k) for k in args.groups.split(",")]
    jobs = []
    for g, (label, where) in enumerate(GROUPS):
        if g not in chosen:
            continue
        for seed in range(1, args.seeds + 1):
            run_folder = out / f"g{g}" / f"ac_{seed}"
            run_folder.mkdir(parents=True, exist_ok=True)
            spiceinit(run_folder)
            jobs.append(("ac", run_folder, deck(template, where, seed, control_ac(vb), False)))
        for seed in range(1, args.tone_seeds + 1):
            run_folder = out / f"g{g}" / f"tone_{seed}"
            run_folder.mkdir(parents=True, exist_ok=True)
            spiceinit(run_folder)
            jobs.append(("tone", run_folder, deck(template, where, seed, control_tone(vb), True)))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = {folder: figures for folder, figures, _ in pool.map(run_job, jobs)}

    rows = []
    for g, (label, _) in enumerate(GROUPS):
        if g not in chosen:
            continue
        found = {key: [] for key in ("q", "peak_gain_db", "f0_khz", "thd_dbc")}
        errors = []
        for folder, figures in results.items():
            if folder.parent.name != f"g{g}":
                continue
            if "error" in figures:
                errors.append(f"{folder.name}: {figures['error']}")
                continue
            for key, value in figures.items():
                found[key].append(value)
        rows.append((label, found, errors))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuits", "benches", "signoff"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Mismatch contributors",
        "",
        "Generated by `make contributors` (gyrator/contributors.py); do not edit by hand.",
        "",
        f"Run of {started:%Y-%m-%d %H:%M} at commit {commit}{' with uncommitted circuit changes' if dirty else ''}, "
        f"schematic netlists, tt, VB fixed at {vb:.5g} V (500 kHz with no mismatch). Each group alone keeps "
        f"the kit's mismatch and every other device has mm_ok=0. Q, peak gain and f0 come from an AC sweep "
        f"over seeds 1 to {args.seeds}, THD from a 200 mVpp tone at 500 kHz over seeds 1 to {args.tone_seeds}. "
        "The seeds draw different values in each group, so the columns compare spreads, not samples. "
        "A sample whose run failed or had no band is left out of its column and listed below the table.",
        "",
        "| device group | sigma Q (%) | Q range | sigma peak gain (dB) | sigma f0 (%) | THD mean (dBc) | THD worst (dBc) | runs (AC / tone) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for label, found, errors in rows:
        q_mean, q_sigma = spread(found["q"])
        _, g_sigma = spread(found["peak_gain_db"])
        f_mean, f_sigma = spread(found["f0_khz"])
        thd_mean, _ = spread(found["thd_dbc"])
        q_range = f"{min(found['q']):.2f} to {max(found['q']):.2f}" if found["q"] else "none"
        thd_worst = f"{max(found['thd_dbc']):.1f}" if found["thd_dbc"] else "none"
        lines.append(f"| {label} | {100 * q_sigma / q_mean:.1f} | {q_range} | {g_sigma:.2f} | "
                     f"{100 * f_sigma / f_mean:.2f} | {thd_mean:.1f} | {thd_worst} | "
                     f"{len(found['q'])} / {len(found['thd_dbc'])} |")
    failed = [(label, errors) for label, _, errors in rows if errors]
    if failed:
        lines += ["", "Runs left out:", ""]
        for label, errors in failed:
            lines += [f"- {label}: {error}" for error in errors]
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
