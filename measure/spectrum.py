# -----------------------------------------------------------------------------
# spectrum.py   windowed spectrum, SNDR and SFDR in band
# -----------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError

# Hann leakage: a coherent tone fills its bin and one on each side
SPREAD = 1
DC_BINS = 3


def power_spectrum(stream):
    """One-sided power spectrum of a record under a periodic Hann window."""
    values = np.asarray(stream, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise MeasureError("a spectrum needs at least 64 samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("samples that are not finite")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(len(values)) / len(values))
    return np.abs(np.fft.rfft(values * window)) ** 2


def band_figures(stream, tone_bin, band_bins):
    """SNDR and SFDR (dB) of a coherent tone at tone_bin within bins 0..band_bins."""
    spectrum = power_spectrum(stream)
    if not DC_BINS + SPREAD < tone_bin < band_bins - SPREAD:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")
    if band_bins >= len(spectrum):
        raise MeasureError("band wider than the spectrum")
    signal_bins = np.arange(tone_bin - SPREAD, tone_bin + SPREAD + 1)
    signal = spectrum[signal_bins].sum()
    rest = spectrum[: band_bins + 1].copy()
    rest[:DC_BINS] = 0.0
    rest[signal_bins] = 0.0
    noise = rest.sum()
    if signal <= 0.0 or noise <= 0.0:
        raise MeasureError("no signal or no noise in band")
    # Largest spur, summed over the same spread as the tone
    windowed = np.convolve(rest, np.ones(2 * SPREAD + 1), mode="same")
    spur = windowed.max()
    return 10.0 * np.log10(signal / noise), 10.0 * np.log10(signal / spur)
