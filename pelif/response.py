"""AC figures: band-pass peak, notch, all-pass, response error against the ideal biquad, gain."""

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


class Notch(NamedTuple):
    depth_db: float
    f_min: float


class Deviation(NamedTuple):
    worst_db: float
    f_worst: float
    min_db: float
    max_db: float


class Balance(NamedTuple):
    gain_error_pct: float
    phase_deg: float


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


def notch_depth(f, h, f_ref):
    """(depth_db, f_min): |h| at f_ref over |h| at the notch minimum, in dB."""
    f, db = _sweep(f, h, "h")
    ref_db = _interpolate_db(f, db, as_scalar(f_ref, "f_ref", positive=True), "h")

    k = int(np.argmin(db))
    if k == 0 or k == f.size - 1:
        raise MeasurementError(
            f"notch minimum at the {'first' if k == 0 else 'last'} sample "
            f"({f[k]:.6g} Hz), so it is not inside the sweep")
    x_min, top = _vertex(np.log10(f[k - 1:k + 2]), -db[k - 1:k + 2])
    return Notch(ref_db + top, float(10.0 ** x_min))


def allpass_deviation_db(f, h, f_lo, f_hi):
    """(worst_db, f_worst, min_db, max_db) of |h| against 0 dB from f_lo to f_hi.

    worst_db keeps its sign. The band edges are interpolated, so they count
    even when they fall between samples.
    """
    f, db = _sweep(f, h, "h")
    f_lo = as_scalar(f_lo, "f_lo", positive=True)
    f_hi = as_scalar(f_hi, "f_hi", positive=True)
    if f_lo >= f_hi:
        raise MeasurementError(f"band from {f_lo:.6g} Hz to {f_hi:.6g} Hz is empty or reversed")
    edges_db = [_interpolate_db(f, db, f_lo, "h"), _interpolate_db(f, db, f_hi, "h")]

    inside = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{np.count_nonzero(inside)} samples from {f_lo:.6g} Hz "
                               f"to {f_hi:.6g} Hz, at least 3 are needed")
    band_f = np.concatenate(([f_lo], f[inside], [f_hi]))
    band_db = np.concatenate(([edges_db[0]], db[inside], [edges_db[1]]))

    k = int(np.argmax(np.abs(band_db)))
    return Deviation(float(band_db[k]), float(band_f[k]),
                     float(band_db.min()), float(band_db.max()))


def phase_deg_at(f, h, f_at):
    """Phase of complex h at f_at in degrees, unwrapped from the first sample."""
    f, _ = _sweep(f, h, "h")
    phase = _unwrapped_phase(h, "h")
    return _interpolate_phase(f, phase, as_scalar(f_at, "f_at", positive=True), "h")


def balance_at(f, a, b, f_at):
    """(gain_error_pct, phase_deg) of a against -b at f_at.

    For two outputs that should be equal and opposite there, such as LP and
    HP at f0. gain_error_pct is 100 (|a|/|b| - 1) and phase_deg the angle of
    a / (-b), in (-180, 180].
    """
    f_at = as_scalar(f_at, "f_at", positive=True)
    f, a_db = _sweep(f, a, "a")
    _, b_db = _sweep(f, b, "b")
    a_phase = _interpolate_phase(f, _unwrapped_phase(a, "a"), f_at, "a")
    b_phase = _interpolate_phase(f, _unwrapped_phase(b, "b"), f_at, "b")

    ratio_db = _interpolate_db(f, a_db, f_at, "a") - _interpolate_db(f, b_db, f_at, "b")
    angle = a_phase - b_phase - 180.0
    return Balance(100.0 * (10.0 ** (ratio_db / 20.0) - 1.0), 180.0 - (180.0 - angle) % 360.0)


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


def _unwrapped_phase(h, name):
    # h has already been through _sweep, so only its type is checked here.
    h = np.asarray(h)
    if not np.iscomplexobj(h):
        raise MeasurementError(f"{name} is real (magnitude only), so it has no phase")
    phase = np.unwrap(np.angle(h))

    # np.angle gives -pi for a negative real part with an imaginary part of
    # -0.0, so the start is moved into (-pi, pi].
    if phase[0] <= -math.pi:
        phase += 2.0 * math.pi
    return np.degrees(phase)


def _interpolate_phase(f, phase, f_at, name):
    tolerance = 1e-9 * f_at
    if f_at < f[0] - tolerance or f_at > f[-1] + tolerance:
        raise MeasurementError(
            f"{name}: {f_at:.6g} Hz lies outside the sweep ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    return float(np.interp(math.log10(f_at), np.log10(f), phase))


# Sections of a cascade, each from its own outputs

class Section(NamedTuple):
    f0: float
    q: float


def ratio_f0(f, lp, hp):
    """f0 of a biquad from its LP and HP outputs: where |hp/lp| crosses 1.

    hp/lp is -(f/f0)^2 whatever drives the biquad, so a section inside a
    cascade can be measured from its own pins. The ratio must cross 1
    exactly once, upwards, inside the sweep.
    """
    f, lp_db = _sweep(f, lp, "lp")
    _, hp_db = _sweep(f, hp, "hp")
    ratio_db = hp_db - lp_db

    above = ratio_db >= 0.0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasurementError(
            f"|hp/lp| stays {'above' if above[0] else 'below'} 1 over the sweep, so f0 is not inside it")
    if changes.size > 1:
        raise MeasurementError(f"|hp/lp| crosses 1 {changes.size} times, so f0 is not unique")
    j = int(changes[0])
    if not above[j + 1]:
        raise MeasurementError(f"|hp/lp| falls through 1 near {f[j]:.6g} Hz, so lp and hp are swapped")

    # The ratio rises at 40 dB a decade, so a straight line in log f is exact.
    x = np.log10(f)
    return float(10.0 ** _crossing(x, ratio_db, j, j + 1, 0.0))


def lowpass_q(f, lp, f0, f_ref):
    """Q of a biquad from its LP output alone: |lp| at f0 against |lp| at f_ref below it.

    For the ideal LP of any passband gain, m = |lp(f0)|/|lp(f_ref)| and
    x = f_ref/f0 give Q = sqrt(m^2 - x^2)/(1 - x^2), which is exact, so
    f_ref need not lie far under f0.
    """
    f0 = as_scalar(f0, "f0", positive=True)
    f_ref = as_scalar(f_ref, "f_ref", positive=True)
    if f_ref >= f0:
        raise MeasurementError(f"f_ref ({f_ref:.6g} Hz) must lie below f0 ({f0:.6g} Hz)")
    f, db = _sweep(f, lp, "lp")
    m = 10.0 ** ((_interpolate_db(f, db, f0, "lp") - _interpolate_db(f, db, f_ref, "lp")) / 20.0)
    x = f_ref / f0
    if m <= x:
        raise MeasurementError(f"|lp| at f0 is {m:.4g} times that at f_ref, under {x:.4g}, which no biquad gives")
    return float(math.sqrt(m * m - x * x) / (1.0 - x * x))


def ratio_q(f, lp, bp, f0):
    """Q of a biquad from its LP and BP outputs: bp/lp is s/(w0 Q), so |bp/lp| is 1/Q at f0."""
    f0 = as_scalar(f0, "f0", positive=True)
    f, _ = _sweep(f, lp, "lp")
    _sweep(f, bp, "bp")
    ratio = np.asarray(bp) / np.asarray(lp)
    _, ratio_db = _sweep(f, ratio, "bp/lp")
    return float(10.0 ** (-_interpolate_db(f, ratio_db, f0, "bp/lp") / 20.0))


def cascade_bandpass(f, sections):
    """Complex product of the ideal band-pass biquads of the sections, each of unity peak gain."""
    if len(sections) == 0:
        raise MeasurementError("a cascade needs at least one section")
    product = np.ones(np.shape(f), dtype=complex)
    for f0, q in sections:
        product = product * ideal_biquad(f, f0, q)[1]
    return product


def cascade_error_db(f, bp, sections, f_centre):
    """Worst |measured - ideal| in dB of a cascade's band-pass at f_centre/4, f_centre and 4 f_centre.

    The ideal is the product of the sections' ideal band-pass biquads, so a
    gain error at the centre counts as well as the shape. Returns
    (error_db, point, errors_db) with point one of "f0/4", "f0", "4f0".
    """
    f_centre = as_scalar(f_centre, "f_centre", positive=True)
    f, db = _sweep(f, bp, "bp")
    points = (("f0/4", f_centre / 4.0), ("f0", f_centre), ("4f0", 4.0 * f_centre))

    errors = {}
    for name, f_at in points:
        measured = _interpolate_db(f, db, f_at, "bp")
        ideal = cascade_bandpass(np.array([f_at]), sections)[0]
        errors[name] = measured - 20.0 * math.log10(abs(ideal))

    worst = max(errors, key=lambda name: abs(errors[name]))
    return ResponseError(abs(errors[worst]), worst, errors)
