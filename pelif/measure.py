"""Measurements that turn bench data into the figures signoff judges."""

from .data import MeasurementError, read_table
from .response import (
    Peak,
    ResponseError,
    bandpass_peak,
    freq_error_pct,
    gain_db_at,
    half_power_points,
    ideal_biquad,
    response_error_db,
)
from .trim import TrimChoice, choose_trim
from .waveform import Oscillation, oscillation, settle_time, start_time, thd_db

__all__ = [
    "MeasurementError",
    "Oscillation",
    "Peak",
    "ResponseError",
    "TrimChoice",
    "bandpass_peak",
    "choose_trim",
    "freq_error_pct",
    "gain_db_at",
    "half_power_points",
    "ideal_biquad",
    "oscillation",
    "read_table",
    "settle_time",
    "response_error_db",
    "start_time",
    "thd_db",
]
