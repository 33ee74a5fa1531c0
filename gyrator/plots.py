# Datasheet plots

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gyrator import measure
from gyrator.measure import MeasureError
from gyrator.post import ac_response, read_sweep, real_vector

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (5.2, 3.4)

# Default sources of the plots, by option
SOURCES = {"run": "build/signoff/bpf", "thd": "build/records/model/model_thd.csv",
           "tuning": "build/records/model/model_tuning.csv"}


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=110)
    axis.grid(True, which="both", color="#dddddd", linewidth=0.6)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plots: wrote {path}")


def figures_of(folder):
    """The name = number lines of a run folder's logs."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M):
                try:
                    values[name] = float(value)
                except ValueError:
                    pass
    return values


# Response at 500 kHz

def response(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        path = run / "spec" / "ac500" / corner / "ac500.txt"
        freq, h = ac_response(str(path), "v(out)", "v(in)")
        peak = measure.peak_response(freq, h)
        axis.semilogx(freq / 1e3, 20 * np.log10(np.abs(h)), color=COLOURS[corner],
                      label=f"{corner}, Q = {peak.q:.2f}")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("OUT / IN (dB)")
    axis.set_ylim(-30, 5)
    axis.legend(fontsize=8)
    save(fig, out / "response_500k.png")


# Wake-up envelope

def wakeup(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        record = read_sweep(str(run / "spec" / "wakeup" / corner / "wakeup.txt"), "time")
        t = record.scale
        v = real_vector(record, "v(out)")
        edges = np.arange(t[0], t[-1], 2e-6)
        middle, swing = [], []
        for start in edges[:-1]:
            window = (t >= start) & (t < start + 2e-6)
            if window.sum() > 2:
                middle.append((start + 1e-6) * 1e6)
                swing.append((v[window].max() - v[window].min()) * 1e3)
        axis.plot(middle, swing, color=COLOURS[corner], marker=".", label=corner)
    axis.axvline(2, color="grey", linestyle=":")
    axis.set_ylim(0, 300)
    axis.set_xlabel("time (us), EN rises at 2 us")
    axis.set_ylabel("OUT peak to peak (mV)")
    axis.legend(fontsize=8)
    save(fig, out / "wakeup.png")


# Test-mode code against AC f0

def sample_order(folder):
    """Put tt first, then its samples by number, then the other corners."""
    sample = int(folder.name.split("_sample_")[1]) if "_sample_" in folder.name else 0
    return folder.name.split("_sample")[0] != "tt", "_sample" in folder.name, sample, folder.name


def test_code(run, out):
    fig, axis = figure()
    names, errors, colours = [], [], []
    for folder in sorted((run / "spec" / "testmode").glob("*"), key=sample_order):
        values = figures_of(folder)
        if "f_ac_khz" not in values or "f_code_khz" not in values:
            continue
        names.append(folder.name.replace("tt_sample_", "s"))
        errors.append(100 * (values["f_ac_khz"] - values["f_code_khz"]) / values["f_ac_khz"])
        colours.append(COLOURS.get(folder.name.split("_sample")[0], "grey"))
    if not names:
        raise MeasureError(f"no test-mode figures under {run}")
    axis.bar(range(len(names)), errors, color=colours)
    axis.set_xticks(range(len(names)), names, rotation=60, fontsize=7)
    axis.axhline(5, color="grey", linestyle=":")
    axis.set_ylabel("AC f0 above the code's f0 (%)")
    axis.set_xlabel("corner, and mismatch samples s1 to s10 at tt")
    save(fig, out / "test_code.png")


# THD against amplitude

def thd_sweep(path, out):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    fig, axis = figure()
    for corner in CORNERS:
        here = sorted((float(row["input_mvpp"]), row) for row in rows if row["corner"] == corner)
        spice = [(mvpp, float(row["transistor_thd_dbc"])) for mvpp, row in here if row.get("transistor_thd_dbc")]
        model = [(mvpp, float(row["model_thd_dbc"])) for mvpp, row in here]
        if spice:
            axis.plot(*zip(*spice), color=COLOURS[corner], marker="o", label=f"{corner}, transistors")
        if model:
            axis.plot(*zip(*model), color=COLOURS[corner], linestyle="--", label=f"{corner}, model (HD2, HD3)")
    axis.axhline(-40, color="grey", linestyle=":")
    axis.set_xlabel("input at 500 kHz (mVpp)")
    axis.set_ylabel("THD at OUT (dBc)")
    axis.legend(fontsize=7)
    save(fig, out / "thd_amplitude.png")


# Tuning curve

def tuning(path, out):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    fig, axis = figure()
    for corner in CORNERS:
        model = sorted((float(row["vb_v"]), float(row["model_f0_khz"])) for row in rows if row["corner"] == corner)
        spice = sorted((float(row["vb_v"]), float(row["transistor_f0_khz"])) for row in rows
                       if row["corner"] == corner and row.get("transistor_f0_khz"))
        if model:
            axis.plot(*zip(*model), color=COLOURS[corner], label=f"{corner}, model")
        if spice:
            axis.plot(*zip(*spice), color=COLOURS[corner], marker="o", linestyle="none",
                      label=f"{corner}, transistors")
    axis.set_xlabel("VB (V)")
    axis.set_ylabel("f0 (kHz)")
    axis.set_yscale("log")
    axis.legend(fontsize=7)
    save(fig, out / "tuning.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots")
    for option, default in SOURCES.items():
        parser.add_argument(f"--{option}", type=Path, default=default)
    parser.add_argument("--out", type=Path, default="doc")
    args = parser.parse_args(argv)

    failed = []
    jobs = [("response", response, args.run), ("wakeup", wakeup, args.run), ("test_code", test_code, args.run),
            ("thd_amplitude", thd_sweep, args.thd), ("tuning", tuning, args.tuning)]
    for name, draw, source in jobs:
        try:
            if not source.exists():
                raise MeasureError(f"{source} is missing")
            draw(source, args.out)
        except (MeasureError, OSError, KeyError, ValueError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
