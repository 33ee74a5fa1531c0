# Model bench

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gyrator import measure
from gyrator.measure import MeasureError
from gyrator.post import ac_response
from gyrator.testmode import spiceinit
from model import blocks, decks
from model.decks import DeckError
from model.filter import Resonator

POINTS = 64
TARGETS = [250e3, 500e3, 1e6]
SPAN = (250e3, 1e6)
DATA = "model_blocks"
CURVE = "model_tuning.csv"

# Each whole-filter sweep covers its target f0 times and divided by this
BAND = 3.0


def run(folder, name, text):
    """Run one deck in the bench folder; any ngspice error fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {deck.name}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*Error", line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {deck.name}: {errors[:1] or result.returncode}; see {name}.log")
    return result.stdout


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vb_min, vb_max = float(os.environ["SIGNOFF_VB_MIN"]), float(os.environ["SIGNOFF_VB_MAX"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; signoff sets it for a command bench") from None
    except ValueError as error:
        raise MeasureError(f"unreadable VB range: {error}") from None
    if not vb_min < vb_max:
        raise MeasureError(f"VB range {vb_min} to {vb_max} V is empty")
    return folder, header, netlist, vb_min, vb_max


def simulate_blocks(folder, header, netlist, vb_values):
    """Operating point, then the held-node sweeps over every VB, in two ngspice runs."""
    middle = vb_values[len(vb_values) // 2]
    out = run(folder, "model_op", decks.operating_point_deck(header, netlist, middle))
    found = re.findall(r"^v\(vcm\) = (\S+)", out, re.M)
    if not found:
        raise MeasureError("the operating point printed no v(vcm)")
    vcm = float(found[-1])
    nodes = decks.read_raw_nodes((folder / "model_op.raw").read_text())

    data = folder / DATA
    data.mkdir(exist_ok=True)
    for old in data.glob("*.txt"):
        old.unlink()
    run(folder, "model_blocks", decks.blocks_deck(header, netlist, vb_values, vcm, decks.nodesets(nodes), DATA))
    print(f"model: VCM {vcm:.4f} V, {len(vb_values)} VB points swept", file=sys.stderr, flush=True)

    _, sources = decks.blocks_circuit(header, netlist, "")
    passives = blocks.read_passives(data / "passives.txt", sources)
    points = [blocks.read_point(data, index, vb) for index, vb in enumerate(vb_values)]
    impedances = {node: blocks.read_output_impedance(data / f"z{node}.txt", node) for node in decks.W_TESTS}
    return passives, points, impedances, nodes


def tuning_curve(points, passives):
    responses = [Resonator(point, passives).response() for point in points]
    print(f"model: tuning curve solved at {len(responses)} points", file=sys.stderr, flush=True)
    return responses


def nearest_point(f_target, f0_values):
    """Index of the curve point whose f0 lies nearest the target, which must lie on the curve."""
    f0_values = np.asarray(f0_values)
    if np.any(np.diff(f0_values) >= 0):
        raise MeasureError("the model's f0 does not fall steadily as VB rises")
    if not f0_values[-1] <= f_target <= f0_values[0]:
        raise MeasureError(f"the model's f0 runs from {f0_values[0]:.4g} to {f0_values[-1]:.4g} Hz, "
                           f"so no VB gives {f_target:.4g} Hz")
    return int(np.argmin(np.abs(np.log(f0_values / f_target))))


def linearity_pct(vb_values, f0_values, span=SPAN):
    """Largest distance of f0 from its least-squares line in VB over the span, in % of f0 there."""
    vb_values, f0_values = np.asarray(vb_values, dtype=float), np.asarray(f0_values, dtype=float)
    inside = (f0_values >= span[0]) & (f0_values <= span[1])
    if inside.sum() < 3:
        raise MeasureError(f"only {inside.sum()} model points lie between {span[0]:.4g} and {span[1]:.4g} Hz")
    slope, offset = np.polyfit(vb_values[inside], f0_values[inside], 1)
    deviation = np.abs(f0_values[inside] - (slope * vb_values[inside] + offset)) / f0_values[inside]
    return 100 * float(deviation.max())


def transistor_responses(folder, header, netlist, vb_values, f_targets, nodes):
    """f0, Q and peak gain of the whole filter at each VB, from one ngspice run.

    The held operating point serves as nodesets, because at ss_cold the filter's own operating
    point failed at one VB even after its transient fallback.
    """
    bands = [(f / BAND, f * BAND) for f in f_targets]
    nodesets = decks.nodesets(decks.filter_nodes(nodes))
    run(folder, "model_filter", decks.filter_deck(header, netlist, vb_values, bands, nodesets, "."))
    return [measure.peak_response(*ac_response(str(folder / f"filter_{index}.txt"), "v(out)", "v(in)"))
            for index in range(len(vb_values))]


def error_pct(model_f0, transistor_f0):
    return 100 * abs(model_f0 - transistor_f0) / transistor_f0


def write_curve(path, corner, points, responses, checks):
    """The model's tuning curve, with the whole filter's figures at the points simulated."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vb_v", "model_f0_khz", "model_q", "model_gain_db", "g_a_us", "g1_a_us",
                         "transistor_f0_khz", "transistor_q", "transistor_gain_db"])
        for index, (point, response) in enumerate(zip(points, responses)):
            row = [corner, f"{point.vb:.6g}", f"{response.f0 / 1e3:.6g}", f"{response.q:.6g}",
                   f"{response.gain_db:.6g}", f"{point.g_a[0].real * 1e6:.6g}", f"{point.g1_a[0].real * 1e6:.6g}"]
            transistor = checks.get(index)
            row += [f"{transistor.f0 / 1e3:.6g}", f"{transistor.q:.6g}", f"{transistor.gain_db:.6g}"] if transistor else ["", "", ""]
            writer.writerow(row)


def print_blocks(point, passives, impedances):
    """The block figures at one VB, as the model takes them."""
    low, high = blocks.LOW_INDEX, blocks.HIGH_INDEX
    omega = 2 * math.pi * point.freq[high]
    figures = {
        "cs_pf": passives.cs * 1e12, "c_pf": passives.c * 1e12,
        "r_kohm": passives.r / 1e3, "rz_kohm": passives.rz / 1e3,
        "g_a_us": point.g_a[low].real * 1e6, "g_b_us": point.g_b[low].real * 1e6,
        "g1_a_us": point.g1_a[low].real * 1e6, "g1_b_us": point.g1_b[low].real * 1e6,
    }
    figures |= {f"{name}_g_us": value[low].real * 1e6 for name, value in point.mrc_g.items()}
    figures |= {f"{name}_gs_us": value[low].real * 1e6 for name, value in point.mrc_gs.items()}
    figures |= {f"rin_{name}_ohm": abs(value[low]) for name, value in point.rin.items()}
    figures |= {f"aw{k}": abs(getattr(point, f"aw{k}")[low]) for k in (1, 2, 3)}
    figures |= {f"zw{k}_ohm": abs(impedances[f"w{k}"][1][high]) for k in (1, 2, 3)}
    figures |= {f"gz_{node}_ns": getattr(point, f"y_{node}")[low].real * 1e9 for node in "abc"}
    figures |= {f"c_{node}_ff": getattr(point, f"y_{node}")[high].imag / omega * 1e15 for node in "abc"}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"block figure {name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the filter against its whole-filter AC response")
    parser.add_argument("--record", type=int, default=0,
                        help="compare the whole filter at this many VB points spread over the span, not at the three targets")
    args = parser.parse_args(argv)

    folder, header, netlist, vb_min, vb_max = environment()
    spiceinit(folder)

    # Solve the model over the VB range from its block sweeps
    vb_values = list(np.linspace(vb_min, vb_max, POINTS))
    passives, points, impedances, nodes = simulate_blocks(folder, header, netlist, vb_values)
    responses = tuning_curve(points, passives)
    f0_values = [response.f0 for response in responses]

    # Pick the curve points to check on transistors
    f_targets = list(np.geomspace(*SPAN, args.record)) if args.record else TARGETS
    checks = [nearest_point(f, f0_values) for f in f_targets]
    if len(set(checks)) < len(checks):
        raise MeasureError("two targets fall on the same VB point; ask for fewer")
    vb_checks = [vb_values[k] for k in checks]
    models = [responses[k] for k in checks]
    transistors = transistor_responses(folder, header, netlist, vb_checks, [f0_values[k] for k in checks], nodes)

    # Report each check
    errors = []
    for f_target, vb, model, transistor in zip(f_targets, vb_checks, models, transistors):
        error = error_pct(model.f0, transistor.f0)
        errors.append(error)
        label = f"{f_target / 1e3:.0f}k"
        print(f"vb_{label}_v = {vb:.6g}")
        print(f"model_f0_{label}_khz = {model.f0 / 1e3:.6g}")
        print(f"transistor_f0_{label}_khz = {transistor.f0 / 1e3:.6g}")
        print(f"model_q_{label} = {model.q:.6g}")
        print(f"transistor_q_{label} = {transistor.q:.6g}")
        print(f"model_gain_{label}_db = {model.gain_db:.6g}")
        print(f"transistor_gain_{label}_db = {transistor.gain_db:.6g}")
        print(f"f0_error_{label}_pct = {error:.6g}")

    # Report the block figures near 500 kHz, the curve, and the row figures last
    near_500k = min(range(len(points)), key=lambda k: abs(f0_values[k] - 500e3))
    print_blocks(points[near_500k], passives, impedances)
    write_curve(folder / CURVE, os.environ.get("SIGNOFF_CORNER", ""), points, responses,
                dict(zip(checks, transistors)))
    print(f"f0_linearity_pct = {linearity_pct(vb_values, f0_values):.6g}")
    print(f"f0_error_pct = {measure.worst(errors):.6g}")
    return 0


def cli(argv=None):
    try:
        return main(argv)
    except (MeasureError, DeckError, OSError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(cli())
