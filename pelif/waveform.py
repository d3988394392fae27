"""Transient figures: THD, oscillation frequency and amplitude, start-up time."""

import math
from typing import NamedTuple

import numpy as np

from .data import MeasurementError, as_axis, as_scalar, as_vector, same_length

MIN_THD_PERIODS = 4
SIGNAL_FLOOR = 1e-9
HYSTERESIS = 0.1
ENVELOPE_SAMPLES = 64


class Oscillation(NamedTuple):
    frequency: float
    amplitude: float
    mean: float
    t_first: float
    t_last: float


def thd_db(t, x, f_fund, n_harmonics=9, samples_per_period=256):
    """THD in dB of harmonics 2 .. n_harmonics against the fundamental.

    The last whole number of periods is resampled onto a uniform grid of
    samples_per_period points a period, so every harmonic falls on a bin.
    """
    t, x = _waveform(t, x)
    f_fund = as_scalar(f_fund, "f_fund", positive=True)
    if int(n_harmonics) != n_harmonics or n_harmonics < 2:
        raise MeasurementError(f"n_harmonics must be an integer of at least 2, got {n_harmonics}")
    n_harmonics = int(n_harmonics)
    if int(samples_per_period) != samples_per_period or samples_per_period <= 2 * n_harmonics:
        raise MeasurementError("samples_per_period must exceed twice n_harmonics")
    samples_per_period = int(samples_per_period)

    # window
    period = 1.0 / f_fund
    periods = math.floor((t[-1] - t[0]) / period * (1.0 + 1e-9))
    if periods < MIN_THD_PERIODS:
        raise MeasurementError(
            f"{(t[-1] - t[0]) / period:.2f} periods of {f_fund:.6g} Hz in the record, "
            f"at least {MIN_THD_PERIODS} are needed")
    grid = t[-1] - period * periods + np.arange(periods * samples_per_period) * (period / samples_per_period)
    window = np.interp(grid, t, x)
    y = window - window.mean()

    # spectrum
    spectrum = np.fft.rfft(y)
    power = np.abs(spectrum[np.arange(1, n_harmonics + 1) * periods]) ** 2
    fundamental = 2.0 * math.sqrt(power[0]) / y.size
    if fundamental <= SIGNAL_FLOOR * np.max(np.abs(window)):
        raise MeasurementError(f"no signal at {f_fund:.6g} Hz (fundamental {fundamental:.3g})")

    # An exactly clean tone would give log10(0); its value is held at -300 dB.
    harmonics = max(float(power[1:].sum()), power[0] * 1e-30)
    return float(10.0 * math.log10(harmonics / power[0]))


def oscillation(t, x, n_periods=16):
    """Frequency and amplitude of a steady oscillation from its last n_periods.

    Rising crossings of the window's mean are interpolated linearly. A
    crossing counts only after the signal has fallen a tenth of the
    amplitude below the mean, so ripple on a slow edge is not counted twice.
    """
    t, x = _waveform(t, x)
    if int(n_periods) != n_periods or n_periods < 1:
        raise MeasurementError(f"n_periods must be a positive integer, got {n_periods}")
    n_periods = int(n_periods)

    # first guess from the last quarter
    tail = x[t >= t[-1] - 0.25 * (t[-1] - t[0])]
    level = 0.5 * (tail.max() + tail.min())
    band = HYSTERESIS * 0.5 * (tail.max() - tail.min())
    if band <= SIGNAL_FLOOR * max(np.max(np.abs(tail)), np.finfo(float).tiny):
        raise MeasurementError("no oscillation: the end of the record is flat")
    crossings = _last_crossings(t, x, level, band, n_periods)

    # again about the mean of whole periods
    inside = (t >= crossings[0]) & (t <= crossings[-1])
    level = _time_mean(t, x, crossings[0], crossings[-1])
    band = HYSTERESIS * 0.5 * (x[inside].max() - x[inside].min())
    crossings = _last_crossings(t, x, level, band, n_periods)

    inside = (t >= crossings[0]) & (t <= crossings[-1])
    return Oscillation(
        frequency=float(n_periods / (crossings[-1] - crossings[0])),
        amplitude=float(0.5 * (x[inside].max() - x[inside].min())),
        mean=float(level),
        t_first=float(crossings[0]),
        t_last=float(crossings[-1]),
    )


def start_time(t, x, t_enable, fraction=0.9, final_periods=8):
    """Time from t_enable until the envelope of x reaches fraction of its final amplitude.

    The final amplitude is half the peak-to-peak swing over the last
    final_periods periods, and the envelope is half the peak-to-peak swing
    over a sliding window of one period, so a step of the DC level at enable
    is not taken for the oscillation.
    """
    t, x = _waveform(t, x)
    t_enable = as_scalar(t_enable, "t_enable")
    fraction = as_scalar(fraction, "fraction", positive=True)
    if fraction > 1:
        raise MeasurementError(f"fraction must not exceed 1, got {fraction}")
    if not t[0] <= t_enable < t[-1]:
        raise MeasurementError(f"t_enable {t_enable:.6g} s lies outside the record")

    try:
        final = oscillation(t, x, n_periods=final_periods)
    except MeasurementError as error:
        raise MeasurementError(f"no oscillation to time: {error}") from error
    _check_steady(t, x, final)
    period = 1.0 / final.frequency
    threshold = fraction * final.amplitude

    # A signal already swinging before enable would give a start time of zero.
    if t_enable - period >= t[0]:
        before = _swing(t, x, t_enable - period, t_enable)
        if before >= threshold:
            raise MeasurementError("x already swings at the final amplitude before enable")

    # envelope
    step = period / ENVELOPE_SAMPLES
    grid = t_enable + np.arange(int((t[-1] - t_enable) / step) + 1) * step
    y = np.interp(grid, t, x)
    padded = np.concatenate([np.full(ENVELOPE_SAMPLES - 1, y[0]), y])
    windows = np.lib.stride_tricks.sliding_window_view(padded, ENVELOPE_SAMPLES)
    envelope = 0.5 * (windows.max(axis=1) - windows.min(axis=1))

    reached = np.nonzero(envelope >= threshold)[0]
    if reached.size == 0:
        raise MeasurementError(f"the envelope never reaches {fraction:g} of the final amplitude")
    i = int(reached[0])
    share = (threshold - envelope[i - 1]) / (envelope[i] - envelope[i - 1])

    # The swing over the period that ends at a grid point belongs to the
    # middle of that period, so the time is taken half a period earlier.
    return float(max(grid[i - 1] + share * step - 0.5 * period - t_enable, 0.0))


def settle_time(t, x, t_from, tolerance, final_span=2e-6):
    """Time after t_from at which x last leaves a band of +-tolerance about its final value.

    The final value is the mean over the last final_span of the record, which
    must itself stay inside the band, so a record that ends still moving fails.
    """
    t, x = _waveform(t, x)
    tolerance = as_scalar(tolerance, "tolerance", positive=True)
    if not t[0] <= t_from < t[-1] - final_span:
        raise MeasurementError(f"t_from {t_from:.4g} leaves no final span in the record")

    tail = t >= t[-1] - final_span
    final = _time_mean(t, x, t[-1] - final_span, t[-1])
    if np.any(np.abs(x[tail] - final) > tolerance):
        raise MeasurementError("the record has not settled at its end")

    outside = np.nonzero((t >= t_from) & (np.abs(x - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1]] - t_from)


# Helpers

def _waveform(t, x):
    t = as_axis(t, "t", 3)
    x = as_vector(x, "x")
    same_length(t, x, ("t", "x"))
    return t, x


def _last_crossings(t, x, level, band, n_periods):
    candidates = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0] + 1
    deep = np.where(x < level - band, np.arange(x.size), -1)
    last_deep = np.maximum.accumulate(deep)

    kept = []
    previous = -1
    for i in candidates:
        if last_deep[i - 1] > previous:
            kept.append(i)
            previous = i
    if len(kept) < n_periods + 1:
        raise MeasurementError(
            f"{len(kept)} rising crossings, {n_periods + 1} are needed for {n_periods} periods")

    i = np.array(kept[-(n_periods + 1):])
    return t[i - 1] + (level - x[i - 1]) * (t[i] - t[i - 1]) / (x[i] - x[i - 1])


def _time_mean(t, x, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, x)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def _swing(t, x, start, stop):
    inside = (t >= start) & (t <= stop)
    values = np.concatenate([x[inside], np.interp([start, stop], t, x)])
    return 0.5 * (values.max() - values.min())


def _check_steady(t, x, final):
    # A record that ends while the amplitude still grows or decays gives no
    # final amplitude to time against.
    middle = 0.5 * (final.t_first + final.t_last)
    early = _swing(t, x, final.t_first, middle)
    late = _swing(t, x, middle, final.t_last)
    if abs(late - early) > 0.05 * final.amplitude:
        raise MeasurementError(
            f"the oscillation is not steady at the end of the record "
            f"(half swing {early:.4g} then {late:.4g})")
