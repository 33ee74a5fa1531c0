# Filter measurements

import math
from dataclasses import dataclass

import numpy as np

# Half power rather than a round 3 dB, so that Q = f0 / (f_hi - f_lo) is exact for a second-order band-pass.
HALF_POWER_DB = 10 * math.log10(2)
POINTS_PER_PERIOD = 128
COUNTER_SATURATION = 1023


class MeasureError(ValueError):
    """A figure cannot be measured from the record given."""


@dataclass(frozen=True)
class Peak:
    f0: float
    gain_db: float
    f_lo: float
    f_hi: float
    q: float


# Input checks

def _finite(name, values):
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _sweep(freq, h):
    freq = _finite("frequency", np.asarray(freq, dtype=float))
    h = _finite("response", np.asarray(h, dtype=complex))
    if len(freq) != len(h):
        raise MeasureError(f"{len(freq)} frequencies but {len(h)} response points")
    if len(freq) < 5:
        raise MeasureError(f"sweep of {len(freq)} points is too short (5 at least)")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(np.abs(h) == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return freq, h


def _record(t, v, name="signal"):
    t = _finite("time", np.asarray(t, dtype=float))
    v = _finite(name, np.asarray(v, dtype=float))
    if len(t) != len(v):
        raise MeasureError(f"{len(t)} time points but {len(v)} samples of {name}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")

    # Keep the later sample of a repeated time point, because the interpolation below divides by each step.
    advancing = np.append(np.diff(t) > 0, True)
    t, v = t[advancing], v[advancing]
    if len(t) < 3:
        raise MeasureError(f"record of {len(t)} time points is too short")
    return t, v


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")


def _whole(name, value):
    if isinstance(value, bool) or int(value) != value or value < 1:
        raise MeasureError(f"{name} must be a positive whole number, got {value}")
    return int(value)


# Resampling and DFT

def _resample(t, v, grid):
    """Cubic Hermite interpolation with the slope of the parabola through each point and its neighbours."""
    step = np.diff(t)
    secant = np.diff(v) / step

    slope = np.empty_like(v)
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])
    slope[0], slope[-1] = secant[0], secant[-1]

    i = np.clip(np.searchsorted(t, grid, side="right") - 1, 0, len(t) - 2)
    s = (grid - t[i]) / step[i]
    return ((1 + 2 * s) * (1 - s) ** 2 * v[i]
            + s * (1 - s) ** 2 * step[i] * slope[i]
            + s ** 2 * (3 - 2 * s) * v[i + 1]
            + s ** 2 * (s - 1) * step[i] * slope[i + 1])


def _window(t, v, f, t_first, periods):
    """Uniform samples over whole periods from t_first, or an error if the record does not cover them."""
    t_last = t_first + periods / f
    slack = 1e-9 / f
    if t_first < t[0] - slack or t_last > t[-1] + slack:
        raise MeasureError(f"record {t[0]:.6g} s to {t[-1]:.6g} s does not cover {periods} periods "
                           f"from {t_first:.6g} s")
    grid = t_first + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f)
    return grid, _resample(t, v, grid)


def _phasor(grid, samples, f):
    """Complex amplitude A exp(j phi) of A cos(2 pi f t + phi)."""
    return 2 * np.mean(samples * np.exp(-2j * np.pi * f * grid))


def _last_periods(t, v, f, periods):
    _positive("frequency", f)
    periods = _whole("periods", periods)
    return _window(t, v, f, t[-1] - periods / f, periods)


# AC sweep

def peak_response(freq, h):
    """f0, peak gain, half-power frequencies and Q of a band-pass response."""
    freq, h = _sweep(freq, h)
    log_f = np.log10(freq)
    db = 20 * np.log10(np.abs(h))

    # Refine the peak by a parabola in log f
    k = int(np.argmax(db))
    if k == 0 or k == len(db) - 1:
        raise MeasureError(f"peak at the edge of the sweep ({freq[k]:.6g} Hz)")
    a, b, c = np.polyfit(log_f[k - 1:k + 2], db[k - 1:k + 2], 2)
    if a >= 0:
        raise MeasureError(f"flat peak near {freq[k]:.6g} Hz")
    log_f0 = -b / (2 * a)
    gain_db = c - b * b / (4 * a)
    level = gain_db - HALF_POWER_DB

    # Find the half-power crossings on both sides
    below = np.flatnonzero(db[:k] < level)
    above = np.flatnonzero(db[k + 1:] < level)
    if len(below) == 0:
        raise MeasureError("no -3 dB crossing below the peak")
    if len(above) == 0:
        raise MeasureError("no -3 dB crossing above the peak")
    lo, hi = below[-1], k + 1 + above[0]

    def crossing(i, j):
        return 10 ** (log_f[i] + (level - db[i]) * (log_f[j] - log_f[i]) / (db[j] - db[i]))

    f0 = 10 ** log_f0
    f_lo, f_hi = crossing(lo, lo + 1), crossing(hi - 1, hi)
    return Peak(f0=f0, gain_db=gain_db, f_lo=f_lo, f_hi=f_hi, q=f0 / (f_hi - f_lo))


# Transient tones

def tone(t, v, f, periods):
    """Amplitude and phase (rad, cosine at t = 0) of the component at f over the last whole periods."""
    t, v = _record(t, v)
    grid, samples = _last_periods(t, v, f, periods)
    x = _phasor(grid, samples, f)
    return abs(x), float(np.angle(x))


def thd_dbc(t, v, f, periods, harmonics=9):
    """Power of harmonics 2 to N over the fundamental, in dBc."""
    t, v = _record(t, v)
    harmonics = _whole("harmonics", harmonics)
    if harmonics < 2 or 2 * harmonics >= POINTS_PER_PERIOD:
        raise MeasureError(f"cannot resolve {harmonics} harmonics")
    grid, samples = _last_periods(t, v, f, periods)

    power = np.array([abs(_phasor(grid, samples, n * f)) ** 2 for n in range(1, harmonics + 1)])
    if power[0] == 0:
        raise MeasureError(f"no component at {f:.6g} Hz")
    if power[1:].sum() == 0:
        raise MeasureError("no harmonic power at all, so THD has no finite value")
    return 10 * math.log10(power[1:].sum() / power[0])


def gain_db(t, vin, vout, f, periods):
    """Output over input amplitude at f, in dB."""
    a_in, _ = tone(t, vin, f, periods)
    a_out, _ = tone(t, vout, f, periods)
    if a_in == 0:
        raise MeasureError(f"no input component at {f:.6g} Hz")
    if a_out == 0:
        raise MeasureError(f"no output component at {f:.6g} Hz")
    return 20 * math.log10(a_out / a_in)


def wakeup_time(t, v, f, t_start, tolerance_db=1.0):
    """Time from t_start until the amplitude at f stays within tolerance of its final value."""
    t, v = _record(t, v)
    _positive("frequency", f)
    _positive("tolerance", tolerance_db)
    if not math.isfinite(t_start):
        raise MeasureError("start time must be finite")

    # Measure the amplitude of each whole period
    count = math.floor((t[-1] - t_start) * f * (1 + 1e-9))
    if count < 6:
        raise MeasureError(f"only {max(count, 0)} whole periods after the start (6 at least)")
    amplitude = np.array([abs(_phasor(*_window(t, v, f, t_start + k / f, 1), f)) for k in range(count)])
    if np.any(amplitude[-3:] == 0):
        raise MeasureError(f"no component at {f:.6g} Hz at the end of the record")

    # Take a silent period as infinitely far below, because the output may still be off early on.
    with np.errstate(divide="ignore"):
        level_db = 20 * np.log10(amplitude)

    # Check that the last three periods agree
    spread = level_db[-3:].max() - level_db[-3:].min()
    if spread > tolerance_db / 10:
        raise MeasureError(f"output not steady: last 3 periods differ by {spread:.3g} dB")
    final_db = 20 * math.log10(abs(_phasor(*_window(t, v, f, t_start + (count - 3) / f, 3), f)))

    # Find the last period outside tolerance
    outside = np.flatnonzero(np.abs(level_db - final_db) > tolerance_db)
    if len(outside) == 0:
        return 0.0
    return (outside[-1] + 1) / f


# Test-mode counter

def code_error_pct(code, f_clk, f_ref, periods=8):
    """Distance of the counter's frequency from f_ref, in percent of f_ref."""
    _positive("clock frequency", f_clk)
    _positive("reference frequency", f_ref)
    periods = _whole("periods", periods)
    if isinstance(code, bool) or not math.isfinite(code) or int(code) != code:
        raise MeasureError(f"code must be a whole number, got {code}")
    if code >= COUNTER_SATURATION:
        raise MeasureError(f"code {int(code)} is the counter's saturation (no oscillation counted)")
    if code < 1:
        raise MeasureError(f"code must be positive, got {int(code)}")

    f_code = periods * f_clk / code
    return 100 * abs(f_code - f_ref) / f_ref


# Worst case over runs

def worst(values, key=max):
    """The worst of several runs, max or min as the row's limit demands."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("NaN or infinite value among the runs")
    return key(values)
