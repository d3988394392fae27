import math
from pathlib import Path

import numpy as np
import pytest

from pelif import (
    MeasurementError,
    bandpass_peak,
    freq_error_pct,
    gain_db_at,
    half_power_points,
    ideal_biquad,
    read_table,
    response_error_db,
)

CASES = Path(__file__).resolve().parent / "cases"
F0 = 2.0e6


def sweep(points_per_decade=50, start=1.0e5, decades=2.6, offset=0.37):
    # The offset keeps f0, f0/4 and 4 f0 off the sample points.
    return start * 10.0 ** ((np.arange(int(decades * points_per_decade)) + offset) / points_per_decade)


def db(value):
    return 20.0 * math.log10(abs(value))


# Ideal biquad

def test_ideal_biquad_at_f0():
    lp, bp, hp = ideal_biquad(np.array([F0]), F0, 2.0)

    assert bp[0] == pytest.approx(1.0)
    assert lp[0] == pytest.approx(-2.0j)
    assert hp[0] == pytest.approx(2.0j)


def test_ideal_biquad_passbands_and_sum():
    f = np.array([1.0e3, 1.0e9])
    lp, bp, hp = ideal_biquad(f, F0, 1.0)

    assert abs(lp[0]) == pytest.approx(1.0, abs=1e-5)
    assert abs(hp[1]) == pytest.approx(1.0, abs=1e-5)
    assert abs(bp[0]) < 1e-3 and abs(bp[1]) < 1e-2
    assert np.allclose(lp + bp + hp, 1.0)


# Band-pass peak

@pytest.mark.parametrize("q", [1.0, 2.0])
@pytest.mark.parametrize("points_per_decade", [50, 200])
def test_bandpass_peak_known_biquad(q, points_per_decade):
    f = sweep(points_per_decade)
    _, bp, _ = ideal_biquad(f, F0, q)

    f0, q_measured, gain = bandpass_peak(f, bp)

    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q_measured == pytest.approx(q, rel=1e-2)
    assert gain == pytest.approx(1.0, rel=1e-3)


def test_bandpass_peak_from_magnitude_and_scaled_gain():
    f = sweep()
    _, bp, _ = ideal_biquad(f, 2.1e6, 1.0)

    peak = bandpass_peak(f, 0.8 * np.abs(bp))

    assert peak.f0 == pytest.approx(2.1e6, rel=1e-3)
    assert peak.q == pytest.approx(1.0, rel=1e-2)
    assert peak.peak_gain == pytest.approx(0.8, rel=1e-3)


def test_bandpass_peak_halved_q_is_not_the_original():
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, 0.5)

    q = bandpass_peak(f, bp).q

    assert q == pytest.approx(0.5, rel=1e-2)
    assert abs(q - 1.0) > 0.4


def test_known_table_gives_f0_and_q():
    table = read_table(CASES / "biquad_q1.dat", required=("frequency", "bp_re", "bp_im"))
    f0, q, gain = bandpass_peak(table["frequency"], table["bp_re"] + 1j * table["bp_im"])
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(1.0, rel=1e-2)
    assert gain == pytest.approx(1.0, rel=1e-3)

    table = read_table(CASES / "biquad_q2_complex.dat")
    f0, q, _ = bandpass_peak(table["frequency"], table["i(vbp)"])
    assert f0 == pytest.approx(F0, rel=1e-3)
    assert q == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_half_power_points_in_order(q):
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, q)
    half = 1.0 / (2.0 * q)
    root = math.sqrt(1.0 + half * half)

    f_lo, f_hi = half_power_points(f, bp)

    assert f_lo == pytest.approx(F0 * (root - half), rel=2e-3)
    assert f_hi == pytest.approx(F0 * (root + half), rel=2e-3)


def test_half_power_points_of_a_lopsided_peak():
    # An extra pole at 3 f0 pulls the upper edge in, so the two edges are
    # not mirror images and a swapped pair would show.
    def response(f):
        _, bp, _ = ideal_biquad(f, F0, 2.0)
        return bp / (1.0 + 1j * f / (3.0 * F0))

    fine = np.linspace(1.0e6, 4.0e6, 300001)
    magnitude = np.abs(response(fine))
    above = fine[magnitude >= magnitude.max() / math.sqrt(2.0)]
    f = sweep(200)

    f_lo, f_hi = half_power_points(f, response(f))

    assert f_lo == pytest.approx(above[0], rel=1e-3)
    assert f_hi == pytest.approx(above[-1], rel=1e-3)
    assert above[-1] / F0 < F0 / above[0] - 0.01


def test_bandpass_peak_bad_input_raises():
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, 1.0)

    with pytest.raises(MeasurementError, match="at least"):
        bandpass_peak(f[60:68], bp[60:68])
    with pytest.raises(MeasurementError, match="increasing"):
        bandpass_peak(f[::-1], bp[::-1])
    with pytest.raises(MeasurementError, match="NaN"):
        bandpass_peak(f, np.where(f > F0, np.nan, bp))
    with pytest.raises(MeasurementError, match="differ in length"):
        bandpass_peak(f, bp[:-1])


def test_bandpass_peak_outside_sweep_raises():
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, 2.0)

    with pytest.raises(MeasurementError, match="last sample"):
        bandpass_peak(f[f < 1.5e6], bp[f < 1.5e6])
    with pytest.raises(MeasurementError, match="first sample"):
        bandpass_peak(f[f > 2.7e6], bp[f > 2.7e6])


def test_bandpass_peak_missing_edge_raises():
    # At Q = 2 the edges lie near 1.56 MHz and 2.56 MHz.
    f = sweep(200)
    _, bp, _ = ideal_biquad(f, F0, 2.0)

    keep = f > 1.7e6
    with pytest.raises(MeasurementError, match="below the peak"):
        bandpass_peak(f[keep], bp[keep])
    keep = f < 2.3e6
    with pytest.raises(MeasurementError, match="above the peak"):
        bandpass_peak(f[keep], bp[keep])


# Response error

def scaled(f, q, lp_db=0.0, bp_db=0.0, hp_db=0.0, f0=F0):
    lp, bp, hp = ideal_biquad(f, f0, q)
    return lp * 10 ** (lp_db / 20), bp * 10 ** (bp_db / 20), hp * 10 ** (hp_db / 20)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_response_error_of_the_ideal_is_zero(q):
    f = sweep()
    error = response_error_db(f, *ideal_biquad(f, F0, q), F0, q)

    assert 0.0 <= error.error_db < 0.01


def test_response_error_worst_at_lp_then_at_hp():
    f = sweep()

    error = response_error_db(f, *scaled(f, 1.0, lp_db=-0.5, bp_db=0.1, hp_db=0.2), F0, 1.0)
    assert error.point == "lp"
    assert error.error_db == pytest.approx(0.5, abs=0.01)
    assert error.errors_db["lp"] == pytest.approx(-0.5, abs=0.01)
    assert error.errors_db["hp"] == pytest.approx(0.2, abs=0.01)

    error = response_error_db(f, *scaled(f, 1.0, lp_db=0.2, bp_db=-0.1, hp_db=0.7), F0, 1.0)
    assert error.point == "hp"
    assert error.error_db == pytest.approx(0.7, abs=0.01)


def test_response_error_worst_at_bp():
    f = sweep()
    error = response_error_db(f, *scaled(f, 2.0, lp_db=0.1, bp_db=-0.3, hp_db=-0.05), F0, 2.0)

    assert error.point == "bp"
    assert error.error_db == pytest.approx(0.3, abs=0.01)


def test_response_error_catches_halved_q_and_moved_f0():
    f = sweep()

    halved = response_error_db(f, *ideal_biquad(f, F0, 0.5), F0, 1.0)
    assert halved.error_db == pytest.approx(0.79, abs=0.02)

    # The points are set by the f0 passed in, not by the response's own peak.
    moved = response_error_db(f, *ideal_biquad(f, 1.1 * F0, 1.0), F0, 1.0)
    assert moved.point == "bp"
    assert moved.errors_db["bp"] == pytest.approx(-10.0 * math.log10(1.0 + (1.1 - 1.0 / 1.1) ** 2), abs=0.005)


def test_response_error_point_outside_sweep_raises():
    f = sweep(start=6.0e5)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        response_error_db(f, *ideal_biquad(f, F0, 1.0), F0, 1.0)

    f = sweep(decades=1.8)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        response_error_db(f, *ideal_biquad(f, F0, 1.0), F0, 1.0)


def test_response_error_bad_q_raises():
    f = sweep()
    with pytest.raises(MeasurementError, match="q"):
        response_error_db(f, *ideal_biquad(f, F0, 1.0), F0, float("nan"))


# Gain at a frequency

def test_gain_db_at_known_points():
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, 1.0)

    assert gain_db_at(f, bp, F0) == pytest.approx(0.0, abs=0.005)
    assert gain_db_at(f, 0.5 * bp, F0) == pytest.approx(-6.02, abs=0.01)
    expected = db(ideal_biquad(np.array([1.234e6]), F0, 1.0)[1][0])
    assert gain_db_at(f, bp, 1.234e6) == pytest.approx(expected, abs=0.005)
    assert gain_db_at(f, np.abs(bp), 1.234e6) == pytest.approx(expected, abs=0.005)


def test_gain_db_at_outside_or_dead_raises():
    f = sweep()
    _, bp, _ = ideal_biquad(f, F0, 1.0)

    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_db_at(f, bp, 5.0e4)
    with pytest.raises(MeasurementError, match="zero"):
        gain_db_at(f, np.where(f > F0, 0.0, bp), F0)


# Frequency error

def test_freq_error_pct_either_sign():
    assert freq_error_pct(2.1e6, 2.0e6) == pytest.approx(5.0)
    assert freq_error_pct(1.9e6, 2.0e6) == pytest.approx(5.0)
    assert freq_error_pct(2.0e6, 1.9e6) == pytest.approx(100.0 * 0.1 / 1.9)


@pytest.mark.parametrize("f_meas, f_ref", [
    (2.0e6, 0.0),
    (2.0e6, -2.0e6),
    (2.0e6, float("nan")),
    (float("nan"), 2.0e6),
    (float("inf"), 2.0e6),
])
def test_freq_error_pct_bad_input_raises(f_meas, f_ref):
    with pytest.raises(MeasurementError):
        freq_error_pct(f_meas, f_ref)
