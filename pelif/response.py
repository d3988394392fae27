"""AC figures: band-pass peak, response error against the ideal biquad, gain."""

import math
from typing import NamedTuple

import numpy as np

from .data import MeasurementError, as_axis, as_scalar, as_vector, same_length

HALF_POWER_DB = 10.0 * math.log10(0.5)
MIN_SWEEP_POINTS = 10


class Peak(NamedTuple):
    f0: float
    q: float
    peak_gain: float


class ResponseError(NamedTuple):
    error_db: float
    point: str
    errors_db: dict


def ideal_biquad(f, f0, q):
    """Complex (LP, BP, HP) of the ideal biquad with unity passband gain."""
    f0 = as_scalar(f0, "f0", positive=True)
    q = as_scalar(q, "q", positive=True)
    s = 1j * np.asarray(f, dtype=float) / f0
    d = s * s + s / q + 1.0
    return 1.0 / d, (s / q) / d, s * s / d


def bandpass_peak(f, bp):
    """(f0, q, peak_gain) of a sampled band-pass response, complex or magnitude."""
    f, db = _sweep(f, bp, "bp")
    k, f0, peak_db = _peak(f, db)
    f_lo, f_hi = _half_power_points(f, db, k, peak_db)
    return Peak(f0, f0 / (f_hi - f_lo), float(10.0 ** (peak_db / 20.0)))


def half_power_points(f, bp):
    """(f_lo, f_hi), the -3 dB frequencies below and above the band-pass peak."""
    f, db = _sweep(f, bp, "bp")
    k, _, peak_db = _peak(f, db)
    return _half_power_points(f, db, k, peak_db)


def response_error_db(f, lp, bp, hp, f0, q):
    """Worst |measured - ideal| in dB of LP at f0/4, BP at f0 and HP at 4 f0.

    Returns (error_db, point, errors_db) with point one of "lp", "bp", "hp"
    and errors_db the signed difference (measured minus ideal) at each.
    """
    f0 = as_scalar(f0, "f0", positive=True)
    q = as_scalar(q, "q", positive=True)
    points = (("lp", lp, 0, f0 / 4.0), ("bp", bp, 1, f0), ("hp", hp, 2, 4.0 * f0))

    errors = {}
    for name, h, output, f_at in points:
        sweep, db = _sweep(f, h, name)
        measured = _interpolate_db(sweep, db, f_at, name)
        ideal = ideal_biquad(np.array([f_at]), f0, q)[output][0]
        errors[name] = measured - 20.0 * math.log10(abs(ideal))

    worst = max(errors, key=lambda name: abs(errors[name]))
    return ResponseError(abs(errors[worst]), worst, errors)


def gain_db_at(f, h, f_at):
    """Magnitude of h in dB at f_at."""
    f, db = _sweep(f, h, "h")
    return _interpolate_db(f, db, as_scalar(f_at, "f_at", positive=True), "h")


def freq_error_pct(f_meas, f_ref):
    """100 |f_meas - f_ref| / f_ref."""
    f_meas = as_scalar(f_meas, "f_meas")
    f_ref = as_scalar(f_ref, "f_ref", positive=True)
    return 100.0 * abs(f_meas - f_ref) / f_ref


# Helpers

def _sweep(f, h, name):
    f = as_axis(f, "f", MIN_SWEEP_POINTS)
    if f[0] <= 0:
        raise MeasurementError("f must be positive for a log-frequency sweep")
    h = as_vector(h, name, allow_complex=True)
    same_length(f, h, ("f", name))
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{name} is zero at {f[np.argmin(magnitude)]:.6g} Hz, no dB value")
    return f, 20.0 * np.log10(magnitude)


def _peak(f, db):
    k = int(np.argmax(db))
    if k == 0 or k == f.size - 1:
        raise MeasurementError(
            f"band-pass peak at the {'first' if k == 0 else 'last'} sample "
            f"({f[k]:.6g} Hz), so it is not inside the sweep")
    x_peak, peak_db = _vertex(np.log10(f[k - 1:k + 2]), db[k - 1:k + 2])
    return k, float(10.0 ** x_peak), peak_db


def _vertex(x, y):
    # A parabola on log f against dB through the top three samples. If they
    # are collinear or the curve opens upwards, the top sample is kept.
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(x[1]), float(y[1])
    offset = min(max(-b / (2.0 * a), x[0] - x[1]), x[2] - x[1])
    return float(x[1] + offset), float(a * offset * offset + b * offset + c)


def _half_power_points(f, db, k, peak_db):
    level = peak_db + HALF_POWER_DB
    x = np.log10(f)

    below = np.nonzero(db[:k] < level)[0]
    if below.size == 0:
        raise MeasurementError("no -3 dB point below the peak inside the sweep")
    j = below[-1]
    x_lo = _crossing(x, db, j, j + 1, level)

    above = np.nonzero(db[k + 1:] < level)[0]
    if above.size == 0:
        raise MeasurementError("no -3 dB point above the peak inside the sweep")
    j = k + 1 + above[0]
    x_hi = _crossing(x, db, j - 1, j, level)
    return float(10.0 ** x_lo), float(10.0 ** x_hi)


def _crossing(x, y, left, right, level):
    return x[left] + (level - y[left]) * (x[right] - x[left]) / (y[right] - y[left])


def _interpolate_db(f, db, f_at, name):
    # Quadratic in log f through the three nearest samples, which follows the
    # curvature at a resonance far better than a straight line at 50 points
    # per decade.
    tolerance = 1e-9 * f_at
    if f_at < f[0] - tolerance or f_at > f[-1] + tolerance:
        raise MeasurementError(
            f"{name}: {f_at:.6g} Hz lies outside the sweep ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    x = np.log10(f)
    x_at = math.log10(f_at)
    nearest = int(np.argmin(np.abs(x - x_at)))
    start = min(max(nearest - 1, 0), x.size - 3)
    xs, ys = x[start:start + 3], db[start:start + 3]

    value = 0.0
    for i in range(3):
        weight = 1.0
        for j in range(3):
            if j != i:
                weight *= (x_at - xs[j]) / (xs[i] - xs[j])
        value += weight * ys[i]
    return float(value)
