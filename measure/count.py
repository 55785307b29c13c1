# -----------------------------------------------------------------------------
# count.py   ones counts of transistor and model bitstreams
# -----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, bits_after, read_wrdata, rising_edges, sample_at

SCAN_COLUMNS = ("clk", "bs", "rst_n", "scan_en", "scan_out", "done")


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


def scanned_count(wave, vdd, after, width):
    """The count that es_count shifts out on scan_out, MSB first.

    scan_out, scan_en and done are read a quarter period before each rising
    clock edge, where the flip-flops are settled: the edges with scan_en high
    must be width in one run, all after the edge at time after, with done high
    at the first of them.
    """
    threshold = vdd / 2.0
    edges = rising_edges(wave["time"], wave["clk"], threshold)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising clock edges")
    instants = edges - np.median(np.diff(edges)) / 4.0
    instants = instants[instants > wave["time"][0]]
    shifting = np.nonzero(sample_at(wave["time"], wave["scan_en"], instants, threshold))[0]
    if len(shifting) != width or shifting[-1] - shifting[0] != width - 1:
        raise MeasureError(f"scan_en high at {len(shifting)} clock edges in {len(shifting) and shifting[-1] - shifting[0] + 1} cycles, {width} in a row expected")
    if instants[shifting[0]] <= after:
        raise MeasureError("scan_en rises before the counting window ends")
    if not sample_at(wave["time"], wave["done"], instants[shifting[:1]], threshold)[0]:
        raise MeasureError("done is low when the scan starts")
    bits = sample_at(wave["time"], wave["scan_out"], instants[shifting], threshold)
    return int(sum(int(bit) << (width - 1 - index) for index, bit in enumerate(bits)))


def counter_check(path, vdd, cycles, width=16):
    """The scanned count of es_count, held to the ones of bs over the same edges."""
    wave = read_wrdata(path, list(SCAN_COLUMNS))
    threshold = vdd / 2.0
    release = rising_edges(wave["time"], wave["rst_n"], threshold)
    if len(release) != 1:
        raise MeasureError(f"{path}: rst_n rises {len(release)} times, once expected")
    bits = bits_after(wave["time"], wave["clk"], wave["bs"], release[0], threshold, cycles)
    edges = rising_edges(wave["time"], wave["clk"], threshold)
    last = edges[edges > release[0]][cycles - 1]
    scanned = scanned_count(wave, vdd, last, width)
    counted = ones(bits, cycles)
    if scanned != counted:
        raise MeasureError(f"{path}: es_count scanned out {scanned}, bs has {counted} ones in the same {cycles} cycles")
    return scanned


def relay_check(source, source_columns, copy, copy_columns, vdd, cycles):
    """The first cycles bits of bs in copy, held to those in source.

    Each record's bits are read at its own rising clock edges after its
    rst_n rises: a bs relayed from one run into another must give the
    counter the bits that the modulator made.
    """
    first = transistor_bits(source, vdd, cycles, source_columns)
    second = transistor_bits(copy, vdd, cycles, copy_columns)
    differ = np.nonzero(first != second)[0]
    if len(differ):
        raise MeasureError(f"{copy}: bs differs from {source} at {len(differ)} of {cycles} cycles, first at cycle {differ[0] + 1}")
    return int(np.sum(first))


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
