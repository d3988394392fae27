import numpy as np
import pytest

from pelif import MeasurementError, choose_trim

CODES = np.arange(16)


def bank_f0(f_nominal):
    # Both capacitors scale together, 0.75 to 1.20 of nominal in 3% steps.
    return f_nominal / (0.75 + 0.03 * CODES)


def test_nearest_code_below_the_target():
    f0s = bank_f0(2.0e6 * 0.96 * 0.9975)
    assert f0s[7] < 2.0e6 < f0s[6]
    assert 2.0e6 - f0s[7] < f0s[6] - 2.0e6

    choice = choose_trim(CODES, f0s)

    assert choice == (7, pytest.approx(f0s[7]), False)


def test_nearest_code_above_the_target():
    f0s = bank_f0(2.0e6 * 0.93 * 1.005)
    assert f0s[7] < 2.0e6 < f0s[6]
    assert f0s[6] - 2.0e6 < 2.0e6 - f0s[7]

    choice = choose_trim(CODES, f0s)

    assert choice.code == 6
    assert choice.f0 == f0s[6]
    assert not choice.at_end


def test_unordered_codes():
    f0s = bank_f0(2.0e6 * 0.93 * 1.005)
    order = np.random.default_rng(3).permutation(16)

    assert choose_trim(CODES[order], f0s[order]).code == 6
    assert choose_trim(list(CODES[order]), list(f0s[order])).code == 6


def test_slow_and_fast_ends_are_flagged():
    slow = choose_trim(CODES, bank_f0(1.40e6))
    fast = choose_trim(CODES, bank_f0(2.60e6))

    assert (slow.code, slow.at_end) == (0, True)
    assert (fast.code, fast.at_end) == (15, True)


def test_other_target():
    f0s = bank_f0(2.0e6 * 0.96)
    assert choose_trim(CODES, f0s, target=f0s[11] * 1.001).code == 11


@pytest.mark.parametrize("case, message", [
    ("missing", "missing \\[9\\]"),
    ("repeated", "repeated \\[4\\]"),
    ("unknown", "unknown \\[16\\]"),
    ("fraction", "integers"),
    ("rising", "does not fall .* code 8"),
    ("flat", "does not fall"),
    ("nan", "NaN"),
    ("negative", "positive"),
    ("length", "differ in length"),
])
def test_bad_sweep_raises(case, message):
    codes = CODES.astype(float)
    f0s = bank_f0(2.0e6 * 0.96)
    if case == "missing":
        codes, f0s = np.delete(codes, 9), np.delete(f0s, 9)
    elif case == "repeated":
        codes[5] = 4
    elif case == "unknown":
        codes[15] = 16
    elif case == "fraction":
        codes[3] = 3.5
    elif case == "rising":
        f0s[8], f0s[9] = f0s[9], f0s[8]
    elif case == "flat":
        f0s[12] = f0s[11]
    elif case == "nan":
        f0s[2] = np.nan
    elif case == "negative":
        f0s = -f0s
    else:
        f0s = f0s[:-1]
    with pytest.raises(MeasurementError, match=message):
        choose_trim(codes, f0s)
