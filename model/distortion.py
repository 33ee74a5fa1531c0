# Harmonic distortion from the held blocks

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.measure import MeasureError
from gyrator.post import read_sweep

NODES = "abc"

# Polynomial degree fitted to each DC sweep; the terms above the cubic soak up the sweep's ends
DEGREE = 5

# Largest share by which a DC slope may differ from its AC figure at the lowest swept frequency
SLOPE_TOLERANCE = 0.05


@dataclass(frozen=True)
class Nonlinearity:
    """Taylor coefficients of the held blocks about VCM at one VB.

    linear[k, j], quadratic[k, j] and cubic[k, j] are those of the current that the blocks push
    into node k against the voltage on node j (A/V, A/V^2, A/V^3), and out those of OUT against
    node B (1, 1/V, 1/V^2).
    """

    vb: float
    linear: np.ndarray
    quadratic: np.ndarray
    cubic: np.ndarray
    out: np.ndarray


def taylor(x, y, centre):
    """First three Taylor coefficients about the centre, from a least-squares polynomial."""
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a DC sweep holds a value that is not finite")
    coefficients = np.polynomial.polynomial.polyfit(x - centre, y, DEGREE)
    return coefficients[1:4]


def read_nonlinearity(folder, tag, vb, vcm):
    """Coefficients of every held node's current, and of OUT, against each held node in turn."""
    linear, quadratic, cubic = (np.zeros((3, 3)) for _ in range(3))
    out = None
    for j, driven in enumerate(NODES):
        record = read_sweep(str(Path(folder) / f"dc_{driven}_{tag}.txt"), "v-sweep")
        x = record.scale
        if len(x) < 2 * DEGREE or not (x.min() < vcm < x.max()):
            raise MeasureError(f"{record.path}: the sweep does not span VCM with {2 * DEGREE} points or more")
        for k, node in enumerate(NODES):
            linear[k, j], quadratic[k, j], cubic[k, j] = taylor(x, record.vector(f"i(vh{node})"), vcm)
        if driven == "b":
            out = taylor(x, record.vector("v(out)"), vcm)
    return Nonlinearity(vb=vb, linear=linear, quadratic=quadratic, cubic=cubic, out=out)


def check_slopes(nonlinearity, blocks):
    """The DC slopes of the four gyration paths must match the AC figures at the lowest frequency."""
    low = 0
    paths = {"current into C against A": (2, 0, -blocks.g_a[low] * blocks.aw2[low]),
             "current into C against B": (2, 1, blocks.g_b[low] * blocks.aw3[low]),
             "current into A against C": (0, 2, blocks.g1_a[low] * blocks.aw1[low]),
             "current into B against C": (1, 2, -blocks.g1_b[low] * blocks.aw1[low])}
    for what, (k, j, expected) in paths.items():
        slope = nonlinearity.linear[k, j]
        if not abs(slope / expected.real - 1) <= SLOPE_TOLERANCE:
            raise MeasureError(f"DC slope of the {what} is {slope:.4g} A/V at VB = {blocks.vb:.4g} V, "
                               f"against {expected.real:.4g} A/V in AC")


@dataclass(frozen=True)
class Harmonics:
    fundamental: float
    hd2: float
    hd3: float

    def dbc(self, name):
        return 20 * math.log10(getattr(self, name) / self.fundamental)

    @property
    def thd_dbc(self):
        return 10 * math.log10((self.hd2 ** 2 + self.hd3 ** 2) / self.fundamental ** 2)


def harmonics(resonator, nonlinearity, f, amplitude):
    """Amplitudes at OUT of the tone and its second and third harmonics, for a tone of peak amplitude at IN.

    The blocks' currents are weakly nonlinear in one node each, by the DC coefficients, and the
    nodal equations are solved order by order. A phasor V at f gives V^2/2 at 2f from v^2 and
    V^3/4 at 3f from v^3, and the second-order voltages mix with the first through the quadratic
    terms into 3f. Left out are the memory of the nonlinearity at 500 kHz, products of two
    nodes' voltages (the CDBA input summing MRC1 and MRC3), terms above the cubic, and the
    compression of the tone itself, so the figures hold while HD2 rises 6 dB and HD3 12 dB per
    doubling of the input.
    """
    blocks = resonator.blocks
    first = amplitude * resonator.nodes(f)

    # Second order at 2f
    matrix, _ = resonator.node_matrix(2 * f)
    second = np.linalg.solve(matrix, nonlinearity.quadratic @ (first ** 2 / 2))

    # Third order at 3f
    matrix, _ = resonator.node_matrix(3 * f)
    third = np.linalg.solve(matrix, nonlinearity.quadratic @ (first * second) + nonlinearity.cubic @ (first ** 3 / 4))

    # Output amplifier, itself weakly nonlinear in node B
    _, out_quadratic, out_cubic = nonlinearity.out
    b1, b2, b3 = first[1], second[1], third[1]
    out1 = blocks.at("a_out", f) * b1
    out2 = blocks.at("a_out", 2 * f) * b2 + out_quadratic * b1 ** 2 / 2
    out3 = blocks.at("a_out", 3 * f) * b3 + out_quadratic * b1 * b2 + out_cubic * b1 ** 3 / 4
    return Harmonics(fundamental=abs(out1), hd2=abs(out2), hd3=abs(out3))
