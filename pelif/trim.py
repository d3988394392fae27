"""Trim code choice from a sweep of f0 over the codes."""

from typing import NamedTuple

import numpy as np

from .data import MeasurementError, as_scalar, as_vector, same_length

TRIM_CODES = tuple(range(16))


class TrimChoice(NamedTuple):
    code: int
    f0: float
    at_end: bool


def choose_trim(codes, f0s, target=2.0e6):
    """The code whose f0 lies nearest to target.

    f0 must fall with the code, since the capacitance rises with it. at_end
    is set when the choice is code 0 or 15, where the trim range may have
    run out.
    """
    codes = as_vector(codes, "codes")
    f0s = as_vector(f0s, "f0s")
    same_length(codes, f0s, ("codes", "f0s"))
    target = as_scalar(target, "target", positive=True)

    if np.any(codes != np.round(codes)):
        raise MeasurementError("trim codes must be integers")
    order = np.argsort(codes, kind="stable")
    codes = codes[order].astype(int)
    f0s = f0s[order]
    if tuple(codes) != TRIM_CODES:
        present = [int(code) for code in codes]
        missing = sorted(set(TRIM_CODES) - set(present))
        extra = sorted(set(present) - set(TRIM_CODES))
        repeated = sorted({code for code in present if present.count(code) > 1})
        raise MeasurementError(
            f"trim codes must be 0 to 15 once each (missing {missing}, unknown {extra}, "
            f"repeated {repeated})")
    if np.any(f0s <= 0):
        raise MeasurementError("f0 must be positive at every code")
    if np.any(np.diff(f0s) >= 0):
        code = int(np.nonzero(np.diff(f0s) >= 0)[0][0])
        raise MeasurementError(
            f"f0 does not fall with the code ({f0s[code]:.6g} Hz at code {code}, "
            f"{f0s[code + 1]:.6g} Hz at code {code + 1})")

    code = int(np.argmin(np.abs(f0s - target)))
    return TrimChoice(code, float(f0s[code]), code in (TRIM_CODES[0], TRIM_CODES[-1]))
