# -----------------------------------------------------------------------------
# decimate.py   sinc3 decimation filter
# -----------------------------------------------------------------------------

import numpy as np

from .waveform import MeasureError


def sinc3(bits, ratio=64):
    """Sinc^3 filter of a +-1 (or 0/1) stream, decimated by ratio, unity DC gain.

    Output k is the filter's value after input ratio * (k + 1) - 1, so the first
    two outputs still hold the filter's start-up and are usually dropped.
    """
    stream = np.asarray(bits, dtype=float)
    if stream.ndim != 1 or len(stream) < 3 * ratio:
        raise MeasureError(f"sinc3 by {ratio} needs at least {3 * ratio} samples")
    kernel = np.ones(ratio)
    filtered = np.convolve(np.convolve(np.convolve(stream, kernel), kernel), kernel)
    filtered = filtered[: len(stream)] / float(ratio) ** 3
    return filtered[ratio - 1 :: ratio]
