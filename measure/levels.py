# -----------------------------------------------------------------------------
# levels.py   SNDR against input level: peak, dynamic range, largest input
# -----------------------------------------------------------------------------
# Reads a sweep of benches/levels.tcl (its levels.txt and each run's bits) with
# the model bench's post (measure.bitstream: Hann window, 2^18 points, tone bin
# 79, 24 kHz band) and gives for each loop:
#   - the peak SNDR and the level it is reached at;
#   - the trend: a straight line through the levels 20 dB or more below the
#     peak's level, where the noise does not depend on the level and the SNDR
#     rises 1 dB a dB (a fitted slope outside 0.9 to 1.1 fails);
#   - the dynamic range: full scale over the level at which the trend reads
#     SNDR = 0 dB;
#   - the largest input the loop follows: the highest level that, with every
#     level below it, lies within 6 dB of the trend. A 6 dB shortfall is noise
#     four times the low-level floor, grown with the level: quantization noise
#     rising and then the loop's overload, where the integrator states run away.
#     The tone's own amplitude places nothing here: with es_model's unbounded
#     states it matches the input within 0.01 dB even past the overload.
# 0 dBFS is the full scale, 0.6 V peak differential.

import argparse
import collections
import os
import re
import sys

import numpy as np

from .bitstream import POINTS, TONE_BIN, figures, read_bits
from .spectrum import SPREAD, power_spectrum
from .waveform import MeasureError

FULL_SCALE_V = 0.6
FIT_BELOW_PEAK_DB = 20.0
SLOPE_LIMITS = (0.9, 1.1)
MIN_FIT_POINTS = 3
FOLLOW_DB = 6.0
# where the SNDR is 20 dB or more, the tone in a record must be its level
# within 0.2 dB (noise in the tone's bins moves it 0.07 dB at most there)
TONE_CHECK_SNDR_DB = 20.0
TONE_MATCH_DB = 0.2
IDEAL = "ideal"
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")

Point = collections.namedtuple("Point", "level sndr sfdr tone x1_peak x2_peak")


def tone_dbfs(stream, tone_bin=TONE_BIN):
    """Amplitude of the coherent tone at tone_bin against a full-scale (+-1)
    sine under the same window and over the same bins as the SNDR's signal."""
    values = np.asarray(stream, dtype=float)
    bins = slice(tone_bin - SPREAD, tone_bin + SPREAD + 1)
    reference = np.sin(2.0 * np.pi * tone_bin * np.arange(len(values)) / len(values))
    signal = power_spectrum(values)[bins].sum()
    if signal <= 0.0:
        raise MeasureError(f"no tone at bin {tone_bin}")
    return 10.0 * np.log10(signal / power_spectrum(reference)[bins].sum())


def run_order(runs):
    """The locked corners in their order, others after them, the ideal loop last."""
    def key(run):
        if run == IDEAL:
            return (2, run)
        if run in CORNER_ORDER:
            return (0, str(CORNER_ORDER.index(run)))
        return (1, run)
    return sorted(runs, key=key)


def log_figure(path, name):
    """A 'name = number' line of a run's command.log."""
    try:
        with open(path) as handle:
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", handle.read(), re.M)
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None


def read_manifest(folder):
    """levels.txt: the date and (run, level, amplitude, subfolder) of each run."""
    path = os.path.join(folder, "levels.txt")
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    date, entries = None, []
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"date = (\d{4}-\d{2}-\d{2})", line)
        if match:
            date = match.group(1)
            continue
        fields = line.split()
        try:
            run, level, amplitude, subfolder = fields[0], float(fields[1]), float(fields[2]), fields[3]
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: not 'run level amplitude folder ...': {line}") from None
        expected = FULL_SCALE_V * 10.0 ** (level / 20.0)
        if abs(amplitude - expected) > 1e-6 * expected:
            raise MeasureError(f"{path}:{number}: {amplitude} V is not {level} dBFS ({expected:.6g} V)")
        entries.append((run, level, amplitude, subfolder))
    if date is None:
        raise MeasureError(f"{path}: no 'date = YYYY-MM-DD' line")
    if not entries:
        raise MeasureError(f"{path}: no runs")
    return date, entries


def read_sweep(folder, points=POINTS, tone_bin=TONE_BIN):
    """The sweep's date and, for each run, its Points by rising level."""
    date, entries = read_manifest(folder)
    runs = {}
    for run, level, _, subfolder in entries:
        where = os.path.join(folder, subfolder)
        stream = read_bits(os.path.join(where, "model_bits.txt"), points)
        sndr, sfdr = figures(stream, tone_bin)
        log = os.path.join(where, "command.log")
        point = Point(level, sndr, sfdr, tone_dbfs(stream, tone_bin),
                      log_figure(log, "x1_peak_v"), log_figure(log, "x2_peak_v"))
        runs.setdefault(run, []).append(point)
    for run, curve in runs.items():
        curve.sort(key=lambda point: point.level)
        levels = [point.level for point in curve]
        if len(set(levels)) != len(levels):
            raise MeasureError(f"{folder}: {run} has a level twice")
    return date, runs


def trend(levels, sndr):
    """Straight line through the levels FIT_BELOW_PEAK_DB or more below the
    peak's level: (slope, intercept, the levels fitted)."""
    levels, sndr = np.asarray(levels, dtype=float), np.asarray(sndr, dtype=float)
    if levels.shape != sndr.shape or levels.ndim != 1 or not np.all(np.isfinite(sndr)):
        raise MeasureError("levels and SNDR are not two curves of equal length")
    peak_level = levels[np.argmax(sndr)]
    chosen = levels <= peak_level - FIT_BELOW_PEAK_DB
    if np.count_nonzero(chosen) < MIN_FIT_POINTS:
        raise MeasureError(f"{np.count_nonzero(chosen)} levels 20 dB or more below the peak's level "
                           f"({peak_level:g} dBFS), {MIN_FIT_POINTS} needed")
    slope, intercept = np.polyfit(levels[chosen], sndr[chosen], 1)
    if not SLOPE_LIMITS[0] <= slope <= SLOPE_LIMITS[1]:
        raise MeasureError(f"the low levels rise {slope:.3f} dB a dB, not 1: no trend to take the "
                           f"dynamic range from")
    return slope, intercept, levels[chosen]


def largest_input(levels, sndr, slope, intercept):
    """The highest level that, with every level below it, lies within
    FOLLOW_DB of the trend; fails if the sweep never leaves it."""
    levels, sndr = np.asarray(levels, dtype=float), np.asarray(sndr, dtype=float)
    order = np.argsort(levels)
    levels, sndr = levels[order], sndr[order]
    short = np.nonzero(slope * levels + intercept - sndr > FOLLOW_DB)[0]
    if len(short) == 0:
        raise MeasureError(f"every level up to {levels[-1]:g} dBFS is within {FOLLOW_DB:g} dB of the "
                           f"trend: the overload lies above the sweep")
    if short[0] == 0:
        raise MeasureError(f"the lowest level, {levels[0]:g} dBFS, is already {FOLLOW_DB:g} dB off the trend")
    return levels[short[0] - 1]


def analyse(curve):
    """Figures of one loop's curve (Points by rising level)."""
    levels = np.array([point.level for point in curve])
    sndr = np.array([point.sndr for point in curve])
    if len(levels) == 0:
        raise MeasureError("an empty curve")
    best = int(np.argmax(sndr))
    slope, intercept, fitted = trend(levels, sndr)
    for point in curve:
        if point.level in fitted and point.sndr >= TONE_CHECK_SNDR_DB \
                and abs(point.tone - point.level) > TONE_MATCH_DB:
            raise MeasureError(f"the record of {point.level:g} dBFS holds a tone of {point.tone:.2f} dBFS")
    top = largest_input(levels, sndr, slope, intercept)
    at_top = curve[int(np.nonzero(levels == top)[0][0])]
    zero = -intercept / slope
    return {
        "peak_sndr_db": sndr[best],
        "peak_level_dbfs": levels[best],
        "fit_slope_db_per_db": slope,
        "fit_intercept_db": intercept,
        "fit_levels": fitted,
        "zero_sndr_level_dbfs": zero,
        "dynamic_range_db": -zero,
        "max_input_dbfs": top,
        "max_input_sndr_db": at_top.sndr,
        "max_input_x2_peak_v": at_top.x2_peak,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR against input level of a benches/levels.tcl sweep")
    parser.add_argument("folder", help="the sweep's folder, with levels.txt")
    args = parser.parse_args(argv)
    try:
        date, runs = read_sweep(args.folder)
        names = run_order(runs)
        results = {run: analyse(runs[run]) for run in names}
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    # the curves side by side, and every figure of each point into levels.csv
    all_levels = sorted({point.level for curve in runs.values() for point in curve})
    print(f"# SNDR (dB) against input level (dBFS), es_model, sweep of {date}")
    print("level_dbfs " + " ".join(f"{run:>8}" for run in names))
    for level in all_levels:
        cells = []
        for run in names:
            found = [point.sndr for point in runs[run] if point.level == level]
            cells.append(f"{found[0]:8.2f}" if found else f"{'':>8}")
        print(f"{level:10.1f} " + " ".join(cells))
    with open(os.path.join(args.folder, "levels.csv"), "w") as handle:
        handle.write("run,level_dbfs,sndr_db,sfdr_db,tone_dbfs,x1_peak_v,x2_peak_v\n")
        for run in names:
            for point in runs[run]:
                handle.write(f"{run},{point.level:.1f},{point.sndr:.2f},{point.sfdr:.2f},"
                             f"{point.tone:.3f},{point.x1_peak:.5f},{point.x2_peak:.5f}\n")

    for run in names:
        figures_of = results[run]
        fitted = figures_of["fit_levels"]
        print(f"# {run}: trend through the {len(fitted)} levels from {fitted[0]:g} to {fitted[-1]:g} dBFS")
        for name in ("peak_sndr_db", "peak_level_dbfs", "fit_slope_db_per_db", "zero_sndr_level_dbfs",
                     "dynamic_range_db", "max_input_dbfs", "max_input_sndr_db", "max_input_x2_peak_v"):
            digits = 3 if name in ("fit_slope_db_per_db", "max_input_x2_peak_v") else 2
            print(f"{run}_{name} = {figures_of[name]:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
