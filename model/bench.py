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
from gyrator.post import ac_response, read_sweep, real_vector
from gyrator.testmode import spiceinit
from model import blocks, decks, distortion, noise
from model.decks import DeckError
from model.filter import NoResonance, Resonator

POINTS = 64
TARGETS = [250e3, 500e3, 1e6]
SPAN = (250e3, 1e6)
DATA = "model_blocks"
CURVE = "model_tuning.csv"
THD = "model_thd.csv"

# Each whole-filter sweep covers its target f0 times and divided by this
BAND = 3.0

# The point at which noise and THD are taken, and the THD sweep's input tones, peak at IN in V
POINT = "500k"
F_POINT = 500e3
AMPLITUDES = [0.025, 0.05, 0.1, 0.2]
ROW_AMPLITUDE = 0.1

# Periods of the whole filter's tone that its THD is taken over, the last of the run
TONE_PERIODS = 10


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


def simulate_blocks(folder, header, netlist, vb_values, record=False):
    """Operating point, then the held-node sweeps over every VB, with noise and DC sweeps for the
    record, in two ngspice runs."""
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
    run(folder, "model_blocks", decks.blocks_deck(header, netlist, vb_values, vcm, decks.nodesets(nodes), DATA, record))
    print(f"model: VCM {vcm:.4f} V, {len(vb_values)} VB points swept", file=sys.stderr, flush=True)

    _, sources = decks.blocks_circuit(header, netlist, "")
    passives = blocks.read_passives(data / "passives.txt", sources)
    points = [blocks.read_point(data, index, vb) for index, vb in enumerate(vb_values)]
    impedances = {node: blocks.read_output_impedance(data / f"z{node}.txt", node) for node in decks.W_TESTS}
    return passives, points, impedances, nodes, vcm


def model_vb(f_target, vb_values, f0_values):
    """VB at which the model's f0 meets the target, linear between curve points."""
    check_on_curve(f_target, f0_values)
    return float(np.interp(f_target, f0_values[::-1], vb_values[::-1]))


def simulate_point(folder, header, netlist, vb, vcm, nodes):
    """Held-node sweeps, noise and DC sweeps at one VB, in one ngspice run."""
    run(folder, "model_point", decks.point_deck(header, netlist, vb, vcm, decks.nodesets(nodes), DATA, POINT))
    data = folder / DATA
    point = blocks.read_point(data, POINT, vb)
    sources = noise.read_sources(data, POINT, vb)
    nonlinearity = distortion.read_nonlinearity(data, POINT, vb, vcm)
    distortion.check_slopes(nonlinearity, point)
    return point, sources, nonlinearity


def curve_record(folder, points, passives, responses, kelvin, vcm):
    """The model's output noise over each curve point's half-power band in V, and its THD in dBc
    for the row's tone at that point's f0."""
    noises, thds = [], []
    for index, (point, response) in enumerate(zip(points, responses)):
        resonator = Resonator(point, passives)
        sources = noise.read_sources(folder / DATA, index, point.vb)
        noises.append(noise.band_noise(resonator, sources, kelvin, response.f_lo, response.f_hi))
        nonlinearity = distortion.read_nonlinearity(folder / DATA, index, point.vb, vcm)
        distortion.check_slopes(nonlinearity, point)
        thds.append(distortion.harmonics(resonator, nonlinearity, response.f0, ROW_AMPLITUDE).thd_dbc)
    print(f"model: output noise and THD solved at {len(noises)} points", file=sys.stderr, flush=True)
    return noises, thds


def tuning_curve(points, passives):
    """The model's response at each VB point, up to the first point where it has none.

    A point has none where a gyration conductance is not positive or the peak leaves the search
    band. Such points may only end the curve, at the top of the VB range where g is smallest, so
    one that lies between resonant points fails the bench.
    """
    responses, reasons = [], []
    for point in points:
        if not blocks.gyrating(point):
            responses.append(None)
            reasons.append(f"a gyration conductance at VB = {point.vb:.4g} V is not positive")
            continue
        try:
            responses.append(Resonator(point, passives).response())
        except NoResonance as error:
            responses.append(None)
            reasons.append(str(error))
    live = next((k for k, response in enumerate(responses) if response is None), len(responses))
    if all(response is None for response in responses):
        raise MeasureError(f"the model resonates at no VB point: {reasons[0]}")
    if any(response is not None for response in responses[live:]):
        raise MeasureError(f"the model has no resonance below a resonant VB point: {reasons[0]}")
    for reason in reasons:
        print(f"model: {reason}", file=sys.stderr, flush=True)
    print(f"model: tuning curve solved at {live} points, with no resonance at the {len(points) - live} "
          f"highest", file=sys.stderr, flush=True)
    return responses[:live]


def check_on_curve(f_target, f0_values):
    """Fail unless f0 falls steadily with VB and passes through the target."""
    f0_values = np.asarray(f0_values)
    if np.any(np.diff(f0_values) >= 0):
        raise MeasureError("the model's f0 does not fall steadily as VB rises")
    if not f0_values[-1] <= f_target <= f0_values[0]:
        raise MeasureError(f"the model's f0 runs from {f0_values[0]:.4g} to {f0_values[-1]:.4g} Hz, "
                           f"so no VB gives {f_target:.4g} Hz")


def nearest_point(f_target, f0_values):
    """Index of the curve point whose f0 lies nearest the target, which must lie on the curve."""
    check_on_curve(f_target, f0_values)
    f0_values = np.asarray(f0_values)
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


def transistor_responses(folder, header, netlist, vb_values, f_targets, nodes, with_noise=False):
    """f0, Q and peak gain of the whole filter at each VB, and its output noise over the half-power
    band if asked, from one ngspice run.

    The held operating point serves as nodesets, because at ss_cold the filter's own operating
    point failed at one VB even after its transient fallback.
    """
    bands = [(f / BAND, f * BAND) for f in f_targets]
    nodesets = decks.nodesets(decks.filter_nodes(nodes))
    run(folder, "model_filter", decks.filter_deck(header, netlist, vb_values, bands, nodesets, ".", with_noise))
    peaks = [measure.peak_response(*ac_response(str(folder / f"filter_{index}.txt"), "v(out)", "v(in)"))
             for index in range(len(vb_values))]
    if not with_noise:
        return peaks, [None] * len(peaks)
    noises = []
    for index, peak in enumerate(peaks):
        freq, density = noise.read_spectrum(folder / f"filter_noise_{index}.txt")
        noises.append(noise.spectrum_noise(freq, density, peak.f_lo, peak.f_hi))
    return peaks, noises


def transistor_thd(folder, header, netlist, tones, nodes):
    """THD of the whole filter in dBc for each tone given as VB, frequency and peak at IN, one ngspice run each."""
    nodesets = decks.nodesets(decks.filter_nodes(nodes))
    values = []
    for index, (vb, f, peak) in enumerate(tones):
        path = folder / f"tone_{index}.txt"
        run(folder, f"model_tone_{index}", decks.tone_deck(header, netlist, vb, f, peak, nodesets, path.name))
        record = read_sweep(str(path), "time")
        values.append(measure.thd_dbc(record.scale, real_vector(record, "v(out)"), f, TONE_PERIODS))
    return values


def error_pct(model_f0, transistor_f0):
    return 100 * abs(model_f0 - transistor_f0) / transistor_f0


def cell(value, scale=1.0):
    return f"{value * scale:.6g}" if value is not None else ""


def write_curve(path, corner, points, responses, curve, checks):
    """The model's tuning curve, with the whole filter's figures at the points simulated.

    responses and curve cover the resonant points, which come first, and the points beyond them
    get their block figures alone. curve holds the model's noise and THD at each resonant point,
    or None for each, and checks maps a point's index to the whole filter's response, noise and
    THD there.
    """
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "vb_v", "model_f0_khz", "model_q", "model_gain_db", "g_a_us", "g1_a_us",
                         "model_noise_uvrms", "model_thd_dbc", "transistor_f0_khz", "transistor_q",
                         "transistor_gain_db", "transistor_noise_uvrms", "transistor_thd_dbc"])
        for index, point in enumerate(points):
            response = responses[index] if index < len(responses) else None
            model_noise, model_thd = curve[index] if index < len(curve) else (None, None)
            row = [corner, f"{point.vb:.6g}"]
            row += [f"{response.f0 / 1e3:.6g}", f"{response.q:.6g}", f"{response.gain_db:.6g}"] if response else ["", "", ""]
            row += [f"{point.g_a[0].real * 1e6:.6g}", f"{point.g1_a[0].real * 1e6:.6g}", cell(model_noise, 1e6), cell(model_thd)]
            transistor, transistor_noise, transistor_thd = checks.get(index, (None, None, None))
            row += [f"{transistor.f0 / 1e3:.6g}", f"{transistor.q:.6g}", f"{transistor.gain_db:.6g}"] if transistor else ["", "", ""]
            row += [cell(transistor_noise, 1e6), cell(transistor_thd)]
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


def point_report(point, passives, sources, nonlinearity, kelvin):
    """Output noise over the half-power band and THD against input amplitude at the 500 kHz VB."""
    resonator = Resonator(point, passives)
    response = resonator.response()
    output_noise = noise.band_noise(resonator, sources, kelvin, response.f_lo, response.f_hi)
    print(f"vb_500k_model_v = {point.vb:.6g}")
    print(f"f0_500k_model_khz = {response.f0 / 1e3:.6g}")
    print(f"noise_f_lo_model_khz = {response.f_lo / 1e3:.6g}")
    print(f"noise_f_hi_model_khz = {response.f_hi / 1e3:.6g}")
    for part in noise.PARTS:
        share = noise.band_noise(resonator, sources, kelvin, response.f_lo, response.f_hi, part=part)
        print(f"noise_{part}_uvrms_model = {share * 1e6:.6g}")
    print(f"noise_uvrms_model = {output_noise * 1e6:.6g}")

    # Print the gyration paths' coefficients relative to their slopes
    for into, against in ["ca", "cb", "ac", "bc"]:
        k, j = "abc".index(into), "abc".index(against)
        linear = nonlinearity.linear[k, j]
        print(f"k2_{into}{against}_per_v = {nonlinearity.quadratic[k, j] / linear:.6g}")
        print(f"k3_{into}{against}_per_v2 = {nonlinearity.cubic[k, j] / linear:.6g}")

    # Sweep the tone at IN
    rows = []
    for amplitude in AMPLITUDES:
        tone = distortion.harmonics(resonator, nonlinearity, F_POINT, amplitude)
        rows.append([f"{2e3 * amplitude:.6g}", f"{tone.dbc('hd2'):.6g}", f"{tone.dbc('hd3'):.6g}", f"{tone.thd_dbc:.6g}"])
        print(f"thd_{2e3 * amplitude:.0f}mvpp_dbc_model = {tone.thd_dbc:.6g}")
    tone = distortion.harmonics(resonator, nonlinearity, F_POINT, ROW_AMPLITUDE)
    print(f"hd2_dbc_model = {tone.dbc('hd2'):.6g}")
    print(f"hd3_dbc_model = {tone.dbc('hd3'):.6g}")
    print(f"thd_dbc_model = {tone.thd_dbc:.6g}")
    return rows


def write_thd(path, corner, rows, transistors):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "input_mvpp", "model_hd2_dbc", "model_hd3_dbc", "model_thd_dbc", "transistor_thd_dbc"])
        writer.writerows([corner, *row, cell(transistor)] for row, transistor in zip(rows, transistors))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of the filter against its whole-filter AC response")
    parser.add_argument("--record", type=int, default=0,
                        help="compare the whole filter at this many VB points spread over the span, not at the "
                             "three targets, and take noise and THD on the model's curve and the whole filter")
    args = parser.parse_args(argv)

    folder, header, netlist, vb_min, vb_max = environment()
    kelvin = noise.temperature(header)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    spiceinit(folder)

    # Solve the model over the VB range from its block sweeps
    vb_values = list(np.linspace(vb_min, vb_max, POINTS))
    passives, all_points, impedances, nodes, vcm = simulate_blocks(folder, header, netlist, vb_values,
                                                                   bool(args.record))
    responses = tuning_curve(all_points, passives)
    points, vb_values = all_points[:len(responses)], vb_values[:len(responses)]
    f0_values = [response.f0 for response in responses]
    if args.record:
        curve = list(zip(*curve_record(folder, points, passives, responses, kelvin, vcm)))
    else:
        curve = [(None, None)] * len(points)

    # Take noise and THD at the VB that the model gives for 500 kHz
    vb_point = model_vb(F_POINT, vb_values, f0_values)
    point, sources, nonlinearity = simulate_point(folder, header, netlist, vb_point, vcm, nodes)

    # Pick the curve points to check on transistors
    f_targets = list(np.geomspace(*SPAN, args.record)) if args.record else TARGETS
    checks = [nearest_point(f, f0_values) for f in f_targets]
    if len(set(checks)) < len(checks):
        raise MeasureError("two targets fall on the same VB point; ask for fewer")
    vb_checks = [vb_values[k] for k in checks]
    models = [responses[k] for k in checks]
    transistors, transistor_noises = transistor_responses(folder, header, netlist, vb_checks,
                                                          [f0_values[k] for k in checks], nodes, bool(args.record))

    # Tone the whole filter for the record, over the amplitude sweep and then at each check's model f0
    if args.record:
        tones = [(vb_point, F_POINT, peak) for peak in AMPLITUDES]
        tones += [(vb, model.f0, ROW_AMPLITUDE) for vb, model in zip(vb_checks, models)]
        thds = transistor_thd(folder, header, netlist, tones, nodes)
        sweep_thds, check_thds = thds[:len(AMPLITUDES)], thds[len(AMPLITUDES):]
    else:
        sweep_thds, check_thds = [None] * len(AMPLITUDES), [None] * len(checks)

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

    # Report the block figures near 500 kHz, noise and THD, the curve, and the row figures last
    near_500k = min(range(len(points)), key=lambda k: abs(f0_values[k] - 500e3))
    print_blocks(points[near_500k], passives, impedances)
    write_thd(folder / THD, corner, point_report(point, passives, sources, nonlinearity, kelvin), sweep_thds)
    for peak, value in zip(AMPLITUDES, sweep_thds):
        if value is not None:
            print(f"thd_{2e3 * peak:.0f}mvpp_dbc_transistor = {value:.6g}")
    write_curve(folder / CURVE, corner, all_points, responses, curve,
                dict(zip(checks, zip(transistors, transistor_noises, check_thds))))
    print(f"model_points_without_resonance = {len(all_points) - len(points)}")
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
