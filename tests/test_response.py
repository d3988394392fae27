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
from pelif.response import allpass_deviation_db, balance_at, notch_depth, phase_deg_at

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


# Notch depth

def notch(f, q):
    lp, _, hp = ideal_biquad(f, F0, q)
    return lp + hp


def allpass(f, q):
    lp, bp, hp = ideal_biquad(f, F0, q)
    return lp - bp + hp


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_notch_depth_of_the_ideal_notch(q):
    f = sweep(1000)
    h = notch(f, q)
    k = int(np.argmin(np.abs(h)))
    sampled = db(notch(np.array([F0 / 10.0]), q)[0]) - db(h[k])

    depth, f_min = notch_depth(f, h, F0 / 10.0)

    # An exact zero makes |h| grow as |f - f0|, so the dB curve has a cusp
    # and the parabola through the lowest three samples overshoots it. For a
    # cusp the vertex lies between 0 and 1.19 dB beyond the lowest sample
    # (the most when f0 falls halfway between two samples).
    assert math.isfinite(depth) and depth > 40.0
    assert sampled - 0.01 <= depth <= sampled + 1.2
    assert f_min == pytest.approx(F0, rel=2.5e-3)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_notch_depth_with_a_residual(q):
    # With c BP added the minimum is exactly c at f0. That notch is only
    # about c / (2 Q) wide, so the sweep is dense enough to put several
    # samples across it.
    residual = 0.03
    f = sweep(1000)
    _, bp, _ = ideal_biquad(f, F0, q)
    lp_ref, bp_ref, hp_ref = ideal_biquad(np.array([F0 / 10.0]), F0, q)
    expected = db(lp_ref[0] + hp_ref[0] + residual * bp_ref[0]) - db(residual)

    depth, f_min = notch_depth(f, notch(f, q) + residual * bp, F0 / 10.0)

    assert depth == pytest.approx(expected, abs=0.1)
    assert f_min == pytest.approx(F0, rel=1e-3)


def test_notch_depth_from_magnitude_and_scaled_gain():
    f = sweep(1000)
    _, bp, _ = ideal_biquad(f, F0, 1.0)
    h = notch(f, 1.0) + 0.03 * bp

    assert notch_depth(f, 0.5 * np.abs(h), F0 / 10.0).depth_db == pytest.approx(
        notch_depth(f, h, F0 / 10.0).depth_db, abs=1e-9)


def test_notch_depth_bad_input_raises():
    f = sweep(200)
    h = notch(f, 1.0)

    with pytest.raises(MeasurementError, match="at least"):
        notch_depth(f[255:263], h[255:263], F0)
    with pytest.raises(MeasurementError, match="increasing"):
        notch_depth(f[::-1], h[::-1], F0 / 10.0)
    with pytest.raises(MeasurementError, match="NaN"):
        notch_depth(f, np.where(f > F0, np.nan, h), F0 / 10.0)
    with pytest.raises(MeasurementError, match="differ in length"):
        notch_depth(f, h[:-1], F0 / 10.0)
    with pytest.raises(MeasurementError, match="f_ref"):
        notch_depth(f, h, float("nan"))


def test_notch_depth_minimum_at_the_end_raises():
    f = sweep(200)
    h = notch(f, 2.0)

    with pytest.raises(MeasurementError, match="last sample"):
        notch_depth(f[f < 1.8e6], h[f < 1.8e6], F0 / 10.0)
    with pytest.raises(MeasurementError, match="first sample"):
        notch_depth(f[f > 2.2e6], h[f > 2.2e6], 1.0e7)


def test_notch_depth_reference_outside_or_dead_raises():
    f = sweep(200)
    h = notch(f, 1.0)

    with pytest.raises(MeasurementError, match="outside the sweep"):
        notch_depth(f, h, 5.0e4)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        notch_depth(f, h, 1.0e8)

    # A sample that lands on the ideal zero has no dB value.
    with pytest.raises(MeasurementError, match="zero"):
        notch_depth(f, np.where(np.abs(f - F0) == np.abs(f - F0).min(), 0.0, h), F0 / 10.0)


# All-pass deviation

@pytest.mark.parametrize("q", [1.0, 2.0])
def test_allpass_deviation_of_the_ideal_and_a_gain_error(q):
    f = sweep()

    flat = allpass_deviation_db(f, allpass(f, q), F0 / 10.0, 10.0 * F0)
    assert abs(flat.worst_db) < 1e-9
    assert flat.min_db <= flat.worst_db <= flat.max_db

    high = allpass_deviation_db(f, 1.05 * allpass(f, q), F0 / 10.0, 10.0 * F0)
    assert high.worst_db == pytest.approx(20.0 * math.log10(1.05), abs=0.01)

    low = allpass_deviation_db(f, 0.95 * allpass(f, q), F0 / 10.0, 10.0 * F0)
    assert low.worst_db == pytest.approx(20.0 * math.log10(0.95), abs=0.01)
    assert low.max_db == pytest.approx(low.min_db, abs=1e-9)


def test_allpass_deviation_counts_the_band_edge():
    # The error rises with frequency, so the worst point is the upper edge,
    # which lies between two samples.
    f = sweep()
    _, _, hp = ideal_biquad(f, F0, 1.0)
    f_hi = 4.321e6
    expected = db(1.0 + 0.1 * ideal_biquad(np.array([f_hi]), F0, 1.0)[2][0])
    assert not np.any(f == f_hi)

    deviation = allpass_deviation_db(f, allpass(f, 1.0) * (1.0 + 0.1 * hp), 1.0e6, f_hi)

    assert deviation.f_worst == f_hi
    assert deviation.worst_db == pytest.approx(expected, abs=0.005)
    assert deviation.worst_db > db(1.0 + 0.1 * hp[f <= f_hi][-1])


def test_allpass_deviation_keeps_the_sign_of_the_worst():
    # A 0.6 dB dip at f0 on a slope of 0.2 dB a decade through 0 dB at f0,
    # so the band ends near -0.2 dB and +0.2 dB and the dip is the worst.
    f = sweep(200)
    _, bp, _ = ideal_biquad(f, F0, 2.0)
    error_db = -0.6 * np.abs(bp) ** 2 + 0.2 * np.log10(f / F0)
    h = allpass(f, 2.0) * 10.0 ** (error_db / 20.0)

    deviation = allpass_deviation_db(f, h, F0 / 10.0, 10.0 * F0)

    assert deviation.worst_db == pytest.approx(-0.6, abs=0.01)
    assert deviation.f_worst == pytest.approx(F0, rel=0.02)
    assert deviation.min_db == deviation.worst_db
    assert deviation.max_db == pytest.approx(0.2, abs=0.01)


def test_allpass_deviation_bad_band_raises():
    f = sweep()
    h = allpass(f, 1.0)

    with pytest.raises(MeasurementError, match="outside the sweep"):
        allpass_deviation_db(f, h, 5.0e4, F0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        allpass_deviation_db(f, h, F0, 1.0e8)
    with pytest.raises(MeasurementError, match="reversed"):
        allpass_deviation_db(f, h, 10.0 * F0, F0 / 10.0)
    with pytest.raises(MeasurementError, match="at least 3"):
        allpass_deviation_db(f, h, F0, 1.05 * F0)
    with pytest.raises(MeasurementError, match="f_lo"):
        allpass_deviation_db(f, h, -1.0, F0)


def test_allpass_deviation_bad_input_raises():
    f = sweep()
    h = allpass(f, 1.0)

    with pytest.raises(MeasurementError, match="at least"):
        allpass_deviation_db(f[60:68], h[60:68], f[61], f[66])
    with pytest.raises(MeasurementError, match="increasing"):
        allpass_deviation_db(f[::-1], h[::-1], F0 / 10.0, 10.0 * F0)
    with pytest.raises(MeasurementError, match="NaN"):
        allpass_deviation_db(f, np.where(f > F0, np.nan, h), F0 / 10.0, 10.0 * F0)
    with pytest.raises(MeasurementError, match="differ in length"):
        allpass_deviation_db(f, h[:-1], F0 / 10.0, 10.0 * F0)
    with pytest.raises(MeasurementError, match="zero"):
        allpass_deviation_db(f, np.where(f > F0, 0.0, h), F0 / 10.0, 10.0 * F0)


# Phase

@pytest.mark.parametrize("q", [1.0, 2.0])
def test_allpass_phase_at_f0(q):
    f = sweep()
    h = allpass(f, q)

    assert abs(phase_deg_at(f, h, f[0])) < 10.0
    assert phase_deg_at(f, h, F0) == pytest.approx(-180.0, abs=0.5)
    assert phase_deg_at(f, h, f[-1]) == pytest.approx(-360.0, abs=10.0)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_negated_allpass_phase_starts_near_180(q):
    # -AP starts just below +180 deg, inside (-180, 180], and falls by 180
    # deg to f0, so it reads 0 there and never 360.
    f = sweep()
    h = -allpass(f, q)

    assert 170.0 < phase_deg_at(f, h, f[0]) <= 180.0
    assert phase_deg_at(f, h, F0) == pytest.approx(0.0, abs=0.5)


def test_phase_first_sample_on_the_negative_real_axis():
    # np.angle gives -180 deg for -1 - 0j, which is read as +180 deg.
    f = sweep()
    h = np.full(f.size, complex(-1.0, -0.0))

    assert phase_deg_at(f, h, F0) == pytest.approx(180.0)


def test_phase_deg_at_bad_input_raises():
    f = sweep()
    h = allpass(f, 1.0)

    with pytest.raises(MeasurementError, match="no phase"):
        phase_deg_at(f, np.abs(h), F0)
    with pytest.raises(MeasurementError, match="no phase"):
        phase_deg_at(f, h.real, F0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        phase_deg_at(f, h, 5.0e4)
    with pytest.raises(MeasurementError, match="at least"):
        phase_deg_at(f[60:68], h[60:68], f[64])
    with pytest.raises(MeasurementError, match="increasing"):
        phase_deg_at(f[::-1], h[::-1], F0)
    with pytest.raises(MeasurementError, match="NaN"):
        phase_deg_at(f, np.where(f > F0, np.nan, h), F0)
    with pytest.raises(MeasurementError, match="differ in length"):
        phase_deg_at(f, h[:-1], F0)
    with pytest.raises(MeasurementError, match="zero"):
        phase_deg_at(f, np.where(f > F0, 0.0, h), F0)


# LP and HP balance

@pytest.mark.parametrize("q", [1.0, 2.0])
def test_balance_of_the_ideal_lp_and_hp(q):
    f = sweep()
    lp, _, hp = ideal_biquad(f, F0, q)

    balance = balance_at(f, lp, hp, F0)
    assert balance.gain_error_pct == pytest.approx(0.0, abs=1e-6)
    assert balance.phase_deg == pytest.approx(0.0, abs=1e-6)

    skewed = balance_at(f, 1.02 * np.exp(1j * math.radians(0.5)) * lp, hp, F0)
    assert skewed.gain_error_pct == pytest.approx(2.0, abs=1e-3)
    assert skewed.phase_deg == pytest.approx(0.5, abs=1e-3)


def test_balance_of_same_sign_outputs_is_180():
    f = sweep()
    lp, _, hp = ideal_biquad(f, F0, 1.0)

    assert balance_at(f, lp, -hp, F0).phase_deg == pytest.approx(180.0)
    assert balance_at(f, -lp, hp, F0).phase_deg == pytest.approx(180.0)


def test_balance_with_an_extra_pole():
    # A pole at 3 f0 on HP alone, so neither magnitude nor phase of the two
    # outputs are exact mirror images and the interpolation is exercised.
    f = sweep(200)
    lp, _, hp = ideal_biquad(f, F0, 2.0)
    pole = 1.0 / (1.0 + 1j * f / (3.0 * F0))
    ratio = 1.0 + 1j / 3.0

    gain_error_pct, phase_deg = balance_at(f, lp, hp * pole, F0)

    assert gain_error_pct == pytest.approx(100.0 * (abs(ratio) - 1.0), abs=0.01)
    assert phase_deg == pytest.approx(math.degrees(np.angle(ratio)), abs=0.05)


def test_balance_at_bad_input_raises():
    f = sweep()
    lp, _, hp = ideal_biquad(f, F0, 1.0)

    with pytest.raises(MeasurementError, match="no phase"):
        balance_at(f, np.abs(lp), hp, F0)
    with pytest.raises(MeasurementError, match="no phase"):
        balance_at(f, lp, hp.imag, F0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        balance_at(f, lp, hp, 1.0e8)
    with pytest.raises(MeasurementError, match="at least"):
        balance_at(f[60:68], lp[60:68], hp[60:68], f[64])
    with pytest.raises(MeasurementError, match="increasing"):
        balance_at(f[::-1], lp[::-1], hp[::-1], F0)
    with pytest.raises(MeasurementError, match="NaN"):
        balance_at(f, lp, np.where(f > F0, np.nan, hp), F0)
    with pytest.raises(MeasurementError, match="differ in length"):
        balance_at(f, lp, hp[:-1], F0)
    with pytest.raises(MeasurementError, match="zero"):
        balance_at(f, np.where(f > F0, 0.0, lp), hp, F0)
