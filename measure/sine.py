# -----------------------------------------------------------------------------
# sine.py   SINAD of the tone's bit records: transistors and model, one post
# -----------------------------------------------------------------------------
# Each record's first 4096 bits go through the same sinc3 by 64 (its first two
# outputs, the filter's start-up, dropped) and the same three-parameter fit at
# the tone's frequency; SINAD is the fitted sine's rms over the residual's.

import argparse
import sys

import numpy as np

from .count import read_bits
from .decimate import sinc3
from .loopcheck import states
from .sinefit import fit_sine, sinad_db
from .waveform import MeasureError

CLOCK_HZ = 12.6e6
TONE_HZ = 79 * CLOCK_HZ / 262144
CYCLES = 4096
RATIO = 64
SETTLE_OUTPUTS = 2

SINE_COLUMNS = ("clk", "bs", "rst_n", "x1", "x2")


def stream_figures(stream, cycles=CYCLES, tone_hz=TONE_HZ):
    """SINAD, fit amplitude and offset and the ones of a +-1 stream's first cycles bits."""
    stream = np.asarray(stream, dtype=float)
    if len(stream) < cycles:
        raise MeasureError(f"{len(stream)} bits, {cycles} needed")
    stream = stream[:cycles]
    if not set(np.unique(stream)) <= {-1.0, 1.0}:
        raise MeasureError("bits must be +-1")
    decimated = sinc3(stream, RATIO)[SETTLE_OUTPUTS:]
    amplitude, _, offset, _ = fit_sine(decimated, tone_hz, CLOCK_HZ / RATIO)
    return {
        "sinad_db": sinad_db(decimated, tone_hz, CLOCK_HZ / RATIO),
        "fit_amplitude": amplitude,
        "fit_offset": offset,
        "ones": int(np.sum(stream > 0)),
    }


def record_figures(path, vdd, cycles=CYCLES, tone_hz=TONE_HZ):
    """The transistor record's figures, with the peaks of the integrator
    states sampled in p1 of each cycle (to set beside the difference
    equations' 0.29 V and 0.47 V)."""
    # one read of the record: the states' bits are bs at the same clock edges
    x1, x2, v = states(path, vdd, cycles)
    found = stream_figures(v, cycles, tone_hz)
    found["x1_peak_v"] = float(np.max(np.abs(x1)))
    found["x2_peak_v"] = float(np.max(np.abs(x2)))
    return found


def model_figures(path, cycles=CYCLES, tone_hz=TONE_HZ):
    """The model's figures from its bit file, which must hold exactly cycles bits."""
    bits = read_bits(path)
    if len(bits) != cycles:
        raise MeasureError(f"{path}: {len(bits)} bits, {cycles} expected")
    return stream_figures(2.0 * bits - 1.0, cycles, tone_hz)


def print_figures(found, prefix=""):
    formats = {"sinad_db": ".2f", "fit_amplitude": ".5f", "fit_offset": ".6f",
               "ones": "d", "x1_peak_v": ".4f", "x2_peak_v": ".4f"}
    for name, value in found.items():
        print(f"{prefix}{name} = {value:{formats[name]}}")


def main(argv):
    parser = argparse.ArgumentParser(description="SINAD of the transistor and model records of the tone")
    parser.add_argument("record", help="the transistor record (clk, bs, rst_n, x1, x2 as wrdata writes them)")
    parser.add_argument("model_bits", help="the model's bits, one 0 or 1 a line")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--tone", type=float, default=TONE_HZ, help="the tone's frequency, Hz")
    arguments = parser.parse_args(argv)
    transistor = record_figures(arguments.record, arguments.vdd, arguments.cycles, arguments.tone)
    model = model_figures(arguments.model_bits, arguments.cycles, arguments.tone)
    print_figures(transistor)
    print_figures(model, "model_")
    print(f"sinad_gap_db = {abs(model['sinad_db'] - transistor['sinad_db']):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"sine: {error}", file=sys.stderr)
        sys.exit(1)
