import numpy as np
import pytest

from pelif import MeasurementError, settle_time


def decay(tau, t_stop=40e-6, start=10e-6):
    t = np.linspace(0, t_stop, 40001)
    x = np.where(t < start, 0.0, 1.0 - np.exp(-(t - start) / tau))
    return t, x


def test_exponential_settles_at_known_time():
    t, x = decay(2e-6)
    # 1 - exp(-u/tau) within 1% of 1 at u = tau * ln(100)
    assert settle_time(t, x, 10e-6, 0.01) == pytest.approx(2e-6 * np.log(100), rel=2e-3)


def test_slower_decay_takes_longer_in_both_orders():
    t, fast = decay(1e-6)
    _, slow = decay(3e-6)
    assert settle_time(t, fast, 10e-6, 0.01) < settle_time(t, slow, 10e-6, 0.01)
    assert settle_time(t, slow, 10e-6, 0.01) == pytest.approx(3 * settle_time(t, fast, 10e-6, 0.01), rel=5e-3)


def test_ringing_counts_its_last_excursion():
    t = np.linspace(0, 40e-6, 80001)
    x = np.where(t < 10e-6, 0.0, 1.0 - np.exp(-(t - 10e-6) / 2e-6) * np.cos(2 * np.pi * 1e6 * (t - 10e-6)))
    settle = settle_time(t, x, 10e-6, 0.01)
    assert 2e-6 * np.log(100) - 1e-6 < settle <= 2e-6 * np.log(100)


def test_unsettled_record_fails():
    t, x = decay(20e-6)
    with pytest.raises(MeasurementError):
        settle_time(t, x, 10e-6, 0.01)


def test_garbled_and_missing_inputs_fail():
    t, x = decay(2e-6)
    x = x.copy()
    x[100] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(t, x, 10e-6, 0.01)
    with pytest.raises(MeasurementError):
        settle_time(t[:0], x[:0], 10e-6, 0.01)
    with pytest.raises(MeasurementError):
        settle_time(t, x, 39.5e-6, 0.01)
