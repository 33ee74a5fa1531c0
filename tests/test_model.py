# Filter model tests

import math
import re

import numpy as np
import pytest

from gyrator.measure import MeasureError
from model import bench, blocks, decks
from model.blocks import Passives
from model.decks import DeckError
from model.filter import Resonator, ideal_blocks, ideal_f0, ideal_q
from test_measure import band_pass

FREQ = np.array([20e3, 1.02e6, 2.02e6, 3.02e6, 4.02e6])

# An ideal gyrator whose g falls linearly over the VB range, as the MRCs' g = K (VA - VB) does
G_TOP = 130e-6
G_SLOPE = 100e-6
PASSIVES = Passives(cs=10e-12, c=12e-12, r=6.4e3, rz=0.0)

# The passives as read from a sweep, where Rz must be measurable
PASSIVES_READ = Passives(cs=10e-12, c=12e-12, r=6.4e3, rz=1e-6)
GS = 200e-6
RIN = 18.0


def report(message):
    print(f"test_model: {message}")


def g_at(vb):
    return G_TOP - G_SLOPE * (vb - 1.8)


# Sweep files as the block deck writes them

def write_sweep(path, vectors):
    names, columns = ["frequency"], [FREQ]
    for name, values in vectors.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), FREQ.shape)
        names += [name, name]
        columns += [values.real, values.imag]
    rows = np.column_stack(columns)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_point(folder, index, g):
    """The three held-node sweeps of an ideal gyrator whose MRCs put Gs on unit buffers."""
    outa, outb = (GS + g) / 2, (GS - g) / 2
    write_sweep(folder / f"a_{index}.txt", {"v(w2)": 1, "i(vha)": 0, "i(vhc)": -g, blocks.meter("xg", "a_sense"): GS})
    write_sweep(folder / f"b_{index}.txt", {"v(w3)": 1, "v(out)": 1, "i(vhb)": 0, "i(vhc)": g,
                                            blocks.meter("xg", "b_sense"): GS})
    write_sweep(folder / f"c_{index}.txt", {
        "v(w1)": 1, "v(p2)": RIN * outa, "v(n2)": RIN * outb, "v(p3)": RIN * outb, "v(n3)": RIN * outa,
        "i(vha)": g, "i(vhb)": -g, "i(vhc)": 0,
        blocks.meter("xm2", "v1"): GS, blocks.meter("xm2", "outa"): -outa, blocks.meter("xm2", "outb"): -outb,
        blocks.meter("xm4", "v1"): GS, blocks.meter("xm4", "outa"): -outa, blocks.meter("xm4", "outb"): -outb})


def passive_sources():
    _, passives = decks.open_top(decks.TOP.read_text())
    return decks.passive_tests(passives, 1.75)[1]


def write_passives(path, values=PASSIVES_READ):
    sources = passive_sources()
    omega = 2j * math.pi * FREQ
    admittance = {"cs": omega * values.cs, "c": omega * values.c, "r": 1 / values.r + 0 * omega,
                  "rz": 1 / values.rz + 0 * omega}
    vectors = {}
    for role, group in sources.items():
        for source in group:
            vectors[f"i({source})"] = -admittance[role] / len(group)
    write_sweep(path, vectors)


# Ideal series RLC

@pytest.mark.parametrize("g", [16e-6, 31e-6, 63e-6])
def test_ideal_gyrator_is_the_series_rlc(g):
    response = Resonator(ideal_blocks(g), PASSIVES).response()
    report(f"g {g * 1e6:g} uS: f0 {response.f0:.9g} Hz for {ideal_f0(g, PASSIVES):.9g}, "
           f"Q {response.q:.9g} for {ideal_q(g, PASSIVES):.9g}")
    assert response.f0 == pytest.approx(ideal_f0(g, PASSIVES), rel=1e-9)
    assert response.q == pytest.approx(ideal_q(g, PASSIVES), rel=1e-9)
    assert abs(response.gain_db) < 1e-9


def test_ideal_formulas_tell_c_from_cs():
    g = 31e-6
    swapped = Passives(cs=PASSIVES.c, c=PASSIVES.cs, r=PASSIVES.r, rz=PASSIVES.rz)
    q, q_swapped = ideal_q(g, PASSIVES), ideal_q(g, swapped)
    response = Resonator(ideal_blocks(g), swapped).response()
    assert response.q == pytest.approx(q_swapped, rel=1e-9)
    assert abs(q / q_swapped - 1) > 0.1


def test_weaker_buffer_lowers_f0_by_its_root():
    g = 31e-6
    weak = ideal_blocks(g)
    weak = blocks.Blocks(**{**vars(weak), "aw1": 0.81 * weak.aw1})
    response = Resonator(weak, PASSIVES).response()
    assert response.f0 == pytest.approx(0.9 * ideal_f0(g, PASSIVES), rel=1e-9)


def test_half_gain_on_b_halves_the_output():
    g = 31e-6
    halved = ideal_blocks(g)
    halved = blocks.Blocks(**{**vars(halved), "a_out": 0.5 * halved.a_out})
    response = Resonator(halved, PASSIVES).response()
    assert response.gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-9)


# Block files

def test_block_files_of_an_ideal_gyrator(tmp_path):
    g = 40e-6
    write_point(tmp_path, 0, g)
    write_passives(tmp_path / "passives.txt")
    point = blocks.read_point(tmp_path, 0, 2.6)
    passives = blocks.read_passives(tmp_path / "passives.txt", passive_sources())
    report(f"read back Cs {passives.cs:.6g}, C {passives.c:.6g}, R {passives.r:.6g}, g_a {point.g_a[0].real:.6g}")

    for name in ["g_a", "g_b", "g1_a", "g1_b"]:
        assert getattr(point, name)[0].real == pytest.approx(g, rel=1e-7)
    assert point.mrc_g["mrc2"][0].real == pytest.approx(g, rel=1e-7)
    assert point.mrc_gs["mrc4"][0].real == pytest.approx(GS, rel=1e-7)
    assert abs(point.rin["n3"][0]) == pytest.approx(RIN, rel=1e-7)
    assert passives.cs == pytest.approx(PASSIVES.cs, rel=1e-7)
    assert passives.c == pytest.approx(PASSIVES.c, rel=1e-7)
    assert passives.r == pytest.approx(PASSIVES.r, rel=1e-7)

    response = Resonator(point, passives).response()
    assert response.f0 == pytest.approx(ideal_f0(g, PASSIVES), rel=1e-6)


def test_missing_block_file_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    (tmp_path / "b_0.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        blocks.read_point(tmp_path, 0, 2.6)


def test_garbled_block_line_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    path = tmp_path / "c_0.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2][:40] + " x" + lines[2][42:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        blocks.read_point(tmp_path, 0, 2.6)


def test_missing_block_vector_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    write_sweep(tmp_path / "a_0.txt", {"v(w2)": 1, "i(vha)": 0, "i(vhc)": -40e-6})
    with pytest.raises(MeasureError, match="no vector"):
        blocks.read_point(tmp_path, 0, 2.6)


def test_reversed_gyrator_sign_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    write_sweep(tmp_path / "a_0.txt", {"v(w2)": 1, "i(vha)": 0, "i(vhc)": 40e-6, blocks.meter("xg", "a_sense"): GS})
    with pytest.raises(MeasureError, match="g_a .* not positive"):
        blocks.read_point(tmp_path, 0, 2.6)


def test_nan_passive_fails(tmp_path):
    write_passives(tmp_path / "passives.txt")
    path = tmp_path / "passives.txt"
    lines = path.read_text().splitlines()
    lines[1] = re.sub(r"\S+$", "nan", lines[1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN"):
        blocks.read_passives(path, passive_sources())


# Top netlist

def test_open_top_moves_the_passives_and_meters_the_gyrator():
    subckt, passives = decks.open_top(decks.TOP.read_text())
    assert sorted(passives) == ["c", "cs", "r", "rz"]
    assert "vm_xm2_outa p2 p2_xm2 0" in subckt
    assert "vm_xg_a_sense w2 w2_xg 0" in subckt
    assert not re.search(r"(?m)^XCS\d", subckt)


def test_unknown_resonator_passive_fails():
    text = decks.TOP.read_text().replace("XR b vcm vss rppd", "XR b vss vss rppd")
    with pytest.raises(DeckError, match="XR"):
        decks.open_top(text)


def test_missing_resonator_passive_fails():
    text = re.sub(r"(?m)^XRZ .*\n", "", decks.TOP.read_text())
    with pytest.raises(DeckError, match="rz"):
        decks.open_top(text)


# Tuning-curve figures

def test_linearity_of_a_line_is_zero():
    vb = np.linspace(2.4, 2.9, 20)
    assert bench.linearity_pct(vb, 2e6 - 3e6 * (vb - 2.4) + 0 * vb) < 1e-9


def test_linearity_of_a_bow():
    vb = np.linspace(0, 1, 201)
    bowed = 950e3 - 650e3 * vb + 50e3 * (vb - 0.5) ** 2
    expected = 100 * np.max(np.abs(bowed - np.polyval(np.polyfit(vb, bowed, 1), vb)) / bowed)
    assert bench.linearity_pct(vb, bowed) == pytest.approx(expected, rel=1e-9)
    assert 1 < expected < 5


def test_linearity_needs_points_in_the_span():
    with pytest.raises(MeasureError, match="only 2"):
        bench.linearity_pct([2.0, 2.1, 2.2], [1.5e6, 900e3, 800e3])


def test_error_either_side():
    assert bench.error_pct(505e3, 500e3) == pytest.approx(1.0)
    assert bench.error_pct(495e3, 500e3) == pytest.approx(1.0)


def test_nearest_point_and_range():
    f0 = [2e6, 1.2e6, 900e3, 520e3, 480e3, 240e3]
    assert bench.nearest_point(500e3, f0) in (3, 4)
    assert bench.nearest_point(1e6, f0) == 2
    with pytest.raises(MeasureError, match="no VB gives"):
        bench.nearest_point(200e3, f0)
    with pytest.raises(MeasureError, match="fall steadily"):
        bench.nearest_point(500e3, [2e6, 500e3, 600e3, 200e3])


# The bench around fake ngspice runs

class FakeNgspice:
    """Writes what each deck would write: ideal blocks, and a whole filter off by a set share."""

    def __init__(self, filter_offset=0.0, drop=None, garble=None):
        self.filter_offset = filter_offset
        self.drop = drop
        self.garble = garble

    def __call__(self, folder, name, text):
        (folder / f"{name}.sp").write_text(text)
        if name == "model_op":
            (folder / "model_op.raw").write_text(
                "No. Variables: 2\nVariables:\n\t0\tv(vcm)\tvoltage\n\t1\tv(a)\tvoltage\nValues:\n 0\t1.75\n\t1.75\n")
            return "v(vcm) = 1.750000e+00\n"
        if name == "model_blocks":
            data = folder / bench.DATA
            values = [float(word) for word in re.search(r"compose vb_list values (.*)", text)[1].split()]
            for index, vb in enumerate(values):
                write_point(data, index, g_at(vb))
            write_passives(data / "passives.txt")
            for node in decks.W_TESTS:
                write_sweep(data / f"z{node}.txt", {f"v({node})": 20 + 0j})
            for path in data.glob(self.drop or "-"):
                path.unlink()
            if self.garble:
                path = data / self.garble
                path.write_text(path.read_text().replace("e", "x", 3))
            return ""
        if name == "model_filter":
            for index, vb in enumerate(float(value) for value in re.findall(r"alter vvb dc = (\S+)", text)):
                f0 = ideal_f0(g_at(vb), PASSIVES) * (1 + self.filter_offset)
                freq = np.geomspace(f0 / 3, f0 * 3, 200)
                h = band_pass(freq, f0, ideal_q(g_at(vb), PASSIVES))
                rows = np.column_stack([freq, h.real, h.imag, np.ones_like(freq), np.zeros_like(freq)])
                names = ["frequency", "v(out)", "v(out)", "v(in)", "v(in)"]
                lines = [" ".join(names)] + [" ".join(f"{value: .10e}" for value in row) for row in rows]
                (folder / f"filter_{index}.txt").write_text("\n".join(lines) + "\n")
            return ""
        raise AssertionError(f"unexpected deck {name}")


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VB_MIN", "1.8")
    monkeypatch.setenv("SIGNOFF_VB_MAX", "2.95")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_reports_the_worst_error(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice(filter_offset=0.02))
    assert bench.cli([]) == 0
    found = figures(capsys.readouterr().out)
    report(f"f0_error_pct {found['f0_error_pct']:.4f} for a filter 2% above the model")
    assert found["f0_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-3)
    assert found["f0_linearity_pct"] < 1e-4
    curve = (bench_folder / bench.CURVE).read_text().splitlines()
    assert len(curve) == 1 + bench.POINTS
    assert sum(1 for line in curve if not line.endswith(",,")) == 1 + len(bench.TARGETS)


def test_bench_fails_on_a_missing_block_file(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice(drop="b_17.txt"))
    assert bench.cli([]) == 1
    captured = capsys.readouterr()
    assert "f0_error_pct" not in captured.out
    assert "b_17.txt" in captured.err


def test_bench_fails_on_a_garbled_block_file(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice(garble="c_40.txt"))
    assert bench.cli([]) == 1
    assert "f0_error_pct" not in capsys.readouterr().out


def test_bench_fails_on_missing_passives(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice(drop="passives.txt"))
    assert bench.cli([]) == 1
    assert "f0_error_pct" not in capsys.readouterr().out


def test_bench_fails_without_the_corner(bench_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VB_MAX")
    monkeypatch.setattr(bench, "run", FakeNgspice())
    assert bench.cli([]) == 1
    assert "SIGNOFF_VB_MAX" in capsys.readouterr().err
