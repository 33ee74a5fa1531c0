# Filter model tests

import csv
import math
import re

import numpy as np
import pytest

from gyrator.measure import MeasureError
from scipy.constants import Boltzmann

from model import bench, blocks, decks, distortion, noise
from model.blocks import Passives
from model.decks import DeckError
from model.distortion import Nonlinearity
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

# Second harmonic of the fake whole filter's tone, relative to the fundamental
TONE_HD2 = 0.01

# Held-node noise of the fake blocks: current densities in A/sqrt(Hz), and OUT's in V/sqrt(Hz)
NOISE_FREQ = np.geomspace(100e3, 4e6, 33)
NOISE_DENSITY = {"a": 17e-12, "b": 17e-12, "c": 31e-12, "out": 20e-9}
KELVIN = 300.15
VCM = 1.75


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


def write_real(path, scale, vectors):
    names = [scale[0], *vectors]
    rows = np.column_stack([scale[1], *vectors.values()])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_noise(folder, tag, density=NOISE_DENSITY):
    """The seven held-node noise spectra of currents that are not correlated."""
    power = {name: value ** 2 for name, value in density.items()}
    for pair in ["ab", "ac", "bc"]:
        power[pair] = power[pair[0]] + power[pair[1]]
    for name, value in power.items():
        write_real(folder / f"noise_{tag}_{name}.txt", ("frequency", NOISE_FREQ),
                   {"onoise_spectrum": np.full(NOISE_FREQ.shape, math.sqrt(value))})


def write_dc(folder, tag, g, quadratic=0.0):
    """DC sweeps of an ideal gyrator whose path from C into B alone has a quadratic term."""
    x = np.linspace(-decks.DC_SPAN, decks.DC_SPAN, 41)
    zero = np.zeros_like(x)
    sweeps = {"a": {"i(vha)": zero, "i(vhb)": zero, "i(vhc)": -g * x, "v(out)": VCM + zero},
              "b": {"i(vha)": zero, "i(vhb)": zero, "i(vhc)": g * x, "v(out)": VCM + x},
              "c": {"i(vha)": g * x, "i(vhb)": -g * x - quadratic * x ** 2, "i(vhc)": zero, "v(out)": VCM + zero}}
    for node, vectors in sweeps.items():
        write_real(folder / f"dc_{node}_{tag}.txt", ("v-sweep", VCM + x), vectors)


def only_nonlinearity(g, into, against, quadratic=0.0, cubic=0.0):
    """An ideal gyrator's coefficients with one path bent."""
    linear = np.array([[0, 0, g], [0, 0, -g], [-g, g, 0]], dtype=float)
    second, third = np.zeros((3, 3)), np.zeros((3, 3))
    k, j = "abc".index(into), "abc".index(against)
    second[k, j], third[k, j] = quadratic, cubic
    return Nonlinearity(vb=0.0, linear=linear, quadratic=second, cubic=third, out=np.array([1.0, 0.0, 0.0]))


def rlc_impedances(g, f, passives=PASSIVES):
    """Cs, L = C / g^2 and R of the series RLC that an ideal gyrator makes, at f."""
    s = 2j * math.pi * f
    return 1 / (s * passives.cs), s * passives.c / g ** 2, passives.r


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


# Output noise

@pytest.mark.parametrize("g", [16e-6, 31e-6, 63e-6])
def test_noise_of_r_alone_over_the_half_power_band(g):
    # R's own noise reaches node B through R || (L + Cs), a notch at f0, and over the
    # half-power band of the series RLC 4kTR |(L + Cs) / (R + L + Cs)|^2 integrates to 4kTR (f0/Q)(1 - pi/4)
    resonator = Resonator(ideal_blocks(g), PASSIVES)
    response = resonator.response()
    found = noise.band_noise(resonator, None, KELVIN, response.f_lo, response.f_hi)
    f0, q = ideal_f0(g, PASSIVES), ideal_q(g, PASSIVES)
    expected = math.sqrt(4 * Boltzmann * KELVIN * PASSIVES.r * f0 / q * (1 - math.pi / 4))
    report(f"g {g * 1e6:g} uS: R alone gives {found * 1e6:.6g} uVrms for {expected * 1e6:.6g}")
    assert found == pytest.approx(expected, rel=1e-6)


def test_noise_current_into_a_meets_cs_at_f0():
    # At f0 the loop's L and Cs cancel, so a current into A leaves through Cs alone and OUT is i / (2 pi f0 Cs)
    g = 31e-6
    f0 = ideal_f0(g, PASSIVES)
    currents = np.zeros((2, 3, 3))
    currents[:, 0, 0] = NOISE_DENSITY["a"] ** 2
    sources = noise.NoiseSources(vb=0.0, freq=np.array([1e3, 1e8]), currents=currents, out=np.zeros(2))
    free = Passives(cs=PASSIVES.cs, c=PASSIVES.c, r=1e12, rz=0.0)
    density = noise.output_density(Resonator(ideal_blocks(g), free), sources, 1e-9, f0)
    assert math.sqrt(density) == pytest.approx(NOISE_DENSITY["a"] / (2 * math.pi * f0 * PASSIVES.cs), rel=1e-6)


def test_noise_parts_add_up_when_not_correlated(tmp_path):
    write_noise(tmp_path, "p")
    sources = noise.read_sources(tmp_path, "p", 2.7)
    resonator = Resonator(ideal_blocks(31e-6), PASSIVES_READ)
    response = resonator.response()
    total = noise.band_noise(resonator, sources, KELVIN, response.f_lo, response.f_hi)
    parts = [noise.band_noise(resonator, sources, KELVIN, response.f_lo, response.f_hi, part=part)
             for part in noise.PARTS]
    report(f"noise {total * 1e6:.6g} uVrms, parts {', '.join(f'{value * 1e6:.4g}' for value in parts)}")
    assert math.sqrt(sum(value ** 2 for value in parts)) == pytest.approx(total, rel=1e-9)


def test_noise_files_give_the_cross_spectra(tmp_path):
    write_noise(tmp_path, "p")
    sources = noise.read_sources(tmp_path, "p", 2.7)
    currents, out = sources.at(500e3)
    assert currents[2, 2] == pytest.approx(NOISE_DENSITY["c"] ** 2, rel=1e-9)
    assert abs(currents[0, 1]) < 1e-9 * NOISE_DENSITY["a"] ** 2
    assert out == pytest.approx(NOISE_DENSITY["out"] ** 2, rel=1e-9)


def test_correlation_beyond_one_fails(tmp_path):
    write_noise(tmp_path, "p")
    write_real(tmp_path / "noise_p_ab.txt", ("frequency", NOISE_FREQ),
               {"onoise_spectrum": np.full(NOISE_FREQ.shape, 3 * NOISE_DENSITY["a"])})
    with pytest.raises(MeasureError, match="correlated beyond 1"):
        noise.read_sources(tmp_path, "p", 2.7)


def test_negative_noise_density_fails(tmp_path):
    write_noise(tmp_path, "p")
    write_real(tmp_path / "noise_p_c.txt", ("frequency", NOISE_FREQ),
               {"onoise_spectrum": np.full(NOISE_FREQ.shape, -NOISE_DENSITY["c"])})
    with pytest.raises(MeasureError, match="non-negative"):
        noise.read_sources(tmp_path, "p", 2.7)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasureError, match="outside"):
        noise.spectrum_noise(NOISE_FREQ, np.ones_like(NOISE_FREQ), 50e3, 600e3)


def test_temperature_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp -20\n")
    assert noise.temperature(header) == pytest.approx(253.15)
    header.write_text("* no temperature\n")
    with pytest.raises(MeasureError, match="0 .temp lines"):
        noise.temperature(header)


# Harmonic distortion

@pytest.mark.parametrize("f", [400e3, 500e3, 650e3])
def test_quadratic_path_gives_the_rlc_hd2(f):
    # A quadratic term k2 vC^2 in the current from C into B is a current k2 |vC|^2 / 2 at 2f into
    # B, which sees R || (L + Cs) at 2f, while the tone at B is R vIN / (Cs + L + R) and vC = -vB / (g R)
    g, k2, amplitude = 31e-6, 3e-6, 0.1
    tone = distortion.harmonics(Resonator(ideal_blocks(g), PASSIVES), only_nonlinearity(g, "b", "c", -k2), f, amplitude)
    cs, inductor, r = rlc_impedances(g, f)
    b1 = amplitude * r / (cs + inductor + r)
    c1 = -b1 / (g * r)
    cs2, inductor2, _ = rlc_impedances(g, 2 * f)
    b2 = k2 * abs(c1) ** 2 / 2 * abs(r * (cs2 + inductor2) / (r + cs2 + inductor2))
    report(f"{f / 1e3:.0f} kHz: HD2 {tone.dbc('hd2'):.6g} dBc for {20 * math.log10(b2 / abs(b1)):.6g}")
    assert tone.fundamental == pytest.approx(abs(b1), rel=1e-9)
    assert tone.hd2 == pytest.approx(b2, rel=1e-9)


def test_cubic_path_gives_the_rlc_hd3():
    g, k3, amplitude, f = 31e-6, 5e-6, 0.1, 500e3
    tone = distortion.harmonics(Resonator(ideal_blocks(g), PASSIVES), only_nonlinearity(g, "b", "c", cubic=-k3), f, amplitude)
    cs, inductor, r = rlc_impedances(g, f)
    b1 = amplitude * r / (cs + inductor + r)
    c1 = -b1 / (g * r)
    cs3, inductor3, _ = rlc_impedances(g, 3 * f)
    b3 = k3 * abs(c1) ** 3 / 4 * abs(r * (cs3 + inductor3) / (r + cs3 + inductor3))
    assert tone.hd2 == 0
    assert tone.hd3 == pytest.approx(b3, rel=1e-9)


def test_hd2_rises_6_db_per_doubling():
    g = 31e-6
    resonator = Resonator(ideal_blocks(g), PASSIVES)
    bent = only_nonlinearity(g, "c", "a", quadratic=3e-6, cubic=5e-6)
    small, large = (distortion.harmonics(resonator, bent, 500e3, amplitude) for amplitude in (0.05, 0.1))
    assert large.dbc("hd2") - small.dbc("hd2") == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert large.dbc("hd3") - small.dbc("hd3") == pytest.approx(40 * math.log10(2), abs=1e-9)


def test_dc_sweeps_give_the_coefficients(tmp_path):
    g, k2 = 31e-6, 3e-6
    write_dc(tmp_path, "p", g, quadratic=k2)
    found = distortion.read_nonlinearity(tmp_path, "p", 2.7, VCM)
    assert found.linear[1, 2] == pytest.approx(-g, rel=1e-9)
    assert found.quadratic[1, 2] == pytest.approx(-k2, rel=1e-6)
    assert abs(found.cubic[1, 2]) < 1e-9
    assert found.out[0] == pytest.approx(1.0, rel=1e-9)


def test_dc_slope_against_ac_figure(tmp_path):
    g = 40e-6
    write_point(tmp_path, 0, g)
    point = blocks.read_point(tmp_path, 0, 2.6)
    write_dc(tmp_path, "p", g)
    distortion.check_slopes(distortion.read_nonlinearity(tmp_path, "p", 2.6, VCM), point)
    write_dc(tmp_path, "p", 1.5 * g)
    with pytest.raises(MeasureError, match="DC slope .* against"):
        distortion.check_slopes(distortion.read_nonlinearity(tmp_path, "p", 2.6, VCM), point)


def test_garbled_dc_sweep_fails(tmp_path):
    write_dc(tmp_path, "p", 31e-6)
    path = tmp_path / "dc_c_p.txt"
    lines = path.read_text().splitlines()
    lines[5] = re.sub(r"\S+$", "nan", lines[5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="NaN|not finite"):
        distortion.read_nonlinearity(tmp_path, "p", 2.7, VCM)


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


def test_reversed_gyrator_sign_is_not_gyrating(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    assert blocks.gyrating(blocks.read_point(tmp_path, 0, 2.6))
    write_sweep(tmp_path / "a_0.txt", {"v(w2)": 1, "i(vha)": 0, "i(vhc)": 40e-6, blocks.meter("xg", "a_sense"): GS})
    assert not blocks.gyrating(blocks.read_point(tmp_path, 0, 2.6))


def test_gyration_conductance_that_is_not_finite_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    write_sweep(tmp_path / "b_0.txt", {"v(w3)": 1, "v(out)": 1, "i(vhb)": 0, "i(vhc)": float("nan"),
                                       blocks.meter("xg", "b_sense"): GS})
    with pytest.raises(MeasureError, match="NaN or infinite"):
        blocks.read_point(tmp_path, 0, 2.6)


def test_reversed_buffer_gain_fails(tmp_path):
    write_point(tmp_path, 0, 40e-6)
    write_sweep(tmp_path / "a_0.txt", {"v(w2)": -1, "i(vha)": 0, "i(vhc)": 40e-6, blocks.meter("xg", "a_sense"): GS})
    with pytest.raises(MeasureError, match="aw2 .* not positive"):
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

    def __init__(self, filter_offset=0.0, drop=None, garble=None, quadratic=3e-6, reversed_points=()):
        self.filter_offset = filter_offset
        self.drop = drop
        self.garble = garble
        self.quadratic = quadratic
        self.reversed_points = reversed_points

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
                write_point(data, index, -g_at(vb) if index in self.reversed_points else g_at(vb))
                if "noise v(s_a)" in text:
                    write_noise(data, index)
                    write_dc(data, index, g_at(vb), quadratic=self.quadratic)
            write_passives(data / "passives.txt")
            for node in decks.W_TESTS:
                write_sweep(data / f"z{node}.txt", {f"v({node})": 20 + 0j})
            for path in data.glob(self.drop or "-"):
                path.unlink()
            if self.garble and not self.garble.startswith(("noise", "dc")):
                path = data / self.garble
                path.write_text(path.read_text().replace("e", "x", 3))
            return ""
        if name == "model_point":
            data = folder / bench.DATA
            vb = float(re.search(r"alter vvb dc = (\S+)", text)[1])
            write_point(data, bench.POINT, g_at(vb))
            write_noise(data, bench.POINT)
            write_dc(data, bench.POINT, g_at(vb), quadratic=self.quadratic)
            for path in data.glob(self.drop or "-"):
                path.unlink()
            if self.garble and self.garble.startswith(("noise", "dc")):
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
                if "noise v(out)" in text:
                    write_real(folder / f"filter_noise_{index}.txt", ("frequency", freq),
                               {"onoise_spectrum": np.full(freq.shape, 1e-6)})
            return ""
        if name.startswith("model_tone_"):
            peak, f = (float(value) for value in re.search(r"sin\(\{vdd/2\} (\S+) (\S+)\)", text).groups())
            stop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
            time = np.linspace(0, stop, 20001)
            phase = 2 * math.pi * f * time
            out = VCM + peak * (np.sin(phase) + TONE_HD2 * np.sin(2 * phase))
            path = re.search(r"^wrdata (\S+)", text, re.M)[1]
            write_real(folder / path, ("time", time), {"v(out)": out, "v(in)": VCM + peak * np.sin(phase)})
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
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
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
    with open(bench_folder / bench.CURVE, newline="") as file:
        curve = list(csv.DictReader(file))
    assert len(curve) == bench.POINTS
    assert sum(1 for row in curve if row["transistor_f0_khz"]) == len(bench.TARGETS)


def test_bench_counts_the_top_points_without_resonance(bench_folder, monkeypatch, capsys):
    # Stretch the range so that the curve still passes 250 kHz below the dead points
    monkeypatch.setenv("SIGNOFF_VB_MAX", "3.05")
    monkeypatch.setattr(bench, "run", FakeNgspice(filter_offset=0.02, reversed_points={62, 63}))
    assert bench.cli([]) == 0
    found = figures(capsys.readouterr().out)
    report(f"{found['model_points_without_resonance']:.0f} points without resonance, "
           f"f0_error_pct {found['f0_error_pct']:.4f}")
    assert found["model_points_without_resonance"] == 2
    assert found["f0_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-3)
    with open(bench_folder / bench.CURVE, newline="") as file:
        curve = list(csv.DictReader(file))
    assert len(curve) == bench.POINTS
    assert [row["model_f0_khz"] == "" for row in curve] == [False] * 62 + [True] * 2


def test_bench_reports_no_dead_point_of_a_whole_curve(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice())
    assert bench.cli([]) == 0
    assert figures(capsys.readouterr().out)["model_points_without_resonance"] == 0


@pytest.mark.parametrize("reversed_points", [{30}, {0, 1}, set(range(64))])
def test_bench_fails_on_a_dead_point_below_the_top(bench_folder, monkeypatch, capsys, reversed_points):
    monkeypatch.setattr(bench, "run", FakeNgspice(reversed_points=reversed_points))
    assert bench.cli([]) == 1
    expected = "resonates at no VB point" if len(reversed_points) == 64 else "below a resonant VB point"
    assert expected in capsys.readouterr().err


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


def test_bench_reports_noise_and_thd(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice())
    assert bench.cli([]) == 0
    found = figures(capsys.readouterr().out)
    report(f"noise {found['noise_uvrms_model']:.4g} uVrms, THD {found['thd_dbc_model']:.4g} dBc at 200 mVpp")
    assert found["f0_500k_model_khz"] == pytest.approx(500, rel=1e-3)
    assert 0 < found["noise_uvrms_model"] < 1e3
    assert found["thd_400mvpp_dbc_model"] - found["thd_200mvpp_dbc_model"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert found["thd_dbc_model"] == found["thd_200mvpp_dbc_model"]
    rows = (bench_folder / bench.THD).read_text().splitlines()
    assert len(rows) == 1 + len(bench.AMPLITUDES)


@pytest.mark.parametrize("garble", ["noise_500k_c.txt", "dc_b_500k.txt"])
def test_bench_fails_on_a_garbled_noise_or_dc_file(bench_folder, monkeypatch, capsys, garble):
    monkeypatch.setattr(bench, "run", FakeNgspice(garble=garble))
    assert bench.cli([]) == 1
    captured = capsys.readouterr()
    assert "noise_uvrms_model" not in captured.out
    assert "f0_error_pct" not in captured.out
    assert garble in captured.err


def test_record_takes_noise_and_thd_on_the_curve_and_the_filter(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice())
    assert bench.cli(["--record", "4"]) == 0
    found = figures(capsys.readouterr().out)
    with open(bench_folder / bench.CURVE, newline="") as file:
        rows = list(csv.DictReader(file))
    checked = [row for row in rows if row["transistor_f0_khz"]]
    report(f"record: {len(rows)} curve points with noise and THD, {len(checked)} checked on the filter")
    assert all(float(row["model_noise_uvrms"]) > 0 for row in rows)
    assert all(float(row["model_thd_dbc"]) < 0 for row in rows)
    assert len(checked) == 4
    for row in checked:
        band_khz = float(row["transistor_f0_khz"]) / float(row["transistor_q"])
        assert float(row["transistor_noise_uvrms"]) == pytest.approx(math.sqrt(band_khz * 1e3), rel=0.02)
        assert float(row["transistor_thd_dbc"]) == pytest.approx(20 * math.log10(TONE_HD2), abs=0.01)

    # Check the whole filter's THD sweep beside the model's
    with open(bench_folder / bench.THD, newline="") as file:
        tones = list(csv.DictReader(file))
    assert [float(row["input_mvpp"]) for row in tones] == [2e3 * peak for peak in bench.AMPLITUDES]
    assert all(float(row["transistor_thd_dbc"]) == pytest.approx(20 * math.log10(TONE_HD2), abs=0.01) for row in tones)
    assert found["thd_200mvpp_dbc_transistor"] == pytest.approx(20 * math.log10(TONE_HD2), abs=0.01)


def test_bench_leaves_the_whole_filter_thd_to_the_record(bench_folder, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run", FakeNgspice())
    assert bench.cli([]) == 0
    capsys.readouterr()
    assert not list(bench_folder.glob("model_tone_*.sp"))
    assert "noise v(s_a)" not in (bench_folder / "model_blocks.sp").read_text()
    with open(bench_folder / bench.THD, newline="") as file:
        assert all(row["transistor_thd_dbc"] == "" for row in csv.DictReader(file))
