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
    """The count that es_count shifts out on scan_out, MSB first, and the time
    of the first rising clock edge that shifts it.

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
    keep = instants > wave["time"][0]
    edges, instants = edges[keep], instants[keep]
    high = sample_at(wave["time"], wave["scan_en"], instants, threshold)
    if np.any(high[edges <= after][-1:]):
        raise MeasureError("scan_en rises before the counting window ends")
    # scan_en high before the window (a window loaded by scan) is not the scan-out
    shifting = np.nonzero(high & (edges > after))[0]
    if len(shifting) != width or shifting[-1] - shifting[0] != width - 1:
        raise MeasureError(f"scan_en high at {len(shifting)} clock edges in {len(shifting) and shifting[-1] - shifting[0] + 1} cycles after the window, {width} in a row expected")
    if not sample_at(wave["time"], wave["done"], instants[shifting[:1]], threshold)[0]:
        raise MeasureError("done is low when the scan starts")
    bits = sample_at(wave["time"], wave["scan_out"], instants[shifting], threshold)
    return int(sum(int(bit) << (width - 1 - index) for index, bit in enumerate(bits))), edges[shifting[0]]


def counter_check(path, vdd, cycles, width=16, load_bits=0):
    """The scanned count of es_count, held to the ones of bs over the same edges.

    Edge n is the n-th rising clock edge after rst_n rises. With load_bits = 0
    scan_en is low at edge 1 and es_count counts bs at edges 1 to cycles (its
    default window). With load_bits > 0 scan_en is high at edges 1 to
    load_bits, which shift the window in, and low at edge load_bits + 1, which
    loads it; es_count counts at the next cycles edges. Either way done must
    be low before the last counted edge and high after it, so the loaded
    window is cycles long, and the scan-out must start at the next edge.
    """
    wave = read_wrdata(path, list(SCAN_COLUMNS))
    threshold = vdd / 2.0
    release = rising_edges(wave["time"], wave["rst_n"], threshold)
    if len(release) != 1:
        raise MeasureError(f"{path}: rst_n rises {len(release)} times, once expected")
    if load_bits < 0 or cycles < 1:
        raise MeasureError(f"a window of {cycles} cycles after {load_bits} scan edges")
    edges = rising_edges(wave["time"], wave["clk"], threshold)
    if len(edges) < 3:
        raise MeasureError(f"{path}: {len(edges)} rising clock edges")
    quarter = np.median(np.diff(edges)) / 4.0
    edges = edges[edges > release[0]]
    first = load_bits + 1 if load_bits else 0
    if len(edges) < first + cycles + 1:
        raise MeasureError(f"{path}: {len(edges)} rising clock edges after reset, {first + cycles + 1} needed")
    loading = sample_at(wave["time"], wave["scan_en"], edges[:load_bits + 1] - quarter, threshold)
    expected = np.array([1] * load_bits + [0])
    if not np.array_equal(loading, expected):
        raise MeasureError(f"{path}: scan_en at the first {load_bits + 1} edges after reset is {''.join(map(str, loading))}, {''.join(map(str, expected))} expected")
    counted = edges[first:first + cycles]
    bits = sample_at(wave["time"], wave["bs"], counted, threshold)
    last = counted[-1]
    scanned, start = scanned_count(wave, vdd, last, width)
    if sample_at(wave["time"], wave["done"], np.array([last - quarter]), threshold)[0]:
        raise MeasureError(f"{path}: done is high before the window's last edge, at cycle {cycles}")
    if abs(start - edges[first + cycles]) > quarter:
        raise MeasureError(f"{path}: the scan-out starts {int(round((start - last) / (4 * quarter)))} edges after the window's last, 1 expected")
    counted_ones = ones(bits, cycles)
    if scanned != counted_ones:
        raise MeasureError(f"{path}: es_count scanned out {scanned}, bs has {counted_ones} ones in the same {cycles} cycles")
    return scanned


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
