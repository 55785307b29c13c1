# -----------------------------------------------------------------------------
# waveform.py   ngspice wrdata tables and clock-edge sampling
# -----------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """An input that cannot be measured: missing, empty, garbled or too short."""


def read_wrdata(path, names):
    """Read an ngspice wrdata table (time and value pairs) into {name: array}, time under 'time'."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def rising_edges(time, clock, threshold):
    """Times at which clock rises through threshold, linearly interpolated."""
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, signal, instants, threshold):
    """Logic value (0/1) of signal at each instant, by linear interpolation."""
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("sampling instant outside the record")
    values = np.interp(instants, time, signal)
    return (values > threshold).astype(int)


def bits_after(time, clock, data, start, threshold, count):
    """The first count bits of data sampled at the clock's rising edges after start."""
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > start]
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} rising clock edges after {start:g} s, {count} needed")
    return sample_at(time, data, edges[:count], threshold)
