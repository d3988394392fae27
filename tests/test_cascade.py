import math
from pathlib import Path

import numpy as np
import pytest

from pelif import (
    MeasurementError,
    cascade_bandpass,
    cascade_error_db,
    ideal_biquad,
    lowpass_q,
    ratio_f0,
    ratio_q,
    read_table,
)
from pelif.cascade import OUTPUTS, figures

CASES = Path(__file__).resolve().parent / "cases"
F0_A, Q_A, GAIN_A = 1.9e6, 2.0, 0.95
F0_B, Q_B = 2.1e6, 1.8


def sweep(points_per_decade=100, start=1.0e5, decades=2.3, offset=0.37):
    # The offset keeps f0, f0/4 and 4 f0 off the sample points.
    return start * 10.0 ** ((np.arange(int(decades * points_per_decade)) + offset) / points_per_decade)


def staggered(f):
    """Outputs of two ideal sections, B driven by A's band-pass."""
    lpa, bpa, hpa = (GAIN_A * h for h in ideal_biquad(f, F0_A, Q_A))
    lpb, bpb, hpb = (bpa * h for h in ideal_biquad(f, F0_B, Q_B))
    return {"lpa": lpa, "bpa": bpa, "hpa": hpa, "lpb": lpb, "bpb": bpb, "hpb": hpb}


def db(value):
    return 20.0 * math.log10(abs(value))


# f0 from hp/lp

def test_ratio_f0_of_each_section():
    f = sweep()
    out = staggered(f)

    assert ratio_f0(f, out["lpa"], out["hpa"]) == pytest.approx(F0_A, rel=1e-9)
    assert ratio_f0(f, out["lpb"], out["hpb"]) == pytest.approx(F0_B, rel=1e-9)


def test_ratio_f0_on_a_coarse_sweep_and_magnitudes():
    f = sweep(points_per_decade=10)
    lp, _, hp = ideal_biquad(f, F0_B, 0.7)

    assert ratio_f0(f, np.abs(lp), np.abs(hp)) == pytest.approx(F0_B, rel=1e-9)


def test_ratio_f0_bad_input_raises():
    f = sweep()
    out = staggered(f)

    with pytest.raises(MeasurementError, match="NaN"):
        ratio_f0(f, np.where(f > F0_A, np.nan, out["lpa"]), out["hpa"])
    with pytest.raises(MeasurementError, match="differ in length"):
        ratio_f0(f, out["lpa"], out["hpa"][:-1])
    with pytest.raises(MeasurementError, match="increasing"):
        ratio_f0(f[::-1], out["lpa"][::-1], out["hpa"][::-1])
    with pytest.raises(MeasurementError, match="zero"):
        ratio_f0(f, out["lpa"], np.where(f > F0_A, 0.0, out["hpa"]))


def test_ratio_f0_without_a_single_rising_crossing_raises():
    f = sweep()
    out = staggered(f)

    below = f < 1.5e6
    with pytest.raises(MeasurementError, match="stays below"):
        ratio_f0(f[below], out["lpa"][below], out["hpa"][below])
    above = f > 2.5e6
    with pytest.raises(MeasurementError, match="stays above"):
        ratio_f0(f[above], out["lpa"][above], out["hpa"][above])
    with pytest.raises(MeasurementError, match="swapped"):
        ratio_f0(f, out["hpa"], out["lpa"])

    # a dip of hp through unity above f0, as a garbled record might have
    hp = np.where((f > 5e6) & (f < 6e6), 1e-3 * out["hpa"], out["hpa"])
    with pytest.raises(MeasurementError, match="3 times"):
        ratio_f0(f, out["lpa"], hp)


# Q from the outputs

@pytest.mark.parametrize("q", [0.7, 1.0, 2.0, 3.0])
@pytest.mark.parametrize("reference", [0.1, 0.5])
def test_lowpass_q_of_a_known_biquad(q, reference):
    f = sweep()
    lp, _, _ = ideal_biquad(f, F0_A, q)

    assert lowpass_q(f, 0.8 * lp, F0_A, reference * F0_A) == pytest.approx(q, rel=2e-4)


def test_lowpass_q_of_section_a():
    f = sweep()
    out = staggered(f)
    f0 = ratio_f0(f, out["lpa"], out["hpa"])

    assert lowpass_q(f, out["lpa"], f0, 0.1 * f0) == pytest.approx(Q_A, rel=2e-4)


def test_lowpass_q_bad_input_raises():
    f = sweep()
    lp, _, _ = ideal_biquad(f, F0_A, 2.0)

    with pytest.raises(MeasurementError, match="below f0"):
        lowpass_q(f, lp, F0_A, F0_A)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        lowpass_q(f, lp, F0_A, 0.01 * F0_A)
    with pytest.raises(MeasurementError, match="NaN"):
        lowpass_q(f, np.where(f < F0_A, np.nan, lp), F0_A, 0.1 * F0_A)
    with pytest.raises(MeasurementError, match="differ in length"):
        lowpass_q(f[:-1], lp, F0_A, 0.1 * F0_A)
    with pytest.raises(MeasurementError, match="no biquad"):
        lowpass_q(f, np.where(f > 0.5 * F0_A, 1e-3, 1.0), F0_A, 0.1 * F0_A)


@pytest.mark.parametrize("q", [1.0, 2.0])
def test_ratio_q_of_a_known_biquad(q):
    f = sweep()
    lp, bp, _ = ideal_biquad(f, F0_B, q)

    assert ratio_q(f, 3.0 * lp, 3.0 * bp, F0_B) == pytest.approx(q, rel=1e-6)


def test_ratio_q_of_section_b():
    f = sweep()
    out = staggered(f)
    f0 = ratio_f0(f, out["lpb"], out["hpb"])

    assert ratio_q(f, out["lpb"], out["bpb"], f0) == pytest.approx(Q_B, rel=1e-6)


def test_ratio_q_bad_input_raises():
    f = sweep()
    lp, bp, _ = ideal_biquad(f, F0_B, 2.0)

    with pytest.raises(MeasurementError, match="NaN"):
        ratio_q(f, lp, np.where(f > F0_B, np.nan, bp), F0_B)
    with pytest.raises(MeasurementError, match="differ in length"):
        ratio_q(f, lp[1:], bp, F0_B)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        ratio_q(f, lp, bp, 50.0 * F0_B)
    with pytest.raises(MeasurementError, match="f0"):
        ratio_q(f, lp, bp, -F0_B)


# The ideal product and its error

def test_cascade_bandpass_known_values():
    f = np.array([F0_A / 4.0, F0_A, 4.0 * F0_A])
    product = cascade_bandpass(f, [(F0_A, 1.0), (F0_A, 1.0)])

    # one section at Q = 1 passes 4/sqrt(15^2 + 4^2) at f0/4 and 4 f0
    one = 4.0 / math.sqrt(241.0)
    assert np.abs(product) == pytest.approx([one ** 2, 1.0, one ** 2], rel=1e-12)
    assert product[1] == pytest.approx(1.0)


def test_cascade_error_of_the_ideal_is_zero():
    f = sweep()
    out = staggered(f)
    sections = [(F0_A, Q_A), (F0_B, Q_B)]
    centre = 2.0e6

    error = cascade_error_db(f, out["bpb"] / GAIN_A, sections, centre)

    assert 0.0 <= error.error_db < 1e-3
    assert set(error.errors_db) == {"f0/4", "f0", "4f0"}


def test_cascade_error_counts_gain_and_shape():
    f = sweep()
    out = staggered(f)
    sections = [(F0_A, Q_A), (F0_B, Q_B)]

    error = cascade_error_db(f, out["bpb"], sections, 2.0e6)
    assert error.error_db == pytest.approx(-db(GAIN_A), abs=1e-3)
    for value in error.errors_db.values():
        assert value == pytest.approx(db(GAIN_A), abs=1e-3)

    # B's Q taken 20% low: the ideal is wider, so bpb falls short of it most in the skirts
    error = cascade_error_db(f, out["bpb"] / GAIN_A, [(F0_A, Q_A), (F0_B, 0.8 * Q_B)], 2.0e6)
    assert error.point in ("f0/4", "4f0")
    assert error.error_db > 1.0
    assert -0.1 < error.errors_db["f0"] < -0.01


def test_cascade_error_bad_input_raises():
    f = sweep()
    out = staggered(f)
    sections = [(F0_A, Q_A), (F0_B, Q_B)]

    with pytest.raises(MeasurementError, match="at least one section"):
        cascade_error_db(f, out["bpb"], [], 2.0e6)
    with pytest.raises(MeasurementError, match="q"):
        cascade_error_db(f, out["bpb"], [(F0_A, 0.0), (F0_B, Q_B)], 2.0e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        cascade_error_db(f, out["bpb"], sections, 5.0e6)
    with pytest.raises(MeasurementError, match="NaN"):
        cascade_error_db(f, np.where(f > 3e6, np.nan, out["bpb"]), sections, 2.0e6)
    with pytest.raises(MeasurementError, match="differ in length"):
        cascade_error_db(f, out["bpb"][:-2], sections, 2.0e6)


# Figures of a recorded table

def test_figures_of_a_staggered_table():
    table = read_table(CASES / "cascade_staggered.dat", required=("frequency", *OUTPUTS))

    result = figures(table["frequency"], table)

    assert result.f0["a"] == pytest.approx(F0_A, rel=1e-6)
    assert result.f0["b"] == pytest.approx(F0_B, rel=1e-6)
    assert result.q["a"] == pytest.approx(Q_A, rel=1e-3)
    assert result.q["b"] == pytest.approx(Q_B, rel=1e-6)
    assert F0_A < result.centre < F0_B
    assert result.gain_db == pytest.approx(db(np.abs(staggered(np.array([result.centre]))["bpb"][0])), abs=1e-3)
    assert result.shape.error_db == pytest.approx(-db(GAIN_A), abs=2e-3)


def test_figures_of_a_table_without_its_crossing_raise():
    table = read_table(CASES / "cascade_staggered.dat", required=("frequency", *OUTPUTS))
    keep = table["frequency"] < 1.5e6
    short = {name: table[name][keep] for name in OUTPUTS}

    with pytest.raises(MeasurementError, match="stays below"):
        figures(table["frequency"][keep], short)
