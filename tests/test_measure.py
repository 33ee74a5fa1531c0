# Measurement script tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gyrator import measure
from gyrator.measure import MeasureError
from gyrator.post import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Settling to 1 dB below final, in time constants
ONE_DB_TAUS = math.log(1 / (1 - 10 ** (-1 / 20)))


def report(message):
    print(f"test_measure: {message}")


def band_pass(freq, f0, q):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return s * w0 / q / (s * s + s * w0 / q + w0 * w0)


def log_grid(points_per_decade=50):
    return np.logspace(4, 8, 4 * points_per_decade + 1)


def uneven_time(f, periods, points_per_period, seed=1):
    """Time axis with steps scattered 0.3x to 1.7x around the mean, as ngspice's are."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, size=periods * points_per_period) / (points_per_period * f)
    return np.concatenate([[0.0], np.cumsum(steps)])


def close(value, expected, rel):
    return abs(value / expected - 1) <= rel


def post(*args, signoff_dir=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", "gyrator.post", *map(str, args)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def write_wrdata(path, names, rows):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# AC sweep on analytic responses

@pytest.mark.parametrize("q", [2.5, 5, 10])
@pytest.mark.parametrize("f0", [250e3, 500e3, 1e6])
def test_peak_response_matches_analytic_rlc(f0, q):
    freq = log_grid()
    peak = measure.peak_response(freq, band_pass(freq, f0, q))
    report(f"f0 {f0 / 1e3:g} kHz Q {q}: measured {peak.f0 / 1e3:.3f} kHz Q {peak.q:.4f}")

    assert close(peak.f0, f0, 0.002)
    assert close(peak.q, q, 0.01)
    assert abs(peak.gain_db) < 0.05

    # Check both half-power frequencies
    half_width = 1 / (2 * q)
    assert close(peak.f_lo, f0 * (math.sqrt(1 + half_width ** 2) - half_width), 0.005)
    assert close(peak.f_hi, f0 * (math.sqrt(1 + half_width ** 2) + half_width), 0.005)

    # Reject a factor of 2 in either figure
    for wrong in (2, 0.5):
        assert not close(peak.f0, wrong * f0, 0.01)
        assert not close(peak.q, wrong * q, 0.01)


def test_inverted_output_keeps_magnitude():
    freq = log_grid()
    h = band_pass(freq, 500e3, 5)
    upright, inverted = measure.peak_response(freq, h), measure.peak_response(freq, -h)
    report(f"upright Q {upright.q:.4f}, inverted Q {inverted.q:.4f}")
    assert inverted.f0 == pytest.approx(upright.f0, rel=1e-12)
    assert inverted.q == pytest.approx(upright.q, rel=1e-12)
    assert inverted.gain_db == pytest.approx(upright.gain_db, abs=1e-9)


def test_peak_gain_follows_scale():
    freq = log_grid()
    peak = measure.peak_response(freq, 0.5 * band_pass(freq, 500e3, 5))
    assert peak.gain_db == pytest.approx(-6.02, abs=0.02)


def test_missing_crossing_fails():
    freq = np.logspace(5, math.log10(520e3), 60)
    with pytest.raises(MeasureError, match="above the peak"):
        measure.peak_response(freq, band_pass(freq, 500e3, 5))
    freq = np.logspace(math.log10(480e3), 7, 60)
    with pytest.raises(MeasureError, match="below the peak"):
        measure.peak_response(freq, band_pass(freq, 500e3, 5))


def test_peak_at_sweep_edge_fails():
    freq = np.logspace(5, math.log10(400e3), 60)
    with pytest.raises(MeasureError, match="edge"):
        measure.peak_response(freq, band_pass(freq, 500e3, 5))


# Transient tones

def test_tone_amplitude_and_phase_on_uneven_axis():
    f = 500e3
    t = uneven_time(f, 12, 40)
    amplitude, phase = measure.tone(t, 0.2 + 0.3 * np.cos(2 * np.pi * f * t + 0.7), f, 8)
    report(f"tone amplitude {amplitude:.6f}, phase {phase:.6f} rad")
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert phase == pytest.approx(0.7, abs=1e-3)

    # Invert the sine, which turns the phase by pi
    amplitude, phase = measure.tone(t, -0.3 * np.cos(2 * np.pi * f * t + 0.7), f, 8)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert abs(math.remainder(phase - 0.7 - math.pi, 2 * math.pi)) < 1e-3


def test_gain_catches_six_db():
    f = 500e3
    t = uneven_time(f, 10, 40)
    vin = 0.1 * np.sin(2 * np.pi * f * t)
    inverted = measure.gain_db(t, vin, -vin, f, 5)
    doubled = measure.gain_db(t, vin, -2 * vin, f, 5)
    report(f"gain of -1 {inverted:.4f} dB, of -2 {doubled:.4f} dB")
    assert inverted == pytest.approx(0, abs=0.01)
    assert doubled == pytest.approx(6.02, abs=0.01)
    assert abs(doubled - inverted) > 5


def harmonic_sum(t, f):
    """0.3 V fundamental, HD2 at -40 dBc and HD3 at -50 dBc, with offset and phases."""
    fundamental = 0.3
    return (0.05 + fundamental * np.cos(2 * np.pi * f * t + 0.4)
            + fundamental * 10 ** (-40 / 20) * np.cos(4 * np.pi * f * t + 1.0)
            + fundamental * 10 ** (-50 / 20) * np.cos(6 * np.pi * f * t - 0.3))


@pytest.mark.parametrize("axis", ["uniform", "uneven"])
def test_thd_of_known_harmonics(axis):
    f = 500e3
    if axis == "uniform":
        t = np.linspace(0, 20 / f, 20 * 50 + 1)
    else:
        t = uneven_time(f, 20, 40)
    expected = 10 * math.log10(10 ** (-40 / 10) + 10 ** (-50 / 10))
    thd = measure.thd_dbc(t, harmonic_sum(t, f), f, 10)
    report(f"THD on {axis} axis {thd:.4f} dBc, expected {expected:.4f} dBc")
    assert thd == pytest.approx(expected, abs=0.1)


def test_thd_of_pure_sine_is_low():
    f = 500e3
    t = uneven_time(f, 12, 40)
    assert measure.thd_dbc(t, np.sin(2 * np.pi * f * t), f, 8) < -90


def test_short_record_fails():
    f = 500e3
    t = np.linspace(0, 3 / f, 301)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.tone(t, np.sin(2 * np.pi * f * t), f, 5)


def test_nan_sample_fails():
    f = 500e3
    t = np.linspace(0, 10 / f, 1001)
    v = np.sin(2 * np.pi * f * t)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.thd_dbc(t, v, f, 5)


# Wake-up

def wakeup_record(f, t_start, envelope, periods=30, points_per_period=40):
    t = uneven_time(f, periods, points_per_period, seed=3)
    age = t - t_start
    v = np.where(age > 0, envelope(np.maximum(age, 0)), 0.0) * np.sin(2 * np.pi * f * t)
    return t, v


def test_wakeup_rising_envelope():
    f, tau, t_start = 500e3, 3e-6, 4e-6
    t, v = wakeup_record(f, t_start, lambda age: 1 - np.exp(-age / tau))
    time = measure.wakeup_time(t, v, f, t_start)
    report(f"rising envelope: wake-up {time * 1e6:.3f} us, expected {tau * ONE_DB_TAUS * 1e6:.3f} us")
    assert abs(time - tau * ONE_DB_TAUS) <= 1 / f


def test_wakeup_counts_from_enable_not_from_envelope():
    f, tau, t_start, delay = 500e3, 3e-6, 4e-6, 5e-6
    t, v = wakeup_record(f, t_start + delay, lambda age: 1 - np.exp(-age / tau))
    time = measure.wakeup_time(t, v, f, t_start)
    expected = delay + tau * ONE_DB_TAUS
    report(f"delayed envelope: wake-up {time * 1e6:.3f} us, expected {expected * 1e6:.3f} us")
    assert abs(time - expected) <= 1 / f


def test_wakeup_overshoot_counts_too():
    f, tau, t_start = 500e3, 3e-6, 4e-6
    t, v = wakeup_record(f, t_start, lambda age: 1 + 2 * np.exp(-age / tau))
    time = measure.wakeup_time(t, v, f, t_start)
    expected = tau * math.log(2 / (10 ** (1 / 20) - 1))
    report(f"falling envelope: wake-up {time * 1e6:.3f} us, expected {expected * 1e6:.3f} us")
    assert abs(time - expected) <= 1 / f


def test_wakeup_takes_last_exit_not_first_entry():
    f, t_start = 500e3, 0.0

    # Dip the amplitude by half for two periods from 20 us, long after it first settled
    def envelope(age):
        return np.where((age > 20e-6) & (age < 24e-6), 0.5, 1.0)

    t, v = wakeup_record(f, t_start, envelope)
    time = measure.wakeup_time(t, v, f, t_start)
    report(f"late dip: wake-up {time * 1e6:.3f} us, expected 24 us")
    assert time == pytest.approx(24e-6, abs=1e-9)


def test_wakeup_needs_six_periods_and_a_steady_end():
    f = 500e3
    t, v = wakeup_record(f, 0.0, lambda age: np.ones_like(age), periods=5)
    with pytest.raises(MeasureError, match="6 at least"):
        measure.wakeup_time(t, v, f, 0.0)

    t, v = wakeup_record(f, 0.0, lambda age: 1 - np.exp(-age / 20e-6))
    with pytest.raises(MeasureError, match="not steady"):
        measure.wakeup_time(t, v, f, 0.0)


# Test-mode code

def test_code_error():
    assert measure.code_error_pct(160, 10e6, 500e3) == pytest.approx(0, abs=1e-12)
    assert measure.code_error_pct(168, 10e6, 500e3) == pytest.approx(100 * (1 - 160 / 168), rel=1e-9)
    assert measure.code_error_pct(1022, 10e6, 80e6 / 1022) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [1023, 0, -5, 160.5, float("nan")])
def test_bad_code_fails(code):
    with pytest.raises(MeasureError):
        measure.code_error_pct(code, 10e6, 500e3)


# Worst of several runs

def test_worst_in_both_orders():
    assert measure.worst([1.5, 4.0]) == 4.0
    assert measure.worst([4.0, 1.5]) == 4.0
    assert measure.worst([-45.0, -41.0], key=max) == -41.0
    assert measure.worst([-41.0, -45.0], key=max) == -41.0
    assert measure.worst([3.6, 6.1], key=min) == 3.6
    assert measure.worst([6.1, 3.6], key=min) == 3.6
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# wrdata reading

def test_wrdata_without_single_scale(tmp_path):
    path = write_wrdata(tmp_path / "split.txt", ["frequency", "v(out)", "v(out)", "frequency", "v(in)"],
                        [[1e5, 0.1, 0.2, 1e5, 1.0], [2e5, 0.3, 0.4, 2e5, 1.0]])
    record = read_wrdata(str(path))
    assert record.scale_name == "frequency"
    assert sorted(record.vectors) == ["v(in)", "v(out)"]
    assert record.vectors["v(out)"][1] == 0.3 + 0.4j
    assert not np.iscomplexobj(record.vectors["v(in)"])


# Command line on ngspice output

def test_cli_on_ngspice_rlc():
    assert (CASES / "rlc_ac.txt").stat().st_size < 50_000
    assert (CASES / "rlc_tran.txt").stat().st_size < 50_000

    result, figures = post("ac", "rlc_ac.txt", "--node", "v(out)", "--in", "v(in)", "--prefix", "mid",
                           signoff_dir=CASES)
    report(f"ngspice RLC AC: {figures}")
    assert result.returncode == 0, result.stderr
    assert figures["mid_f0_khz"] == pytest.approx(500, rel=0.002)
    assert figures["mid_q"] == pytest.approx(5, rel=0.01)
    assert figures["mid_peak_gain_db"] == pytest.approx(0, abs=0.05)

    result, figures = post("ac", "rlc_ac.txt", "--node", "v(out)", "--f0-name", "f0_low_khz", signoff_dir=CASES)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["f0_low_khz"]
    assert figures["f0_low_khz"] == pytest.approx(500, rel=0.002)

    result, figures = post("gain", "rlc_tran.txt", "--f", 500e3, "--periods", 5, "--in", "v(in)",
                           "--out", "v(out)", signoff_dir=CASES)
    report(f"ngspice RLC gain: {figures}")
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(0, abs=0.05)

    result, figures = post("thd", "rlc_tran.txt", "--f", 500e3, "--periods", 5, "--node", "v(out)",
                           signoff_dir=CASES)
    report(f"ngspice RLC THD: {figures}")
    assert result.returncode == 0, result.stderr
    assert figures["thd_dbc"] < -60

    # Expect the resonator's time constant 2Q / w0 from rest at t = 0
    tau = 2 * 5 / (2 * math.pi * 500e3)
    result, figures = post("wakeup", "rlc_tran.txt", "--f", 500e3, "--t-start", 0, "--node", "v(out)",
                           signoff_dir=CASES)
    report(f"ngspice RLC wake-up: {figures}, expected {tau * ONE_DB_TAUS * 1e6:.3f} us")
    assert result.returncode == 0, result.stderr
    assert abs(figures["time_us"] - tau * ONE_DB_TAUS * 1e6) <= 2

    # Resolve from the current folder without SIGNOFF_DIR
    result, figures = post("code", 160, "--f-clk", 10e6, "--f-ref", "tests/cases/rlc_ac.txt",
                           "--ref-node", "v(out)")
    assert result.returncode == 0, result.stderr
    assert figures["code_error_pct"] < 0.1


def test_cli_code_worst_in_both_orders(tmp_path):
    expected = 100 * (1 - 160 / 168)
    for codes in ([160, 168], [168, 160]):
        result, figures = post("code", *codes, "--f-clk", 10e6, "--f-ref", 500e3)
        assert result.returncode == 0, result.stderr
        assert figures["code_error_pct"] == pytest.approx(expected, rel=1e-5)

    (tmp_path / "codes.txt").write_text("160\n168\n")
    result, figures = post("code", "codes.txt", "--f-clk", 10e6, "--f-ref", 500e3, signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["code_error_pct"] == pytest.approx(expected, rel=1e-5)


# Command line on bad input

def tran_rows(periods, nan_at=None):
    f = 500e3
    t = np.linspace(0, periods / f, periods * 40 + 1)
    v = np.sin(2 * np.pi * f * t)
    if nan_at is not None:
        v[nan_at] = np.nan
    return np.column_stack([t, v])


def bad_inputs(folder):
    """Each case: its name, the command-line arguments and the stderr text expected."""
    freq = log_grid()
    h = band_pass(freq, 500e3, 5)
    ac = np.column_stack([freq, h.real, h.imag])
    (folder / "empty.txt").write_text("")
    write_wrdata(folder / "garbled.txt", ["time", "v(out)"], tran_rows(10))
    lines = (folder / "garbled.txt").read_text().splitlines()
    lines[100] = lines[100][:20] + "x" + lines[100][21:]
    (folder / "garbled.txt").write_text("\n".join(lines) + "\n")
    write_wrdata(folder / "nan.txt", ["time", "v(out)"], tran_rows(10, nan_at=200))
    write_wrdata(folder / "short.txt", ["time", "v(out)"], tran_rows(3))
    write_wrdata(folder / "short_ac.txt", ["frequency", "v(out)", "v(out)"], ac[:3])
    write_wrdata(folder / "narrow_ac.txt", ["frequency", "v(out)", "v(out)"], ac[:88])
    (folder / "no_header.txt").write_text("\n".join((folder / "short.txt").read_text().splitlines()[1:]))
    thd = ["--f", 500e3, "--periods", 5]
    return [
        ("missing file", ["thd", "absent.txt", *thd], "cannot read"),
        ("empty file", ["thd", "empty.txt", *thd], "empty"),
        ("garbled line", ["thd", "garbled.txt", *thd], "not a row of numbers"),
        ("NaN values", ["thd", "nan.txt", *thd], "NaN"),
        ("too-short record", ["thd", "short.txt", *thd], "does not cover"),
        ("too-short wake-up", ["wakeup", "short.txt", "--f", 500e3, "--t-start", 0, "--node", "v(out)"],
         "6 at least"),
        ("too-short sweep", ["ac", "short_ac.txt"], "too short"),
        ("no upper crossing", ["ac", "narrow_ac.txt"], "above the peak"),
        ("no header", ["thd", "no_header.txt", *thd], "wr_vecnames"),
        ("unknown vector", ["thd", "short.txt", "--node", "v(x)", *thd], "no vector"),
        ("saturated code", ["code", 1023, "--f-clk", 10e6, "--f-ref", 500e3], "saturation"),
        ("missing argument", ["thd", "short.txt", "--f", 500e3], "required"),
    ]


def test_cli_fails_on_bad_input(tmp_path):
    failures = []
    for name, args, message in bad_inputs(tmp_path):
        result, _ = post(*args, signoff_dir=tmp_path)
        report(f"{name}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
        if result.returncode == 0 or result.stdout.strip() or message not in result.stderr:
            failures.append(f"{name}: exit {result.returncode}, stdout {result.stdout!r}, stderr {result.stderr!r}")
    assert not failures, "\n".join(failures)
