"""meas: waveform measurements of patap's benches (product code, tested by tests/test_meas.py).

Modules:
  meas.io     read ngspice `wrdata` tables and `name = value` parameter files
  meas.edges  threshold crossings by linear interpolation
  meas.loop   the closed-loop bench's figures (phase error, static error, lock, settling)
  meas.plot   the lock-run plot (needs matplotlib; imported only when a plot is asked for)

Every measurement that cannot be computed raises MeasError; nothing returns a default in its place.
"""
from meas.io import MeasError, read_params, read_waves
from meas.edges import crossings
from meas.loop import (
    EXPECTED_ORDER,
    LoopResult,
    PhaseErrors,
    analyse_loop,
    fit_gain,
    phase_errors,
    sampler_bits,
    settle_time,
    tap_errors,
)

__all__ = [
    "MeasError",
    "read_params",
    "read_waves",
    "crossings",
    "EXPECTED_ORDER",
    "LoopResult",
    "PhaseErrors",
    "analyse_loop",
    "fit_gain",
    "phase_errors",
    "sampler_bits",
    "settle_time",
    "tap_errors",
]
