# -----------------------------------------------------------------------------
# report.py   spectrum plot of a transistor sine record
# -----------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from .count import transistor_bits
from .post import CLOCK_HZ, CYCLES, RATIO, SETTLE_OUTPUTS, SINE_COLUMNS, TONE_HZ
from .decimate import sinc3
from .sinefit import sinad_db
from .spectrum import power_spectrum
from .waveform import MeasureError


def main(argv):
    parser = argparse.ArgumentParser(description="spectrum of the sine bench's bitstream")
    parser.add_argument("folder", help="run folder of the sine bench")
    parser.add_argument("png", help="plot to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)

    bits = transistor_bits(os.path.join(arguments.folder, "sine_bits.txt"), arguments.vdd, CYCLES, SINE_COLUMNS)
    stream = 2.0 * bits - 1.0
    sinad = sinad_db(sinc3(stream, RATIO)[SETTLE_OUTPUTS:], TONE_HZ, CLOCK_HZ / RATIO)

    # Full-scale sine under a Hann window reads 0 dBFS at its peak bin
    spectrum = power_spectrum(stream)
    full_scale = (len(stream) / 4.0) ** 2
    frequency = np.arange(len(spectrum)) * CLOCK_HZ / len(stream)
    level = 10.0 * np.log10(spectrum / full_scale + 1e-30)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axis.axvline(24e3, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 4096 points)")
    axis.set_title(f"es_mod transistors, tt: 0.4 V tone, SINAD {sinad:.1f} dB (sinc3/64 + fit)")
    axis.set_ylim(-140, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"sinad_db = {sinad:.2f}")
    print(f"plot = {arguments.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)
