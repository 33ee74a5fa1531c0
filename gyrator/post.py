# Bench post-processing

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from gyrator import measure
from gyrator.measure import MeasureError


@dataclass
class Record:
    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict

    def vector(self, name=None):
        if name is None:
            if len(self.vectors) != 1:
                raise MeasureError(f"{self.path} holds {sorted(self.vectors)}; name one")
            name = next(iter(self.vectors))
        if name not in self.vectors:
            raise MeasureError(f"{self.path} has no vector {name}; it holds {sorted(self.vectors)}")
        return self.vectors[name]


def resolve(path):
    """A relative path is taken from the run folder when SIGNOFF_DIR is set."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), path)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _numbers(path, number, line):
    try:
        values = [float(token) for token in line.split()]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}:{number}: NaN or infinite value")
    return values


def read_text(path):
    path = resolve(path)
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return path, text


def read_wrdata(path):
    """A file written by ngspice wrdata with wr_vecnames (and normally wr_singlescale) set.

    The header names the scale and then each column. A complex vector fills two columns of
    the same name (real, imaginary). Without wr_singlescale the scale is repeated before
    every vector, and those copies are checked and dropped.
    """
    path, text = read_text(path)
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]

    # Read header and rows
    header = lines[0][1].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path} has no header line (set wr_vecnames in the deck)")
    rows = [_numbers(path, number, line) for number, line in lines[1:]]
    if not rows:
        raise MeasureError(f"{path} has a header but no data")
    for (number, _), row in zip(lines[1:], rows):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} values under {len(header)} names")
    table = np.array(rows).T

    # Group columns into vectors
    scale = table[0]
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if name == header[0]:
            if not np.array_equal(table[column], scale):
                raise MeasureError(f"{path}: repeated {name} column differs from the first")
            column += 1
            continue
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[column] + 1j * table[column + 1]
            column += 2
        else:
            vectors[name] = table[column]
            column += 1
    if not vectors:
        raise MeasureError(f"{path} holds only its scale {header[0]}")
    return Record(path=path, scale_name=header[0], scale=scale, vectors=vectors)


def read_sweep(path, scale_name):
    record = read_wrdata(path)
    if record.scale_name != scale_name:
        raise MeasureError(f"{record.path} is swept in {record.scale_name}, expected {scale_name}")
    return record


def real_vector(record, name):
    values = record.vector(name)
    if np.iscomplexobj(values):
        raise MeasureError(f"{record.path}: {name} is complex, expected a real waveform")
    return values


def ac_response(path, node=None, reference=None):
    """Frequency and complex response, divided by the reference vector when one is named."""
    record = read_sweep(path, "frequency")
    h = record.vector(node)
    if not np.iscomplexobj(h):
        raise MeasureError(f"{record.path}: the response is real; write the complex vector (v(out), not vdb)")
    if reference is not None:
        source = record.vector(reference)
        if np.any(source == 0):
            raise MeasureError(f"{record.path}: reference {reference} is zero at some frequency")
        h = h / source
    return record.scale, h


def read_codes(source, node=None):
    """Counter codes given as numbers, or read from a file of numbers or from a wrdata vector (last sample)."""
    if all(_is_number(token) for token in source):
        return [float(token) for token in source]
    if len(source) != 1:
        raise MeasureError(f"expected numbers or one file, got {' '.join(source)}")

    if node is not None:
        return [float(real_vector(read_wrdata(source[0]), node)[-1])]
    path, text = read_text(source[0])
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        codes += _numbers(path, number, line)
    return codes


def reference_frequency(value, node=None):
    """A frequency in hertz, or the f0 measured from an AC wrdata file."""
    if _is_number(value):
        if node is not None:
            raise MeasureError("--ref-node needs an AC file as --f-ref")
        return float(value)
    return measure.peak_response(*ac_response(value, node)).f0


# Commands

def run_ac(args):
    peak = measure.peak_response(*ac_response(args.file, args.node, args.reference))
    if args.f0_name:
        return {args.f0_name: peak.f0 / 1e3}
    prefix = f"{args.prefix}_" if args.prefix else ""
    return {f"{prefix}f0_khz": peak.f0 / 1e3,
            f"{prefix}q": peak.q,
            f"{prefix}peak_gain_db": peak.gain_db,
            f"{prefix}f_lo_khz": peak.f_lo / 1e3,
            f"{prefix}f_hi_khz": peak.f_hi / 1e3}


def run_thd(args):
    record = read_sweep(args.file, "time")
    v = real_vector(record, args.node)
    return {args.name: measure.thd_dbc(record.scale, v, args.f, args.periods, args.harmonics)}


def run_tone(args):
    record = read_sweep(args.file, "time")
    v = real_vector(record, args.node)
    amplitude, _ = measure.tone(record.scale, v, args.f, args.periods)
    return {args.name: amplitude * 1e3}


def run_gain(args):
    record = read_sweep(args.file, "time")
    vin, vout = real_vector(record, args.input), real_vector(record, args.output)
    figures = {"gain_db": measure.gain_db(record.scale, vin, vout, args.f, args.periods)}
    if args.ac:
        frequency, h = ac_response(args.ac, args.output, args.input)
        nearest = int(np.argmin(np.abs(frequency - args.f)))
        if abs(frequency[nearest] - args.f) > 1e-6 * args.f:
            raise MeasureError(f"{args.ac} has no point at {args.f:g} Hz")
        figures["compression_db"] = 20 * np.log10(abs(h[nearest])) - figures["gain_db"]
    return figures


def run_wakeup(args):
    record = read_sweep(args.file, "time")
    v = real_vector(record, args.node)
    return {"time_us": measure.wakeup_time(record.scale, v, args.f, args.t_start, args.tolerance_db) * 1e6}


def run_code(args):
    codes = read_codes(args.codes, args.node)
    if not codes:
        raise MeasureError("no code given")
    f_ref = reference_frequency(args.f_ref, args.ref_node)
    errors = [measure.code_error_pct(code, args.f_clk, f_ref, args.periods) for code in codes]
    return {"code_error_pct": measure.worst(errors, key=max)}


def transient(commands, name, summary):
    """A subcommand on a transient record, analysed over whole periods of one frequency."""
    command = commands.add_parser(name, help=summary)
    command.add_argument("file")
    command.add_argument("--f", type=float, required=True, help="frequency analysed, Hz")
    command.add_argument("--periods", type=int, required=True, help="whole periods of f at the end of the record")
    return command


def parser():
    main = argparse.ArgumentParser(
        prog="python3 -m gyrator.post",
        description="Measure a bench's ngspice wrdata output and print 'name = number' figures. "
                    "Relative file names are taken from $SIGNOFF_DIR when it is set.")
    commands = main.add_subparsers(dest="command", required=True, metavar="KIND")

    ac = commands.add_parser("ac", help="f0, Q, peak gain and -3 dB frequencies of an AC sweep")
    ac.add_argument("file")
    ac.add_argument("--node", help="complex response vector (default: the only vector)")
    ac.add_argument("--in", dest="reference", metavar="NAME", help="input vector to divide by")
    names = ac.add_mutually_exclusive_group()
    names.add_argument("--prefix", help="figure names become PREFIX_f0_khz and so on")
    names.add_argument("--f0-name", metavar="NAME", help="print f0 in kHz alone, under NAME (f0_low_khz)")
    ac.set_defaults(run=run_ac, usage=ac.format_usage())

    thd = transient(commands, "thd", "THD of a transient tone, in dBc")
    thd.add_argument("--node", help="waveform (default: the only vector)")
    thd.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted (default 9)")
    thd.add_argument("--name", default="thd_dbc", help="figure name (default thd_dbc)")
    thd.set_defaults(run=run_thd, usage=thd.format_usage())

    tone = transient(commands, "tone", "amplitude of one tone, in mV")
    tone.add_argument("--node", required=True, metavar="NAME")
    tone.add_argument("--name", required=True, help="figure name")
    tone.set_defaults(run=run_tone, usage=tone.format_usage())

    gain = transient(commands, "gain", "transient gain at one frequency, in dB")
    gain.add_argument("--in", dest="input", required=True, metavar="NAME")
    gain.add_argument("--out", dest="output", required=True, metavar="NAME")
    gain.add_argument("--ac", metavar="FILE", help="AC record at the same VB; adds compression_db, the AC gain at f less the transient gain")
    gain.set_defaults(run=run_gain, usage=gain.format_usage())

    wakeup = commands.add_parser("wakeup", help="time from enable until the tone stays within tolerance")
    wakeup.add_argument("file")
    wakeup.add_argument("--f", type=float, required=True, help="tone, Hz")
    wakeup.add_argument("--t-start", type=float, required=True, help="enable edge, s")
    wakeup.add_argument("--node", required=True, metavar="NAME")
    wakeup.add_argument("--tolerance-db", type=float, default=1.0)
    wakeup.set_defaults(run=run_wakeup, usage=wakeup.format_usage())

    code = commands.add_parser("code", help="test-mode code error against a reference f0, worst of all codes")
    code.add_argument("codes", nargs="+", metavar="FILE_OR_CODES",
                      help="codes as numbers, or one file of numbers, or one wrdata file with --node")
    code.add_argument("--node", help="code vector in a wrdata file (its last sample is taken)")
    code.add_argument("--f-clk", type=float, required=True, help="counter clock, Hz")
    code.add_argument("--f-ref", required=True, help="reference frequency in Hz, or an AC wrdata file to take f0 from")
    code.add_argument("--ref-node", metavar="NAME", help="response vector in the --f-ref file (default: the only vector)")
    code.add_argument("--periods", type=int, default=8, help="oscillation periods counted (default 8)")
    code.set_defaults(run=run_code, usage=code.format_usage())
    return main


def main(argv=None):
    commands = parser()
    args = commands.parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        sys.stderr.write(args.usage)
        print(f"gyrator.post {args.command}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
