import math

import numpy as np
import pytest

from pelif import MeasurementError, oscillation, start_time, thd_db

F_THD = 200.0e3
F_OSC = 2.0e6


def uneven_time(t_stop, step, seed=7):
    # Steps between 0.3 and 1.0 of `step`, like a simulator's own choice.
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(1.6 * t_stop / step) + 10) * step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop]


def tone(t, f, harmonics=(), amplitude=10.0e-6, offset=3.0e-6):
    w = 2.0 * math.pi * f * t
    x = np.sin(w + 0.3)
    for order, level in harmonics:
        x = x + level * np.sin(order * w + 0.7 * order)
    return offset + amplitude * x


# THD

def test_thd_of_known_harmonics():
    t = uneven_time(20.37 / F_THD, 0.01 / F_THD)
    x = tone(t, F_THD, [(2, 0.01), (3, 0.005)])

    assert thd_db(t, x, F_THD) == pytest.approx(20.0 * math.log10(math.hypot(0.01, 0.005)), abs=0.2)


def test_thd_doubled_harmonic_reads_6_db_higher():
    t = uneven_time(12.0 / F_THD, 0.01 / F_THD)
    single = thd_db(t, tone(t, F_THD, [(2, 0.01)]), F_THD)
    double = thd_db(t, tone(t, F_THD, [(2, 0.02)]), F_THD)

    assert single == pytest.approx(-40.0, abs=0.2)
    assert double == pytest.approx(-33.98, abs=0.2)


def test_thd_counts_the_ninth_harmonic_and_not_the_tenth():
    t = uneven_time(8.0 / F_THD, 0.004 / F_THD)
    x = tone(t, F_THD, [(9, 0.003), (10, 0.05)])

    assert thd_db(t, x, F_THD) == pytest.approx(20.0 * math.log10(0.003), abs=0.2)
    assert thd_db(t, x, F_THD, n_harmonics=10) == pytest.approx(
        10.0 * math.log10(0.003 ** 2 + 0.05 ** 2), abs=0.2)


def test_thd_ignores_an_early_transient():
    # A start-up step in the first period lies outside the last 10 periods.
    t = uneven_time(10.5 / F_THD, 0.01 / F_THD)
    x = tone(t, F_THD, [(3, 0.01)]) + np.where(t < 0.4 / F_THD, 50.0e-6, 0.0)

    assert thd_db(t, x, F_THD) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("case, message", [
    ("short", "periods"),
    ("backwards", "increasing"),
    ("nan", "NaN"),
    ("silent", "no signal"),
    ("flat", "no signal"),
])
def test_thd_bad_input_raises(case, message):
    t = uneven_time(8.0 / F_THD, 0.01 / F_THD)
    x = tone(t, F_THD, [(2, 0.01)])
    if case == "short":
        t, x = t[t < 3.9 / F_THD], x[t < 3.9 / F_THD]
    elif case == "backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "nan":
        x = x.copy()
        x[500] = np.nan
    elif case == "silent":
        x = np.zeros_like(t)
    else:
        x = np.full_like(t, 0.7)
    with pytest.raises(MeasurementError, match=message):
        thd_db(t, x, F_THD)


# Oscillation

@pytest.mark.parametrize("f", [F_OSC, 1.9e6])
def test_oscillation_frequency_and_amplitude(f):
    t = uneven_time(40.0 / f, 0.025 / f)
    growth = 1.0 / (1.0 + 1.0e3 * np.exp(-1.26e6 * t))
    x = 0.9 + 6.0e-6 * growth * np.sin(2.0 * math.pi * f * t)

    result = oscillation(t, x)

    assert result.frequency == pytest.approx(f, rel=5e-4)
    assert result.amplitude == pytest.approx(6.0e-6 * growth[-1], rel=1e-2)
    assert result.mean == pytest.approx(0.9, abs=1e-7)
    assert result.t_last - result.t_first == pytest.approx(16.0 / f, rel=1e-3)


def test_oscillation_of_a_squared_wave():
    t = uneven_time(30.0 / F_OSC, 0.02 / F_OSC)
    x = 0.6 + 0.6 * np.tanh(8.0 * (np.sin(2.0 * math.pi * F_OSC * t) + 0.2))

    result = oscillation(t, x, n_periods=16)

    assert result.frequency == pytest.approx(F_OSC, rel=5e-4)
    assert result.amplitude == pytest.approx(0.6, rel=1e-2)


def test_oscillation_ignores_ripple_on_an_edge():
    # Ripple on a slow edge crosses the mean several times in each period,
    # and only one rising crossing a period may count.
    t = uneven_time(30.0 / F_OSC, 0.002 / F_OSC)
    w = 2.0 * math.pi * F_OSC * t
    x = 0.5 + 0.5 * np.tanh(3.0 * np.sin(w)) + 0.04 * np.sin(40.0 * w)
    rising = np.count_nonzero((x[:-1] < 0.5) & (x[1:] >= 0.5))
    assert rising > 45

    assert oscillation(t, x).frequency == pytest.approx(F_OSC, rel=5e-4)


def test_oscillation_too_few_periods_raises():
    t = uneven_time(12.0 / F_OSC, 0.02 / F_OSC)
    x = np.sin(2.0 * math.pi * F_OSC * t)

    with pytest.raises(MeasurementError, match="rising crossings"):
        oscillation(t, x, n_periods=16)
    assert oscillation(t, x, n_periods=8).frequency == pytest.approx(F_OSC, rel=5e-4)


def test_oscillation_flat_or_garbled_raises():
    t = uneven_time(30.0 / F_OSC, 0.02 / F_OSC)
    with pytest.raises(MeasurementError, match="flat"):
        oscillation(t, np.full_like(t, 1.2))
    with pytest.raises(MeasurementError, match="NaN"):
        oscillation(t, np.where(t > 10.0 / F_OSC, np.inf, 1.0))
    with pytest.raises(MeasurementError, match="increasing"):
        oscillation(t[::-1], np.sin(2.0 * math.pi * F_OSC * t))


# Start time

SIGMA = 1.26e6


def growing(t, t_enable, seed_ratio=1.0e4, offset=1.0e-6, sigma=SIGMA, step=0.0):
    envelope = np.where(t > t_enable, 1.0 / (1.0 + seed_ratio * np.exp(-sigma * (t - t_enable))), 0.0)
    dc = offset + np.where(t > t_enable, step, 0.0)
    return dc + 6.0e-6 * envelope * np.sin(2.0 * math.pi * F_OSC * t + 0.4)


def expected_start(fraction, seed_ratio=1.0e4, sigma=SIGMA):
    # The logistic envelope reaches `fraction` at this time after enable.
    return math.log(seed_ratio * fraction / (1.0 - fraction)) / sigma


@pytest.mark.parametrize("t_enable", [2.0e-6, 2.13e-6])
@pytest.mark.parametrize("fraction", [0.9, 0.5])
def test_start_time_of_a_growing_oscillation(t_enable, fraction):
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    x = growing(t, t_enable)

    assert start_time(t, x, t_enable, fraction) == pytest.approx(expected_start(fraction), abs=0.15e-6)


def test_start_time_scales_with_growth_rate():
    t = uneven_time(60.0e-6, 0.025 / F_OSC)
    x = growing(t, 1.0e-6, sigma=0.5 * SIGMA)

    assert start_time(t, x, 1.0e-6) == pytest.approx(expected_start(0.9, sigma=0.5 * SIGMA), abs=0.15e-6)


def test_start_time_is_not_fooled_by_a_dc_step_at_enable():
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    x = growing(t, 2.0e-6, step=8.0e-6)

    assert start_time(t, x, 2.0e-6) == pytest.approx(expected_start(0.9), abs=0.15e-6)


def test_start_time_still_growing_at_the_end_raises():
    t = uneven_time(30.0e-6, 0.025 / F_OSC)
    with pytest.raises(MeasurementError, match="not steady"):
        start_time(t, growing(t, 2.0e-6, sigma=0.1 * SIGMA), 2.0e-6)


def test_start_time_decaying_ring_raises():
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    x = 1.0e-6 + 6.0e-6 * np.exp(-0.3e6 * t) * np.sin(2.0 * math.pi * F_OSC * t)
    with pytest.raises(MeasurementError, match="not steady"):
        start_time(t, x, 1.0e-6)


def test_start_time_without_oscillation_raises():
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    with pytest.raises(MeasurementError, match="no oscillation"):
        start_time(t, np.full_like(t, 1.0e-6), 2.0e-6)


def test_start_time_running_before_enable_raises():
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    x = 6.0e-6 * np.sin(2.0 * math.pi * F_OSC * t)
    with pytest.raises(MeasurementError, match="before enable"):
        start_time(t, x, 5.0e-6)


def test_start_time_enable_outside_record_raises():
    t = uneven_time(40.0e-6, 0.025 / F_OSC)
    with pytest.raises(MeasurementError, match="outside the record"):
        start_time(t, growing(t, 2.0e-6), 50.0e-6)
