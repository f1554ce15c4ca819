"""Waveform measurements for the godpierce_xo benches."""

from .waveform import (
    MeasurementError,
    crossings,
    cycle_swings,
    duty_cycle,
    envelope_drift,
    farthest_from,
    frequency,
    fundamental,
    interpolate_where,
    peak_to_peak,
    phase_frequency,
    read_wrdata,
    unwarp_trapezoidal,
)

__all__ = [
    "MeasurementError",
    "crossings",
    "cycle_swings",
    "duty_cycle",
    "envelope_drift",
    "farthest_from",
    "frequency",
    "fundamental",
    "interpolate_where",
    "peak_to_peak",
    "phase_frequency",
    "read_wrdata",
    "unwarp_trapezoidal",
]
