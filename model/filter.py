# Resonator model

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from gyrator.measure import HALF_POWER_DB, MeasureError
from model.blocks import Blocks

# Search band for the peak, and the relative tolerance on each frequency found
F_LOW = 10e3
F_HIGH = 10e6
TOLERANCE = 1e-12

# Half-width in decades of the difference that finds the peak's slope
STEP = 1e-5


class NoResonance(MeasureError):
    """The model's response has no peak inside the search band."""


@dataclass(frozen=True)
class Response:
    f0: float
    q: float
    gain_db: float
    f_lo: float
    f_hi: float


def ideal_blocks(g, vb=0.0):
    """Blocks of a textbook gyrator: every conductance g, unit buffers, nothing on the nodes."""
    freq = np.array([F_LOW, F_HIGH])
    one, zero = np.ones(2, dtype=complex), np.zeros(2, dtype=complex)
    return Blocks(vb=vb, freq=freq, g_a=g * one, g_b=g * one, g1_a=g * one, g1_b=g * one,
                  aw1=one, aw2=one, aw3=one, y_a=zero, y_b=zero, y_c=zero, a_out=one,
                  mrc_g={}, mrc_gs={}, rin={})


class Resonator:
    """Nodal equations of the series resonator around the measured gyrator.

    With vC the voltage on the integrating capacitor:
      node A:  (s Cs + yA) vA - G1a vC = s Cs vIN
      node B:  (1/R + yB) vB + G1b vC = 0
      node C:  (s C / (1 + s C Rz) + yC) vC + Ga vA - Gb vB = 0
    where each G is the block's g times the gain of the w buffer that drives it. With ideal
    blocks this is the series RLC of Cs, L = C/g^2 and R.
    """

    def __init__(self, blocks, passives):
        self.blocks = blocks
        self.passives = passives

    def node_matrix(self, f):
        b, p = self.blocks, self.passives
        s = 2j * math.pi * f
        g_ca = b.at("g_a", f) * b.at("aw2", f)
        g_cb = b.at("g_b", f) * b.at("aw3", f)
        g_ac = b.at("g1_a", f) * b.at("aw1", f)
        g_bc = b.at("g1_b", f) * b.at("aw1", f)
        integrator = s * p.c / (1 + s * p.c * p.rz)
        matrix = np.array([
            [s * p.cs + b.at("y_a", f), 0, -g_ac],
            [0, 1 / p.r + b.at("y_b", f), g_bc],
            [g_ca, -g_cb, integrator + b.at("y_c", f)],
        ], dtype=complex)
        source = np.array([s * p.cs, 0, 0], dtype=complex)
        return matrix, source

    def nodes(self, f):
        """vA, vB and vC for 1 V at IN."""
        matrix, source = self.node_matrix(f)
        return np.linalg.solve(matrix, source)

    def gain(self, f):
        """OUT over IN."""
        return self.nodes(f)[1] * self.blocks.at("a_out", f)

    def gain_db(self, f):
        return 20 * math.log10(abs(self.gain(f)))

    def response(self):
        """f0 at the peak of OUT over IN, the half-power frequencies and Q = f0 / (f_hi - f_lo)."""
        grid = np.geomspace(F_LOW, F_HIGH, 401)
        levels = np.array([self.gain_db(f) for f in grid])
        k = int(np.argmax(levels))
        if k == 0 or k == len(grid) - 1:
            raise NoResonance(f"model at VB = {self.blocks.vb:.4g} V peaks at the edge of its band ({grid[k]:.4g} Hz)")

        # Refine the peak where the slope in log f, taken by central difference, changes sign
        def slope(x):
            return (self.gain_db(10 ** (x + STEP)) - self.gain_db(10 ** (x - STEP))) / (2 * STEP)

        f0 = 10 ** brentq(slope, math.log10(grid[k - 1]), math.log10(grid[k + 1]), xtol=1e-15, rtol=TOLERANCE)
        peak = self.gain_db(f0)
        level = peak - HALF_POWER_DB

        def crossing(start, stop):
            if (self.gain_db(start) - level) * (self.gain_db(stop) - level) > 0:
                raise MeasureError(f"model at VB = {self.blocks.vb:.4g} V has no half-power point "
                                   f"between {start:.4g} and {stop:.4g} Hz")
            return brentq(lambda f: self.gain_db(f) - level, start, stop, xtol=1e-15, rtol=TOLERANCE)

        f_lo, f_hi = crossing(F_LOW, f0), crossing(f0, F_HIGH)
        return Response(f0=f0, q=f0 / (f_hi - f_lo), gain_db=peak, f_lo=f_lo, f_hi=f_hi)


def ideal_f0(g, passives):
    return g / (2 * math.pi * math.sqrt(passives.c * passives.cs))


def ideal_q(g, passives):
    return math.sqrt(passives.c / passives.cs) / (g * passives.r)
