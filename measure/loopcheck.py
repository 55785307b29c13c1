# -----------------------------------------------------------------------------
# loopcheck.py   cycle-by-cycle check of the loop's difference equations
# -----------------------------------------------------------------------------
# Each cycle n of a transistor record must keep, within the tolerances below:
#   x1[n+1] - x1[n] = b (u - v[n] vref)
#   x2[n+1] - x2[n] = x1[n]
#   v[n] = sign(u + a1 x1[n] + a2 x2[n])   where |y| is clear of the margin
# so a dead second integrator or a summer branch lost at one corner shows.
# The decision margin allows each summer branch 10% (parasitics on the
# bottom plates; es_sum's x1 branch reads 0.95 of nominal at tt) and the
# comparator's offset and kickback 30 mV of y. A tone's u is its value at each
# cycle's decision (tone_at_decisions).

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_wrdata, rising_edges, sample_at

B = 1.0 / 3.0
A1 = 11.0 / 3.0
A2 = 4.0 / 3.0

# step tolerance: a share of the ideal step plus a floor; decision margin on y
STEP_SHARE = 0.05
STEP_FLOOR = 0.003
BRANCH_SHARE = 0.10
DECISION_MARGIN = 0.03

# the decks' tone starts as rst_n is released, a quarter period into cycle 0,
# and the input is sampled as p1 ends, half a period into each cycle
CLOCK_HZ = 12.6e6
DECISION_LAG_PERIODS = 0.25


def tone_at_decisions(amplitude, frequency, cycles, clock_hz=CLOCK_HZ):
    """u[n] of a sine that starts at the release, at decision n's instant."""
    lag = np.arange(cycles) + DECISION_LAG_PERIODS
    return amplitude * np.sin(2.0 * np.pi * frequency * lag / clock_hz)


def step_errors(u, x1, x2, v, vref):
    """Largest departures of the x1 and x2 steps from their equations, V."""
    x1, x2, v = (np.asarray(values, dtype=float) for values in (x1, x2, v))
    error1 = np.diff(x1) - B * (u - v * vref)
    error2 = np.diff(x2) - x1[:-1]
    return float(np.max(np.abs(error1))), float(np.max(np.abs(error2)))


def check(u, x1, x2, v, vref):
    """Failing cycles of each equation: (step1, step2, decision)."""
    x1, x2, v = (np.asarray(values, dtype=float) for values in (x1, x2, v))
    if not (len(x1) == len(x2) == len(v) + 1) or len(v) < 2:
        raise MeasureError("x1 and x2 need one sample more than the bits")
    if not set(np.unique(v)) <= {-1.0, 1.0}:
        raise MeasureError("bits must be +-1")
    if not np.all(np.isfinite(x1)) or not np.all(np.isfinite(x2)):
        raise MeasureError("states that are not finite")
    step1 = B * (u - v * vref)
    error1 = np.abs(np.diff(x1) - step1) > STEP_SHARE * np.abs(step1) + STEP_FLOOR
    error2 = np.abs(np.diff(x2) - x1[:-1]) > STEP_SHARE * np.abs(x1[:-1]) + STEP_FLOOR
    y = u + A1 * x1[:-1] + A2 * x2[:-1]
    spread = abs(u) + np.abs(A1 * x1[:-1]) + np.abs(A2 * x2[:-1])
    decided = np.abs(y) > DECISION_MARGIN + BRANCH_SHARE * spread
    error3 = decided & (np.sign(y) != v)
    return int(error1.sum()), int(error2.sum()), int(error3.sum())


def states(path, vdd, cycles):
    """x1[n], x2[n] at mid-p1 of cycles 0..cycles and v[n] for n < cycles."""
    wave = read_wrdata(path, ["clk", "bs", "rst_n", "x1", "x2"])
    threshold = vdd / 2.0
    release = rising_edges(wave["time"], wave["rst_n"], threshold)
    if len(release) != 1:
        raise MeasureError(f"{path}: rst_n rises {len(release)} times, once expected")
    edges = rising_edges(wave["time"], wave["clk"], threshold)
    edges = edges[edges > release[0]]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{path}: {len(edges)} clock edges after release, {cycles + 1} needed")
    period = float(np.median(np.diff(edges)))
    # state n is held in p1 of cycle n, which starts one period before edge n+1
    instants = np.concatenate([[edges[0] - 0.7 * period], edges[:cycles] + 0.3 * period])
    if instants[0] < release[0]:
        instants[0] = release[0] + 0.02 * period
    x1 = np.interp(instants, wave["time"], wave["x1"])
    x2 = np.interp(instants, wave["time"], wave["x2"])
    v = 2 * sample_at(wave["time"], wave["bs"], edges[:cycles], threshold) - 1
    return x1, x2, v


def main(argv):
    parser = argparse.ArgumentParser(description="loop equations over a transistor record")
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vin", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--amplitude", type=float, default=0.0, help="peak of a tone on vin, V")
    parser.add_argument("--tone", type=float, help="the tone's frequency, Hz (needed with --amplitude)")
    arguments = parser.parse_args(argv)
    u = arguments.vin
    if arguments.amplitude != 0.0:
        if arguments.tone is None or not arguments.tone > 0.0:
            raise MeasureError("a tone needs --tone, its frequency")
        u = u + tone_at_decisions(arguments.amplitude, arguments.tone, arguments.cycles)
    x1, x2, v = states(arguments.path, arguments.vdd, arguments.cycles)
    step1, step2, decision = check(u, x1, x2, v, arguments.vref)
    worst1, worst2 = step_errors(u, x1, x2, v, arguments.vref)
    print(f"step1_worst_mv = {worst1 * 1e3:.3f}")
    print(f"step2_worst_mv = {worst2 * 1e3:.3f}")
    print(f"step1_errors = {step1}")
    print(f"step2_errors = {step2}")
    print(f"decision_errors = {decision}")
    print(f"loop_errors = {step1 + step2 + decision}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"loopcheck: {error}", file=sys.stderr)
        sys.exit(1)
