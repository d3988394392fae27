"""Measurements that turn bench data into the figures signoff judges."""

from .data import MeasurementError, read_table
from .response import (
    Balance,
    Deviation,
    Notch,
    Peak,
    ResponseError,
    bandpass_peak,
    freq_error_pct,
    gain_db_at,
    half_power_points,
    ideal_biquad,
    allpass_deviation_db,
    balance_at,
    notch_depth,
    phase_deg_at,
    response_error_db,
)
from .response import Section, cascade_bandpass, cascade_error_db, lowpass_q, ratio_f0, ratio_q
from .trim import TrimChoice, choose_trim
from .waveform import Oscillation, oscillation, settle_time, start_time, thd_db

__all__ = [
    "Balance",
    "Deviation",
    "MeasurementError",
    "Notch",
    "Oscillation",
    "Peak",
    "ResponseError",
    "TrimChoice",
    "allpass_deviation_db",
    "balance_at",
    "bandpass_peak",
    "choose_trim",
    "freq_error_pct",
    "gain_db_at",
    "half_power_points",
    "ideal_biquad",
    "notch_depth",
    "oscillation",
    "phase_deg_at",
    "read_table",
    "settle_time",
    "response_error_db",
    "start_time",
    "thd_db",
    "Section",
    "cascade_bandpass",
    "cascade_error_db",
    "lowpass_q",
    "ratio_f0",
    "ratio_q",
]
