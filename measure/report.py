# -----------------------------------------------------------------------------
# report.py   datasheet plots from the sign-off records
# -----------------------------------------------------------------------------

import argparse
import glob
import os
import re
import sys

import numpy as np

from .count import transistor_bits
from .levels import IDEAL, analyse, read_sweep, run_order
from .post import CLOCK_HZ, CYCLES, RATIO, SETTLE_OUTPUTS, SINE_COLUMNS, TONE_HZ
from .decimate import sinc3
from .sinefit import sinad_db
from .spectrum import power_spectrum
from .waveform import MeasureError

BAND_HZ = 24e3


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def figure_of(path, name):
    """A 'name = number' figure of a bench log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None


def worst_run(runs, name="sndr_db"):
    """The run folder whose log holds the lowest figure, with that figure."""
    if not runs:
        raise MeasureError("no run folders")
    scored = [(figure_of(os.path.join(run, "command.log"), name), run) for run in sorted(runs)]
    value, run = min(scored)
    return run, value


def corner_of(folder):
    """The corner of a record: signoff names each run's folder after it."""
    name = os.path.basename(os.path.normpath(folder))
    if not name:
        raise MeasureError(f"{folder}: no corner folder")
    return name


def listed(names):
    """'tt', 'tt and ff_hot', 'tt, ss_cold and ff_hot'."""
    names = list(names)
    if not names:
        raise MeasureError("no corners to name")
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def model_titles(corners, worst, sndr, sfdr):
    """Titles of the model spectrum and the NTF, naming the corners of the
    records: the worst is named as such only among several."""
    corners = run_order(corners)
    if worst not in corners:
        raise MeasureError(f"{worst} is not one of the records' corners {corners}")
    if len(corners) == 1:
        return (f"es_model, {worst}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
                f"noise transfer function, block parameters at {worst}")
    return (f"es_model, {worst} (worst of {listed(corners)}): SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
            f"noise transfer function, block parameters at {worst} (worst of {listed(corners)})")


def levels_title(runs, date):
    """Title of the dynamic-range plot: the corners swept, the ideal loop, the date."""
    corners = [run for run in run_order(runs) if run != IDEAL]
    if corners:
        loops = f"es_model at {listed(corners)}" + (", and the ideal loop" if IDEAL in runs else "")
    elif IDEAL in runs:
        loops = "es_model, the ideal loop"
    else:
        raise MeasureError("no runs to name")
    return f"{loops}: SNDR against input level, sweep of {date}"


def read_params(path):
    """A model parameter file: name = number lines, # comments."""
    params = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    for line in lines:
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise MeasureError(f"{path}: not a 'name = number' line: {line}")
        params[match.group(1)] = float(match.group(2))
    return params


def ntf(freqs, b1, b2, a1, a2, clock_hz=CLOCK_HZ):
    """|NTF| of the CIFF loop: (z-1)^2 / ((z-1)^2 + a1 b1 (z-1) + a2 b1 b2)."""
    z = np.exp(2j * np.pi * np.asarray(freqs) / clock_hz)
    return np.abs((z - 1) ** 2 / ((z - 1) ** 2 + a1 * b1 * (z - 1) + a2 * b1 * b2))


def sine(arguments):
    bits = transistor_bits(os.path.join(arguments.folder, "sine_bits.txt"), arguments.vdd, CYCLES, SINE_COLUMNS)
    stream = 2.0 * bits - 1.0
    sinad = sinad_db(sinc3(stream, RATIO)[SETTLE_OUTPUTS:], TONE_HZ, CLOCK_HZ / RATIO)

    # full-scale sine under a Hann window reads 0 dBFS at its peak bin
    spectrum = power_spectrum(stream)
    full_scale = (len(stream) / 4.0) ** 2
    frequency = np.arange(len(spectrum)) * CLOCK_HZ / len(stream)
    level = 10.0 * np.log10(spectrum / full_scale + 1e-30)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.7)
    axis.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 4096 points)")
    axis.set_title(f"es_mod transistors, {corner_of(arguments.folder)}: 0.4 V tone, SINAD {sinad:.1f} dB (sinc3/64 + fit)")
    axis.set_ylim(-140, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"sinad_db = {sinad:.2f}")
    print(f"plot = {arguments.png}")


def model(arguments):
    runs = [path for path in glob.glob(os.path.join(arguments.runs, "*")) if os.path.isdir(path)]
    run, sndr = worst_run(runs)
    corner = corner_of(run)
    sfdr = figure_of(os.path.join(run, "command.log"), "sfdr_db")
    try:
        table = np.loadtxt(os.path.join(run, "model_spectrum.txt"), ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{run}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 1000:
        raise MeasureError(f"{run}: model_spectrum.txt is not a spectrum table")
    params = read_params(os.path.join(run, "model.params"))
    missing = [name for name in ("b1", "b2", "a1", "a2") if name not in params]
    if missing:
        raise MeasureError(f"{run}: model.params has no {', '.join(missing)}")
    spectrum_title, ntf_title = model_titles([corner_of(path) for path in runs], corner, sndr, sfdr)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    axis.semilogx(table[1:, 0], table[1:, 1], linewidth=0.5)
    axis.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann, 2^18 points)")
    axis.set_title(spectrum_title, fontsize=10)
    axis.set_ylim(-180, 5)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot = {arguments.png}")

    freqs = np.logspace(2, np.log10(CLOCK_HZ / 2), 400)
    figure, axis = plt.subplots(figsize=(7, 4), dpi=90)
    axis.semilogx(freqs, 20 * np.log10(ntf(freqs, 1 / 3, 1.0, 11 / 3, 4 / 3)), label="design (b = 1/3, a1 = 11/3, a2 = 4/3)")
    axis.semilogx(freqs, 20 * np.log10(ntf(freqs, params["b1"], params["b2"], params["a1"], params["a2"])),
                  linestyle="--", label=f"block parameters, {corner}")
    axis.axvline(BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|NTF| (dB)")
    axis.set_title(ntf_title, fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(arguments.ntf)
    print(f"plot = {arguments.ntf}")


def bode(arguments):
    path = os.path.join(arguments.folder, "ota1_bode.txt")
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 4 or table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: not a table of frequency, gain, frequency, phase")
    freqs, gain, phase = table[:, 0], table[:, 1], table[:, 3]
    gain_db = figure_of(os.path.join(arguments.folder, "run.log"), "gain_rest_db")

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.semilogx(freqs, gain, linewidth=0.9)
    top.set_ylabel("gain (dB)")
    top.set_title(f"es_ota1 extracted, integrating load, {corner_of(arguments.folder)}: DC gain {gain_db:.1f} dB")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(freqs, phase, linewidth=0.9)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot = {arguments.png}")


def levels(arguments):
    date, runs = read_sweep(arguments.folder)
    names = run_order(runs)
    results = {run: analyse(runs[run]) for run in names}
    title = levels_title(names, date)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=90)
    # the top 10 dB of input, where the loop overloads, enlarged in the empty corner
    inset = axis.inset_axes([0.62, 0.08, 0.36, 0.42])
    for run in names:
        level = np.array([point.level for point in runs[run]])
        sndr = np.array([point.sndr for point in runs[run]])
        found = results[run]
        style = dict(color="black", linestyle=":") if run == IDEAL else {}
        line, = axis.plot(level, sndr, marker=".", markersize=4, linewidth=0.9,
                          label=f"{run}: peak {found['peak_sndr_db']:.1f} dB, DR {found['dynamic_range_db']:.1f} dB, "
                                f"up to {found['max_input_dbfs']:g} dBFS", **style)
        style = dict(color=line.get_color(), linestyle=line.get_linestyle())
        inset.plot(level, sndr, marker=".", markersize=4, linewidth=0.9, **style)
        # the trend through the fitted levels, up to the largest input followed (circled)
        span = np.array([found["fit_levels"][0], found["max_input_dbfs"]])
        for where in (axis, inset):
            where.plot(span, found["fit_slope_db_per_db"] * span + found["fit_intercept_db"],
                       color=line.get_color(), linewidth=0.5, linestyle="--")
            where.plot([found["max_input_dbfs"]], [found["max_input_sndr_db"]], marker="o", markersize=7,
                       markerfacecolor="none", color=line.get_color())
    inset.set_xlim(-10, 0.5)
    inset.set_ylim(70, 106)
    inset.tick_params(labelsize=7)
    inset.grid(True, linewidth=0.3)
    axis.axhline(0.0, color="gray", linewidth=0.6)
    axis.set_xlabel("input level (dBFS, 0 dBFS = 0.6 V peak differential)")
    axis.set_ylabel("SNDR (dB, 24 kHz, 2^18 points)")
    axis.set_title(title, fontsize=9)
    axis.set_xlim(-105, 2)
    axis.set_ylim(-15, 110)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"plot = {arguments.png}")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from sign-off records")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("sine", help="spectrum of the sine bench's bitstream")
    command.add_argument("folder")
    command.add_argument("png")
    command.add_argument("--vdd", type=float, default=1.8)
    command.set_defaults(run=sine)
    command = commands.add_parser("model", help="model spectrum and NTF at the worst of the records' corners")
    command.add_argument("runs", help="folder holding the model bench's corner folders")
    command.add_argument("png")
    command.add_argument("ntf")
    command.set_defaults(run=model)
    command = commands.add_parser("levels", help="SNDR against input level from a benches/levels.tcl sweep")
    command.add_argument("folder", help="the sweep's folder, with levels.txt")
    command.add_argument("png")
    command.set_defaults(run=levels)
    command = commands.add_parser("bode", help="OTA1 Bode plot from the ota1_ac record")
    command.add_argument("folder")
    command.add_argument("png")
    command.set_defaults(run=bode)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)
