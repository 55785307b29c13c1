# -----------------------------------------------------------------------------
# count.py   ones counts of transistor and model bitstreams
# -----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, bits_after, read_wrdata, rising_edges


def read_bits(path):
    """A model bitstream: one 0 or 1 a line."""
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise MeasureError(str(error)) from None
    if not lines:
        raise MeasureError(f"{path}: no bits")
    if any(line not in ("0", "1") for line in lines):
        raise MeasureError(f"{path}: a line that is not 0 or 1")
    return np.array([int(line) for line in lines])


def transistor_bits(path, vdd, cycles, columns=("clk", "bs", "rst_n")):
    """bs at the first cycles rising clock edges after rst_n rises."""
    wave = read_wrdata(path, list(columns))
    if not {"clk", "bs", "rst_n"} <= set(columns):
        raise MeasureError(f"{path}: a record needs clk, bs and rst_n")
    threshold = vdd / 2.0
    release = rising_edges(wave["time"], wave["rst_n"], threshold)
    if len(release) != 1:
        raise MeasureError(f"{path}: rst_n rises {len(release)} times, once expected")
    return bits_after(wave["time"], wave["clk"], wave["bs"], release[0], threshold, cycles)


def ones(bits, cycles):
    """Ones among the first cycles bits."""
    if len(bits) < cycles:
        raise MeasureError(f"{len(bits)} bits, {cycles} needed")
    return int(np.sum(bits[:cycles]))


def main(argv):
    parser = argparse.ArgumentParser(description="ones in a bitstream")
    parser.add_argument("kind", choices=["transistor", "model"])
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--columns", default="clk,bs,rst_n", help="the record's vectors, in order")
    arguments = parser.parse_args(argv)
    if arguments.kind == "transistor":
        if arguments.vdd is None:
            raise MeasureError("a transistor record needs --vdd")
        bits = transistor_bits(arguments.path, arguments.vdd, arguments.cycles, arguments.columns.split(","))
    else:
        bits = read_bits(arguments.path)
    print(ones(bits, arguments.cycles))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"count: {error}", file=sys.stderr)
        sys.exit(1)
