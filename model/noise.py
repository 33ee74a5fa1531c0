# Output noise from the held blocks

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius
from scipy.integrate import simpson

from gyrator.measure import MeasureError
from gyrator.post import read_sweep
from model.blocks import interpolate

NODES = "abc"
PARTS = ["a", "b", "c", "r", "rz", "out"]

# Slack on the correlation coefficient of two held-node currents, for the rounding of separate runs
CORRELATION_SLACK = 1e-3

# Points over the band when the output noise is integrated
BAND_POINTS = 401


@dataclass(frozen=True)
class NoiseSources:
    """Noise of the held blocks at one VB, as power spectral densities per frequency.

    currents[k, i, j] is the real part of the cross-spectrum of the currents that the blocks push
    into held nodes i and j (A^2/Hz), and out the output amplifier's own noise at OUT (V^2/Hz).
    """

    vb: float
    freq: np.ndarray
    currents: np.ndarray
    out: np.ndarray

    def at(self, f):
        return interpolate(self.freq, self.currents, f), interpolate(self.freq, self.out, f)


def temperature(header):
    """The corner's temperature in K, from the .temp line of its header."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise MeasureError(f"{header} holds {len(found)} .temp lines, not one")
    return float(found[0]) + zero_Celsius


def read_spectrum(path):
    """Noise density squared, from a wrdata file of onoise_spectrum in V/sqrt(Hz)."""
    record = read_sweep(str(path), "frequency")
    density = record.vector("onoise_spectrum")
    if np.iscomplexobj(density) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError(f"{record.path}: onoise_spectrum is not a real, finite, non-negative density")
    return record.scale, density ** 2


def read_sources(folder, tag, vb):
    """Held-node current cross-spectra and the output amplifier's noise from the seven .noise runs."""
    spectra = {}
    for name in ["a", "b", "c", "ab", "ac", "bc", "out"]:
        freq, spectra[name] = read_spectrum(Path(folder) / f"noise_{tag}_{name}.txt")
        if name == "a":
            first = freq
        elif not np.array_equal(freq, first):
            raise MeasureError(f"the noise runs of point {tag} differ in frequency")

    # Take each cross-spectrum from the noise of the sum, less the two alone
    currents = np.zeros((len(first), 3, 3))
    for i, row in enumerate(NODES):
        currents[:, i, i] = spectra[row]
        for j in range(i + 1, 3):
            column = NODES[j]
            cross = (spectra[row + column] - spectra[row] - spectra[column]) / 2
            limit = np.sqrt(spectra[row] * spectra[column])
            if np.any(np.abs(cross) > (1 + CORRELATION_SLACK) * limit):
                raise MeasureError(f"noise of point {tag}: the currents of nodes {row.upper()} and "
                                   f"{column.upper()} are correlated beyond 1, so a figure is garbled")
            currents[:, i, j] = currents[:, j, i] = cross
    return NoiseSources(vb=vb, freq=first, currents=currents, out=spectra["out"])


def passive_currents(passives, kelvin, f):
    """Thermal noise currents of R into node B and of Rz, through C, into node C, in A^2/Hz."""
    s = 2j * math.pi * f
    four_kt = 4 * Boltzmann * kelvin
    branch = s * passives.c / (1 + s * passives.c * passives.rz)
    return np.diag([0.0, four_kt / passives.r, four_kt * passives.rz * abs(branch) ** 2])


def output_density(resonator, sources, kelvin, f, part=None):
    """Noise at OUT in V^2/Hz: every current into A, B and C through the nodal equations, plus the
    output amplifier's own, or only the part named (a node's current, "r", "rz" or "out")."""
    matrix, _ = resonator.node_matrix(f)
    transfer = resonator.blocks.at("a_out", f) * np.linalg.inv(matrix)[1]
    currents, out = sources.at(f) if sources else (np.zeros((3, 3)), 0.0)
    thermal = passive_currents(resonator.passives, kelvin, f)
    if part is not None:
        keep = np.zeros((3, 3))
        if part in NODES:
            keep[NODES.index(part), NODES.index(part)] = 1
        currents = currents * keep
        thermal = thermal * np.diag([0.0, part == "r", part == "rz"])
        out = out if part == "out" else 0.0
    return float((transfer @ (currents + thermal) @ transfer.conj()).real + out)


def band_noise(resonator, sources, kelvin, f_lo, f_hi, points=BAND_POINTS, part=None):
    """RMS noise at OUT between f_lo and f_hi, in V, integrated on a geometric grid in log f."""
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"noise band {f_lo:.4g} to {f_hi:.4g} Hz is empty")
    freq = np.geomspace(f_lo, f_hi, points)
    density = np.array([output_density(resonator, sources, kelvin, f, part) for f in freq])
    return math.sqrt(simpson(density * freq, x=np.log(freq)))


def spectrum_noise(freq, density, f_lo, f_hi, points=BAND_POINTS):
    """RMS of a sampled noise density (V^2/Hz) between f_lo and f_hi, in V."""
    if not freq[0] <= f_lo < f_hi <= freq[-1]:
        raise MeasureError(f"noise band {f_lo:.4g} to {f_hi:.4g} Hz lies outside the spectrum's "
                           f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    grid = np.geomspace(f_lo, f_hi, points)
    return math.sqrt(simpson(np.interp(grid, freq, density) * grid, x=np.log(grid)))
