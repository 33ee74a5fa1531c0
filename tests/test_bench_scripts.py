# Bench script tests

import numpy as np
import pytest

from gyrator import testmode
from gyrator.measure import MeasureError
from test_measure import post, write_wrdata


def report(message):
    print(f"test_bench_scripts: {message}")


def tone_record(tmp_path, amplitude_2f):
    f = 500e3
    t = np.linspace(0, 8 / f, 8 * 200 + 1)
    v = 1.2 + 0.5 * np.sin(2 * np.pi * f * t) + amplitude_2f * np.cos(4 * np.pi * f * t)
    return write_wrdata(tmp_path / "w.txt", ["time", "v(w)"], np.column_stack([t, v]))


def test_tone_reads_the_second_harmonic_in_mv(tmp_path):
    tone_record(tmp_path, 0.006)
    result, figures = post("tone", "w.txt", "--f", 1e6, "--periods", 8, "--node", "v(w)",
                           "--name", "ripple_2f_mv", signoff_dir=tmp_path)
    report(f"2f ripple {figures.get('ripple_2f_mv')} mV for 6 mV")
    assert result.returncode == 0
    assert abs(figures["ripple_2f_mv"] - 6.0) < 0.05


def test_tone_fails_on_a_missing_vector(tmp_path):
    tone_record(tmp_path, 0.006)
    result, figures = post("tone", "w.txt", "--f", 1e6, "--periods", 8, "--node", "v(x)",
                           "--name", "ripple_2f_mv", signoff_dir=tmp_path)
    assert result.returncode != 0 and not figures


def test_thd_name_option_renames_the_figure(tmp_path):
    tone_record(tmp_path, 0.005)
    result, figures = post("thd", "w.txt", "--f", 500e3, "--periods", 4, "--node", "v(w)",
                           "--name", "w_thd_dbc", signoff_dir=tmp_path)
    expected = 20 * np.log10(0.005 / 0.5)
    report(f"THD {figures.get('w_thd_dbc')} dBc for {expected:.2f}")
    assert list(figures) == ["w_thd_dbc"]
    assert abs(figures["w_thd_dbc"] - expected) < 0.1


def counter_record(tmp_path, code, valid, vddl=1.2):
    names = ["time"] + [f"v(code{bit})" for bit in range(10)] + ["v(valid)", "v(out)"]
    bits = [vddl * ((code >> bit) & 1) for bit in range(10)]
    rows = [[0.0] + [0.0] * 10 + [0.0, 2.0], [1e-6] + bits + [vddl * valid, 2.0]]
    return write_wrdata(tmp_path / "code.txt", names, rows)


@pytest.mark.parametrize("code", [160, 163, 1, 512, 1022])
def test_final_code_reads_every_bit(tmp_path, code):
    path = counter_record(tmp_path, code, valid=1)
    assert testmode.final_code(str(path), 1.2) == code


def test_final_code_is_not_reversed(tmp_path):
    path = counter_record(tmp_path, 0b0000000101, valid=1)
    assert testmode.final_code(str(path), 1.2) == 5


def test_final_code_fails_without_valid(tmp_path):
    path = counter_record(tmp_path, 160, valid=0)
    with pytest.raises(MeasureError):
        testmode.final_code(str(path), 1.2)


def test_final_code_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "code.txt"
    path.write_text("time v(code0)\n0 zz\n")
    with pytest.raises(MeasureError):
        testmode.final_code(str(path), 1.2)


@pytest.mark.parametrize("line, expected", [
    ("Error: measure  f_edge_hi  when(WHEN) : out of interval", True),
    ("Error: measure  f_edge_lo  when(WHEN) : out of interval", True),
    ("Error: measure  g_peak  max : out of interval", False),
    ('Error: RHS "sqrt(f_edge_lo*f_edge_hi)" invalid', False),
    ("Error: Transient op failed, timestep too small", False),
])
def test_only_band_edge_measures_may_fail(line, expected):
    assert bool(testmode.EXPECTED_FAILURE.match(line)) is expected


def gain_records(tmp_path, ac_gain):
    f = 500e3
    t = np.linspace(0, 10 / f, 10 * 200 + 1)
    vin = 1.65 + 0.1 * np.sin(2 * np.pi * f * t)
    vout = 1.75 + 0.1 * np.sin(2 * np.pi * f * t)
    write_wrdata(tmp_path / "tone.txt", ["time", "v(out)", "v(in)"], np.column_stack([t, vout, vin]))
    write_wrdata(tmp_path / "ac.txt", ["frequency", "v(out)", "v(out)", "v(in)", "v(in)"],
                 [[f, ac_gain, 0.0, 1.0, 0.0]])


def test_compression_is_ac_gain_less_transient_gain(tmp_path):
    gain_records(tmp_path, 2.0)
    result, figures = post("gain", "tone.txt", "--f", 500e3, "--periods", 10, "--in", "v(in)", "--out", "v(out)",
                           "--ac", "ac.txt", signoff_dir=tmp_path)
    report(f"compression {figures.get('compression_db')} dB for an AC gain of 2 and a transient gain of 1")
    assert result.returncode == 0
    assert abs(figures["gain_db"]) < 0.01
    assert abs(figures["compression_db"] - 6.0206) < 0.01


def test_compression_fails_without_the_ac_point(tmp_path):
    gain_records(tmp_path, 2.0)
    write_wrdata(tmp_path / "ac.txt", ["frequency", "v(out)", "v(out)", "v(in)", "v(in)"],
                 [[400e3, 2.0, 0.0, 1.0, 0.0]])
    result, figures = post("gain", "tone.txt", "--f", 500e3, "--periods", 10, "--in", "v(in)", "--out", "v(out)",
                           "--ac", "ac.txt", signoff_dir=tmp_path)
    assert result.returncode != 0 and not figures


def test_compression_fails_on_a_missing_ac_file(tmp_path):
    gain_records(tmp_path, 2.0)
    result, figures = post("gain", "tone.txt", "--f", 500e3, "--periods", 10, "--in", "v(in)", "--out", "v(out)",
                           "--ac", "missing.txt", signoff_dir=tmp_path)
    assert result.returncode != 0 and not figures
