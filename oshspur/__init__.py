from .measure import (
    band_overlap,
    crossings,
    frequency,
    kvco,
    lock_error,
    phase_errors,
    read_table,
    read_wrdata,
    ripple_pp,
    tuning_range,
)

__all__ = [
    "band_overlap",
    "crossings",
    "frequency",
    "kvco",
    "lock_error",
    "phase_errors",
    "read_table",
    "read_wrdata",
    "ripple_pp",
    "tuning_range",
]
