# -----------------------------------------------------------------------------
# sinefit.py   three-parameter sine fit at a known frequency
# -----------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError


def fit_sine(samples, frequency, rate):
    """Least-squares fit of a cos + b sin + c at a known frequency.

    Returns amplitude, phase (rad), offset and the rms of the residual.
    """
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 8:
        raise MeasureError("a sine fit needs at least 8 samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("samples that are not finite")
    omega = 2.0 * np.pi * frequency / rate * np.arange(len(values))
    basis = np.column_stack([np.cos(omega), np.sin(omega), np.ones(len(values))])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ solution
    amplitude = float(np.hypot(solution[0], solution[1]))
    phase = float(np.arctan2(-solution[1], solution[0]))
    return amplitude, phase, float(solution[2]), float(np.sqrt(np.mean(residual**2)))


def sinad_db(samples, frequency, rate):
    """SINAD of samples against their best-fit sine, in dB."""
    amplitude, _, _, rms = fit_sine(samples, frequency, rate)
    if rms == 0.0:
        raise MeasureError("residual is exactly zero: no noise to measure")
    return 20.0 * np.log10(amplitude / np.sqrt(2.0) / rms)
