# Block figures from the held-node sweeps

import math
from dataclasses import dataclass

import numpy as np

from gyrator.measure import MeasureError
from gyrator.post import read_sweep

# Sweep points at which figures are quoted: the lowest for conductances and gains, the next for capacitances
LOW_INDEX = 0
HIGH_INDEX = 1


@dataclass(frozen=True)
class Passives:
    """Resonator passives at the corner: Cs and C in F, R and Rz in Ohm."""

    cs: float
    c: float
    r: float
    rz: float


@dataclass(frozen=True)
class Blocks:
    """Small-signal figures of the gyrator at one VB, each a complex value per frequency.

    g_a and g_b are the currents into node C per volt on w2 and w3, g1_a and g1_b those into
    nodes A and B per volt on w1, with the signs of the textbook gyrator taken out, so that
    all four are near g. aw1 to aw3 are the w buffer gains with their real loads, y_a to y_c
    the admittances that the blocks put on nodes A, B and C, and a_out the output amplifier's gain.
    """

    vb: float
    freq: np.ndarray
    g_a: np.ndarray
    g_b: np.ndarray
    g1_a: np.ndarray
    g1_b: np.ndarray
    aw1: np.ndarray
    aw2: np.ndarray
    aw3: np.ndarray
    y_a: np.ndarray
    y_b: np.ndarray
    y_c: np.ndarray
    a_out: np.ndarray
    mrc_g: dict
    mrc_gs: dict
    rin: dict

    def at(self, name, f):
        """A figure at frequency f, linear in f between the swept points and beyond them."""
        values = getattr(self, name)
        return interpolate(self.freq, values, f)


def interpolate(freq, values, f):
    f = np.asarray(f, dtype=float)
    k = np.clip(np.searchsorted(freq, f) - 1, 0, len(freq) - 2)
    share = (f - freq[k]) / (freq[k + 1] - freq[k])
    return values[k] + share * (values[k + 1] - values[k])


GYRATION = ("g_a", "g_b", "g1_a", "g1_b")


def _sweep(path, names):
    record = read_sweep(str(path), "frequency")
    vectors = {name: record.vector(name) for name in names}
    for name, values in vectors.items():
        if not np.iscomplexobj(values):
            raise MeasureError(f"{record.path}: {name} is real; the block sweeps write complex vectors")
    return record.scale, vectors


def _ratio(numerator, denominator, what):
    if np.any(np.abs(denominator) == 0):
        raise MeasureError(f"{what}: the reference is exactly zero")
    return numerator / denominator


def _check_positive(name, values, vb):
    low = values[LOW_INDEX].real
    if not (math.isfinite(low) and low > 0):
        raise MeasureError(f"{name} at VB = {vb:.4g} V is {low:.4g}, not positive")


def _check_finite(name, values, vb):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} at VB = {vb:.4g} V is not finite")


def gyrating(blocks):
    """Whether all four gyration conductances are positive, so that the gyrator is an inductor."""
    return all(getattr(blocks, name)[LOW_INDEX].real > 0 for name in GYRATION)


def meter(instance, port):
    return f"i(v.x1.vm_{instance}_{port})"


def read_point(folder, index, vb):
    """The figures of one VB from its three held-node sweeps."""
    probes_a = ["v(w2)", "i(vha)", "i(vhc)", meter("xg", "a_sense")]
    probes_b = ["v(w3)", "v(out)", "i(vhb)", "i(vhc)", meter("xg", "b_sense")]
    probes_c = ["v(w1)", "v(p2)", "v(n2)", "v(p3)", "v(n3)", "i(vha)", "i(vhb)", "i(vhc)",
                meter("xm2", "v1"), meter("xm2", "outa"), meter("xm2", "outb"),
                meter("xm4", "v1"), meter("xm4", "outa"), meter("xm4", "outb")]
    freq, a = _sweep(folder / f"a_{index}.txt", probes_a)
    freq_b, b = _sweep(folder / f"b_{index}.txt", probes_b)
    freq_c, c = _sweep(folder / f"c_{index}.txt", probes_c)
    if not (np.array_equal(freq, freq_b) and np.array_equal(freq, freq_c)):
        raise MeasureError(f"the sweeps of point {index} differ in frequency")

    # Output currents of MRC2 and MRC4 into their CDBA inputs
    out_a2, out_b2 = -c[meter("xm2", "outa")], -c[meter("xm2", "outb")]
    out_a4, out_b4 = -c[meter("xm4", "outa")], -c[meter("xm4", "outb")]
    w1, w2, w3 = c["v(w1)"], a["v(w2)"], b["v(w3)"]

    blocks = Blocks(
        vb=vb,
        freq=freq,
        g_a=_ratio(-a["i(vhc)"], w2, "g_a"),
        g_b=_ratio(b["i(vhc)"], w3, "g_b"),
        g1_a=_ratio(c["i(vha)"], w1, "g1_a"),
        g1_b=_ratio(-c["i(vhb)"], w1, "g1_b"),
        aw1=w1,
        aw2=w2,
        aw3=w3,
        y_a=-a["i(vha)"],
        y_b=-b["i(vhb)"],
        y_c=-c["i(vhc)"],
        a_out=b["v(out)"],
        mrc_g={"mrc2": _ratio(out_a2 - out_b2, w1, "MRC2 g"), "mrc4": _ratio(out_a4 - out_b4, w1, "MRC4 g")},
        mrc_gs={"mrc1": _ratio(a[meter("xg", "a_sense")], w2, "MRC1 Gs"),
                "mrc2": _ratio(out_a2 + out_b2, w1, "MRC2 Gs"),
                "mrc3": _ratio(b[meter("xg", "b_sense")], w3, "MRC3 Gs"),
                "mrc4": _ratio(out_a4 + out_b4, w1, "MRC4 Gs")},
        rin={"p2": _ratio(c["v(p2)"], out_a2, "rin p2"), "n2": _ratio(c["v(n2)"], out_b2, "rin n2"),
             "p3": _ratio(c["v(p3)"], out_b4, "rin p3"), "n3": _ratio(c["v(n3)"], out_a4, "rin n3")},
    )
    # A gyration conductance through zero is a finding about the blocks, which the bench
    # reports, while a buffer gain that is not positive can only be a misread sweep
    for name in GYRATION:
        _check_finite(name, getattr(blocks, name), vb)
    for name in ["aw1", "aw2", "aw3", "a_out"]:
        _check_positive(name, getattr(blocks, name), vb)
    return blocks


def read_passives(path, sources):
    """Cs, C, R and Rz from the currents of their own 1 V sources."""
    names = [f"i({source})" for group in sources.values() for source in group]
    freq, currents = _sweep(path, names)
    omega = 2 * math.pi * freq[LOW_INDEX]

    # Take the current into each device, the negative of its source's current
    admittance = {role: sum(-currents[f"i({source})"][LOW_INDEX] for source in group)
                  for role, group in sources.items()}
    values = Passives(cs=admittance["cs"].imag / omega, c=admittance["c"].imag / omega,
                      r=1 / admittance["r"].real, rz=1 / admittance["rz"].real)
    for name, value in vars(values).items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{path}: {name} is {value:.4g}, not positive")
    return values


def read_output_impedance(path, node):
    freq, vectors = _sweep(path, [f"v({node})"])
    return freq, vectors[f"v({node})"]
