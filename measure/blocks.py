# -----------------------------------------------------------------------------
# blocks.py   figures of the block simulations for the model
# -----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from .waveform import MeasureError, read_wrdata


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """A whitespace table of exactly columns columns, finite, first column rising."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                           f"expected {columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: first column is not rising")
    return table


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------

def white_noise(frequency, density, low, high):
    """Lowest density between low and high (the flat region) and its frequency."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points between {low:g} and {high:g} Hz")
    if np.any(density[inside] <= 0):
        raise MeasureError("density not positive")
    index = np.argmin(np.where(inside, density, np.inf))
    return density[index], frequency[index]


# -----------------------------------------------------------------------------
# Closed-loop transfer
# -----------------------------------------------------------------------------

def closed_loop(frequency, magnitude):
    """DC value, -3 dB frequency, time constant and noise bandwidth of |H|.

    The noise bandwidth integrates |H|^2 from 0 Hz (flat below the first
    point) to the first minimum above the -3 dB frequency, over the DC value
    squared. Above that notch the source feeds the output through the pair's
    gate capacitance, which an input-referred source does not stand for.
    """
    if np.any(magnitude <= 0):
        raise MeasureError("transfer magnitude not positive")
    dc = magnitude[0]
    if np.any(np.abs(magnitude[:3] / dc - 1) > 1e-3):
        raise MeasureError("transfer not flat at its lowest frequencies")
    below = np.nonzero(magnitude < dc / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("transfer never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    # log-log interpolation across the crossing
    slope = (np.log(magnitude[upper]) - np.log(magnitude[lower])) / \
        (np.log(frequency[upper]) - np.log(frequency[lower]))
    corner = frequency[lower] * np.exp((np.log(dc / np.sqrt(2)) - np.log(magnitude[lower])) / slope)
    rising = np.nonzero(np.diff(magnitude[upper:]) > 0)[0]
    end = upper + rising[0] + 1 if len(rising) else len(magnitude)
    power = magnitude[:end] ** 2
    area = frequency[0] * power[0] + np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[:end]))
    return dc, corner, 1 / (2 * np.pi * corner), area / dc ** 2


# -----------------------------------------------------------------------------
# Step in the integrating phase
# -----------------------------------------------------------------------------

def _edges(time, signal, threshold, rising):
    above = signal > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def recovery_rate(error, grid):
    """Mean rate at which an output's error from its final value halves,
    from the farthest point of its last approach.

    The kick at p2's rise can throw the output past the final value (a slow
    OTA's) or away from it (a fast one's); the approach is taken after the
    last change of side among points over 5% of the largest error, so the
    rate is the OTA's own recovery, a slew rate where it slews.
    """
    error = np.asarray(error)
    size = np.max(np.abs(error))
    big = np.nonzero(np.abs(error) > 0.05 * size)[0]
    sides = np.sign(error[big])
    flips = np.nonzero(sides[1:] != sides[:-1])[0]
    begin = big[flips[-1] + 1] if len(flips) else 0
    farthest = begin + int(np.argmax(np.abs(error[begin:])))
    halved = np.nonzero(np.abs(error[farthest:]) <= 0.5 * abs(error[farthest]))[0]
    if len(halved) == 0 or halved[0] == 0:
        raise MeasureError("the output's error does not halve after its farthest point")
    return 0.5 * abs(error[farthest]) / (halved[0] * grid)


def step_response(time, output, phase, threshold, tolerance=1e-4, guard=1e-9, grid=0.05e-9):
    """Step, slew and settling of the output over the last whole pulse of phase.

    The step runs from the output guard before the phase rises to the final
    value, the output guard before the phase falls. Slew is the output's
    rate of recovery toward the final value (see recovery_rate), which leaves
    out the kick at the phase's rise. Settling runs from the phase's rise to the last instant at
    which the output is more than tolerance times the step from its final
    value. The output's movement over the last 2 ns before the final value
    is returned beside it: a settling time near the phase's end with a
    movement near the tolerance means the output had not settled.
    """
    rises = _edges(time, phase, threshold, True)
    falls = _edges(time, phase, threshold, False)
    if len(rises) == 0:
        raise MeasureError("no phase pulse")
    start = rises[-1]
    ends = falls[falls > start]
    if len(ends) == 0:
        raise MeasureError("last phase pulse does not end")
    stop = ends[0] - guard
    uniform = np.arange(start, stop, grid)
    wave = np.interp(uniform, time, output)
    final = wave[-1]
    step = final - np.interp(start - guard, time, output)
    if abs(step) < 1e-3:
        raise MeasureError(f"step of {step * 1e3:.3f} mV is too small to measure")
    rate = recovery_rate(wave - final, grid)
    outside = np.nonzero(np.abs(wave - final) > tolerance * abs(step))[0]
    settle = (outside[-1] + 1) * grid if len(outside) else 0.0
    tail = abs(final - np.interp(stop - 2e-9, time, output))
    return step, rate, settle, tail


# -----------------------------------------------------------------------------
# Integrator steps cycle by cycle
# -----------------------------------------------------------------------------

def cycle_samples(time, output, period, first, count, phase=0.4):
    """The output at phase of a period into each of count cycles from cycle first."""
    instants = (first + np.arange(count) + phase) * period
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instant outside the record")
    return np.interp(instants, time, output)


def alternating_steps(samples, first_negative, nominal):
    """Mean positive and negative step and the drift a cycle of alternating steps.

    Step k is samples[k+1] - samples[k]; the first is meant to be negative
    when first_negative. The means are signed and taken over the places of
    each sign: an integrator that steps the wrong way (a starved OTA whose
    kick outlasts its transfer) gives a negative "positive" step, and so does
    a record with its phases swapped, which shows. A short step is a slow
    integrator's, and is measured; a step over nominal by more than a half
    fails.
    """
    steps = np.diff(samples)
    if len(steps) < 4:
        raise MeasureError(f"{len(steps)} steps, at least 4 needed")
    expected = np.where(np.arange(len(steps)) % 2 == 0, -1.0, 1.0)
    if not first_negative:
        expected = -expected
    wrong = np.nonzero(np.abs(steps) > 1.5 * nominal)[0]
    if len(wrong):
        raise MeasureError(f"step {wrong[0]} is {steps[wrong[0]] * 1e3:.2f} mV, "
                           f"over {1.5 * nominal * 1e3:.1f} mV")
    positive = np.mean(steps[expected > 0])
    negative = np.mean(steps[expected < 0])
    return positive, negative, (positive + negative) / 2


def readout_gain(samples, first_negative, sample):
    """x1 at a decision per volt of the input sampled in that p1 (V/V).

    samples holds the alternating steps' states and, last, the state at the
    decision whose p1 samples sample (V) after cycles at 0 V; the DAC went on
    alternating, so the step into it less the mean step of its sign is what
    the sampled input moved x1 by in p1. A zero sample or fewer than two
    steps of that sign fails.
    """
    if sample == 0:
        raise MeasureError("the readout needs a nonzero input sample")
    steps = np.diff(samples)
    expected = np.where(np.arange(len(steps)) % 2 == 0, -1.0, 1.0)
    if not first_negative:
        expected = -expected
    same = np.nonzero(expected[:-1] == expected[-1])[0]
    if len(same) < 2:
        raise MeasureError(f"{len(same)} steps of the last one's sign, at least 2 needed")
    return (steps[-1] - np.mean(steps[same])) / sample


def held_drift(samples):
    """Mean step a cycle and its spread, with the input held."""
    steps = np.diff(samples)
    if len(steps) < 4:
        raise MeasureError(f"{len(steps)} steps, at least 4 needed")
    return np.mean(steps), np.std(steps)


def driven_steps(x1, x2):
    """Means of es_int2's steps taken with x1 alternating about zero.

    x1 and x2 are the states at successive decisions; step k is x2[k+1] -
    x2[k], taken with x1[k]. Returns, for the steps with x1[k] > 0 and for
    those with x1[k] < 0, the mean x1, the mean x2 before the step and the
    mean step: (x1_pos, x2_pos, step_pos, x1_neg, x2_neg, step_neg). x1 must
    change sign at every decision, with two steps of each sign at least.
    """
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    if len(x1) != len(x2) or len(x1) < 5:
        raise MeasureError(f"{len(x1)} and {len(x2)} states, 5 of each needed")
    start = x1[:-1]
    if np.any(start == 0) or np.any(np.sign(start[1:]) == np.sign(start[:-1])):
        raise MeasureError("x1 does not change sign at every decision")
    steps = np.diff(x2)
    pos, neg = start > 0, start < 0
    return (np.mean(start[pos]), np.mean(x2[:-1][pos]), np.mean(steps[pos]),
            np.mean(start[neg]), np.mean(x2[:-1][neg]), np.mean(steps[neg]))


# -----------------------------------------------------------------------------
# The integrating phase as es_model's step takes it
# -----------------------------------------------------------------------------

def phase_pulses(time, phase, threshold):
    """(rise, fall) of every whole pulse of phase."""
    rises = _edges(time, phase, threshold, True)
    falls = _edges(time, phase, threshold, False)
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pulses.append((rise, after[0]))
    return pulses


def transfer(time, output, summing, start, stop, before, nominal, grid=0.05e-9, guard=1.5e-9,
             high=0.04, low=0.008):
    """Kick, window, noise gain and tail time constant of one integrating phase.

    The phase runs from start to stop; before is the output at the decision
    instant that precedes it and final the output guard before stop. As the
    top plates close, the output jumps away from final, by a capacitive
    divider that the charge sets: kick is how much farther than before its
    farthest point in the phase's first third lies from final, over nominal,
    the step that charge would make (a starved OTA's own travel is far
    shorter). The window runs from that point to stop. While the OTA recovers, the
    charge on Cf, Cs and the summing node's own capacitance is constant, so
    the output falls by the noise gain 1 + (Cs + Cp) / Cf for each volt the
    summing nodes' difference rises: the slope of a straight line through the
    approach's last high of error, where the phase ends and where the pair's
    gate capacitance is that of a pair near balance (through the whole
    recovery it reads 1.544 at tt, against 1.589 here). A starved OTA still
    slews there and gives what it gives; a slope of the wrong sign (summing
    nodes read the other way round) fails. The tail time constant is the time
    from the last instant the output is high from final to the last instant
    it is low from it, over ln(high / low): the linear end of the approach.
    """
    if not start < stop - guard:
        raise MeasureError("phase pulse shorter than its guard")
    uniform = np.arange(start, stop - guard, grid)
    wave = np.interp(uniform, time, output)
    sums = np.interp(uniform, time, summing)
    final = wave[-1]
    travel = final - before
    if abs(travel) < 1e-3:
        raise MeasureError(f"step of {travel * 1e3:.3f} mV is too small to measure")
    if not nominal > 0:
        raise MeasureError(f"nominal step {nominal} V is not positive")
    error = wave - final
    third = max(2, len(uniform) // 3)
    farthest = int(np.argmax(np.abs(error[:third])))
    size = abs(error[farthest])
    if size <= high:
        raise MeasureError(f"farthest error {size * 1e3:.2f} mV is within {high * 1e3:g} mV")
    kick = (size - abs(travel)) / nominal
    window = stop - uniform[farthest]
    approach = slice(farthest, len(uniform))
    near = np.abs(error[approach]) <= high
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than three points of the approach within {high * 1e3:g} mV")
    slope = np.polyfit(sums[approach][near], wave[approach][near], 1)[0]
    if not slope < 0:
        raise MeasureError(f"output against summing nodes has slope {slope:.3f}, not negative")
    times = uniform[approach]
    rest = np.abs(error[approach])
    tail = (_last_above(times, rest, low) - _last_above(times, rest, high)) / np.log(high / low)
    if not tail > 0:
        raise MeasureError("the approach does not pass from high to low")
    return kick, window, -slope, tail


def _last_above(time, value, level):
    """The instant, interpolated, after which value stays at or below level."""
    above = np.nonzero(value > level)[0]
    if len(above) == 0 or above[-1] == len(value) - 1:
        raise MeasureError(f"the approach does not end below {level * 1e3:g} mV")
    index = above[-1]
    fraction = (value[index] - level) / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_recovery(time, output, period, cycle, phase):
    """The step into a cycle whose p1 is held, and what p1 had left at its
    decision instant: the output there less the output half a period later."""
    instants = (cycle + phase + np.array([-1.0, 0.0, 0.5])) * period
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("held cycle outside the record")
    before, now, later = np.interp(instants, time, output)
    return now - before, now - later


# -----------------------------------------------------------------------------
# Comparator thresholds from a ramp
# -----------------------------------------------------------------------------

def decisions(time, level, bits, period, first, count, threshold):
    """Input at each decision (half a period into the cycle) and the bit that
    follows it (late in the same cycle)."""
    inputs = cycle_samples(time, level, period, first, count, 0.5)
    values = cycle_samples(time, bits, period, first, count, 0.95)
    return inputs, (values > threshold).astype(int)


def threshold_crossing(inputs, bits, rising):
    """Input at which the bit turns, on a ramp that starts on one bit and ends
    on the other.

    Where the bit turns more than once (a decision that depends on the last
    ones near the threshold, seen at ff_hot), the threshold is put where the ramp would turn
    if its bits were in order: after as many inputs as there are bits of the
    starting value. With one clean turn this is the midpoint of its two
    inputs.
    """
    start = 0 if rising else 1
    bits = np.asarray(bits)
    # a ramp must open and close on its two values: most of its first and
    # last four bits
    if len(bits) < 8 or np.mean(bits[:4] == start) <= 0.5 or np.mean(bits[-4:] == start) >= 0.5:
        raise MeasureError(f"bits {''.join(map(str, bits))} do not start at {start} and end at {1 - start}")
    index = int(np.count_nonzero(bits == start)) - 1
    return (inputs[index] + inputs[index + 1]) / 2


def offset_and_hysteresis(inputs, bits, cycles):
    """Offset and hysteresis from a triangle of cycles up and cycles down."""
    if len(inputs) != 2 * cycles:
        raise MeasureError(f"{len(inputs)} decisions, expected {2 * cycles}")
    upward = threshold_crossing(inputs[:cycles], bits[:cycles], True)
    downward = threshold_crossing(inputs[cycles:], bits[cycles:], False)
    return (upward + downward) / 2, (upward - downward) / 2


# -----------------------------------------------------------------------------
# Command line: each prints name = value lines
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.blocks")
    commands = parser.add_subparsers(dest="command", required=True)

    noise = commands.add_parser("noise")
    noise.add_argument("table")
    noise.add_argument("--low", type=float, default=1e4)
    noise.add_argument("--high", type=float, default=1e8)

    closed = commands.add_parser("closed")
    closed.add_argument("table")

    step = commands.add_parser("step")
    step.add_argument("record")
    step.add_argument("--vdd", type=float, required=True)

    integrator = commands.add_parser("integrator")
    integrator.add_argument("record")
    integrator.add_argument("--period", type=float, required=True)
    integrator.add_argument("--first", type=int, required=True)
    integrator.add_argument("--count", type=int, required=True)
    integrator.add_argument("--phase", type=float, required=True,
                            help="sampling instant, a share of the period into each cycle")
    integrator.add_argument("--release", type=int,
                            help="cycle whose sample is the state just after reset is released")
    integrator.add_argument("--alternate", type=float, default=0.0,
                            help="nominal step of alternating steps, first negative (V)")
    integrator.add_argument("--gain", type=float, default=1.0,
                            help="input-to-state gain that refers the drift to the input")
    integrator.add_argument("--readout", type=float,
                            help="input (V) sampled in the cycle after the window, the DAC "
                                 "alternating on: x1 there less the alternating step, a volt of it")

    driven = commands.add_parser("driven")
    driven.add_argument("record")
    driven.add_argument("--period", type=float, required=True)
    driven.add_argument("--first", type=int, required=True)
    driven.add_argument("--count", type=int, required=True, help="decisions read")
    driven.add_argument("--phase", type=float, required=True,
                        help="decision instant, a share of the period into each cycle")

    phase = commands.add_parser("transfer")
    phase.add_argument("record")
    phase.add_argument("--vdd", type=float, required=True)
    phase.add_argument("--period", type=float, required=True)
    phase.add_argument("--first", type=int, required=True,
                       help="first cycle whose integrating phase is measured")
    phase.add_argument("--count", type=int, required=True)
    phase.add_argument("--phase", type=float, required=True,
                       help="decision instant, a share of the period into each cycle")
    phase.add_argument("--held", type=int, required=True, help="the cycle whose p1 is held")
    phase.add_argument("--nominal", type=float, required=True,
                       help="the step the phases' charge makes with the design's capacitances (V)")

    comparator = commands.add_parser("comparator")
    comparator.add_argument("record")
    comparator.add_argument("--vdd", type=float, required=True)
    comparator.add_argument("--period", type=float, required=True)
    comparator.add_argument("--first", type=int, required=True)
    comparator.add_argument("--cycles", type=int, required=True)

    threshold = commands.add_parser("threshold")
    threshold.add_argument("record")
    threshold.add_argument("--vdd", type=float, required=True)
    threshold.add_argument("--period", type=float, required=True)
    threshold.add_argument("--first", type=int, required=True)
    threshold.add_argument("--cycles", type=int, required=True)

    spread = commands.add_parser("spread")
    spread.add_argument("records", nargs="+", help="one ramp record a mismatch draw")
    spread.add_argument("--vdd", type=float, required=True)
    spread.add_argument("--period", type=float, required=True)
    spread.add_argument("--first", type=int, required=True)
    spread.add_argument("--cycles", type=int, required=True)
    spread.add_argument("--hysteresis", type=float, required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "noise":
            table = read_table(args.table, 2)
            level, where = white_noise(table[:, 0], table[:, 1], args.low, args.high)
            print(f"white_nv = {level * 1e9:.4g}")
            print(f"white_hz = {where:.4g}")
        elif args.command == "closed":
            table = read_table(args.table, 2)
            dc, corner, tau, bandwidth = closed_loop(table[:, 0], table[:, 1])
            print(f"noise_gain = {dc:.5g}")
            print(f"f3db_mhz = {corner / 1e6:.5g}")
            print(f"tau_ns = {tau * 1e9:.5g}")
            print(f"nbw_mhz = {bandwidth / 1e6:.5g}")
        elif args.command == "step":
            record = read_wrdata(args.record, ["output", "phase", "summing"])
            size, slew, settle, tail = step_response(record["time"], record["output"], record["phase"],
                                               args.vdd / 2)
            print(f"step_mv = {size * 1e3:.5g}")
            print(f"slew_v_per_us = {slew * 1e-6:.5g}")
            print(f"settle_ns = {settle * 1e9:.5g}")
            print(f"last_2ns_uv = {tail * 1e6:.4g}")
        elif args.command == "integrator":
            record = read_wrdata(args.record, ["output", "phase", "summing"])
            samples = cycle_samples(record["time"], record["output"], args.period, args.first,
                                    args.count, args.phase)
            if args.release is not None:
                released = cycle_samples(record["time"], record["output"], args.period, args.release,
                                         1, args.phase)
                print(f"release_mv = {released[0] * 1e3:.5g}")
            if args.alternate > 0:
                positive, negative, drift = alternating_steps(samples, True, args.alternate)
                print(f"step_pos_mv = {positive * 1e3:.5g}")
                print(f"step_neg_mv = {negative * 1e3:.5g}")
                if args.readout is not None:
                    more = cycle_samples(record["time"], record["output"], args.period,
                                         args.first, args.count + 1, args.phase)
                    gain = readout_gain(more, True, args.readout)
                    print(f"readout_mv_per_v = {gain * 1e3:.5g}")
                    # x1 there: the state that the held large step starts from
                    print(f"large_from_mv = {more[-1] * 1e3:.7g}")
            elif args.readout is not None:
                raise MeasureError("the readout is read from alternating steps")
            else:
                drift, scatter = held_drift(samples)
                print(f"step_spread_mv = {scatter * 1e3:.4g}")
            print(f"drift_mv = {drift * 1e3:.5g}")
            print(f"offset_mv = {drift / args.gain * 1e3:.5g}")
        elif args.command == "driven":
            record = read_wrdata(args.record, ["x1", "x2"])
            x1 = cycle_samples(record["time"], record["x1"], args.period, args.first, args.count,
                               args.phase)
            x2 = cycle_samples(record["time"], record["x2"], args.period, args.first, args.count,
                               args.phase)
            found = driven_steps(x1, x2)
            names = ("x1_pos", "x2_pos", "step_pos", "x1_neg", "x2_neg", "step_neg")
            for name, value in zip(names, found):
                print(f"{name}_mv = {value * 1e3:.7g}")
        elif args.command == "transfer":
            record = read_wrdata(args.record, ["output", "phase", "summing"])
            time = record["time"]
            pulses = phase_pulses(time, record["phase"], args.vdd / 2)
            found = []
            for cycle in range(args.first, args.first + args.count):
                inside = [pulse for pulse in pulses
                          if cycle * args.period <= pulse[0] < (cycle + 1) * args.period]
                if len(inside) != 1:
                    raise MeasureError(f"cycle {cycle} holds {len(inside)} whole phase pulses, not one")
                before = np.interp((cycle + args.phase) * args.period, time, record["output"])
                found.append(transfer(time, record["output"], record["summing"], *inside[0], before,
                                      args.nominal))
            if not found:
                raise MeasureError("no cycle to measure")
            kick, window, gain, tail = np.mean(found, axis=0)
            step, left = held_recovery(time, record["output"], args.period, args.held, args.phase)
            print(f"steps = {len(found)}")
            print(f"kick = {kick:.5g}")
            print(f"window_ns = {window * 1e9:.5g}")
            print(f"noise_gain = {gain:.5g}")
            print(f"tail_tau_ns = {tail * 1e9:.5g}")
            print(f"held_step_mv = {step * 1e3:.6g}")
            print(f"left_mv = {left * 1e3:.5g}")
        elif args.command == "comparator":
            record = read_wrdata(args.record, ["level", "bits"])
            inputs, bits = decisions(record["time"], record["level"], record["bits"], args.period,
                                     args.first, 2 * args.cycles, args.vdd / 2)
            offset, hysteresis = offset_and_hysteresis(inputs, bits, args.cycles)
            print(f"cmp_offset_mv = {offset * 1e3:.4g}")
            print(f"cmp_hysteresis_mv = {hysteresis * 1e3:.4g}")
        elif args.command == "threshold":
            record = read_wrdata(args.record, ["level", "bits"])
            inputs, bits = decisions(record["time"], record["level"], record["bits"], args.period,
                                     args.first, args.cycles, args.vdd / 2)
            print(f"cmp_threshold_mv = {threshold_crossing(inputs, bits, True) * 1e3:.4g}")
        elif args.command == "spread":
            if len(args.records) < 2:
                raise MeasureError("a spread needs two draws or more")
            draws = []
            for path in args.records:
                record = read_wrdata(path, ["level", "bits"])
                inputs, bits = decisions(record["time"], record["level"], record["bits"],
                                         args.period, args.first, args.cycles, args.vdd / 2)
                draws.append(threshold_crossing(inputs, bits, True) - args.hysteresis)
            draws = np.array(draws)
            print(f"cmp_mean_mv = {np.mean(draws) * 1e3:.4g}")
            print(f"cmp_sigma_mv = {np.std(draws, ddof=1) * 1e3:.4g}")
            for index, draw in enumerate(draws, 1):
                print(f"cmp_draw_{index:02d}_mv = {draw * 1e3:.4g}")
    except MeasureError as error:
        print(f"measure.blocks {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
