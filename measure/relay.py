# -----------------------------------------------------------------------------
# relay.py   one logic signal of a record as a PWL source for another deck
# -----------------------------------------------------------------------------
# The testmode bench simulates es_count apart from es_mod, in a second run of
# the same sample: es_mod's bs reaches the counter as a source that switches
# full-swing at the times bs crossed mid-supply in the first run. The edges
# keep their times; their shape is the source's.

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_wrdata


def crossings(time, signal, threshold):
    """Times at which signal crosses threshold (linearly interpolated) and
    whether it rises there, and its level (0/1) at the start."""
    above = signal > threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1], int(above[0])


def pwl_points(times, rising, start, vdd, edge):
    """(time, volts) corners of a source that is at start * vdd from 0 and
    switches in edge seconds centred on each crossing."""
    if edge <= 0:
        raise MeasureError(f"edge of {edge:g} s")
    if len(times) and times[0] - edge / 2 <= 0:
        raise MeasureError(f"a crossing at {times[0]:g} s, within half an edge of the start")
    gaps = np.diff(times)
    if np.any(gaps <= edge):
        where = int(np.argmax(gaps <= edge))
        raise MeasureError(f"crossings {gaps[where]:g} s apart at {times[where]:g} s, closer than an edge of {edge:g} s")
    level = bool(start)
    points = [(0.0, vdd * level)]
    for at, up in zip(times, rising):
        if bool(up) == level:
            raise MeasureError(f"two crossings in one direction at {at:g} s")
        points.append((at - edge / 2, vdd * level))
        points.append((at + edge / 2, vdd * up))
        level = bool(up)
    return points


def source_lines(name, node, points):
    """An ngspice PWL voltage source from node to ground."""
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {at:.6e} {volts:.4f}" for at, volts in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def relay(path, columns, column, vdd, edge, name, node):
    """The source that repeats column of the wrdata record at path."""
    wave = read_wrdata(path, columns)
    if column not in wave or column == "time":
        raise MeasureError(f"{path}: no column {column}")
    times, rising, start = crossings(wave["time"], wave[column], vdd / 2.0)
    header = f"* {column} of {path}: {len(times)} crossings of {vdd / 2.0:g} V, edges of {edge:g} s (measure/relay.py)\n"
    return header + source_lines(name, node, pwl_points(times, rising, start, vdd, edge))


def main(argv):
    parser = argparse.ArgumentParser(description="one signal of a wrdata record as a PWL source")
    parser.add_argument("record")
    parser.add_argument("--columns", required=True, help="the record's vectors, in order")
    parser.add_argument("--column", required=True, help="the vector to repeat")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--edge", type=float, default=0.5e-9, help="edge length in seconds")
    parser.add_argument("--name", default="vrelay", help="the source's instance name")
    parser.add_argument("--node", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    text = relay(arguments.record, arguments.columns.split(","), arguments.column, arguments.vdd,
                 arguments.edge, arguments.name, arguments.node)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"relay: {error}", file=sys.stderr)
        sys.exit(1)
