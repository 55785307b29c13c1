# -----------------------------------------------------------------------------
# test_blocks.py   known-answer tests of the block-simulation figures
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.blocks import (alternating_steps, closed_loop, cycle_samples, decisions, held_drift,
                            offset_and_hysteresis, read_table, step_response, threshold_crossing,
                            white_noise)
from measure.waveform import MeasureError

PERIOD = 1 / 12.6e6


# -----------------------------------------------------------------------------
# Noise density
# -----------------------------------------------------------------------------

def test_white_noise_floor_between_flicker_and_rise():
    frequency = np.logspace(0, 9, 46)
    density = np.sqrt((10e-9) ** 2 * (1 + 1e5 / frequency + (frequency / 3e8) ** 2))
    level, where = white_noise(frequency, density, 1e4, 1e8)
    assert level == pytest.approx(10e-9, rel=0.01)
    assert 1e6 <= where <= 3e7


def test_white_noise_empty_band_fails():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(MeasureError):
        white_noise(frequency, np.ones(10), 1e4, 1e8)


def test_read_table_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1 2\n3 nan\n")
    with pytest.raises(MeasureError):
        read_table(str(path), 2)
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        read_table(str(path), 2)
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "missing.txt"), 2)


# -----------------------------------------------------------------------------
# Closed-loop transfer
# -----------------------------------------------------------------------------

def one_pole(corner, dc=1.36, points=40):
    frequency = np.logspace(3, 10, 7 * points + 1)
    return frequency, dc / np.sqrt(1 + (frequency / corner) ** 2)


def test_closed_loop_one_pole():
    frequency, magnitude = one_pole(50e6)
    dc, corner, tau, bandwidth = closed_loop(frequency, magnitude)
    assert dc == pytest.approx(1.36)
    assert corner == pytest.approx(50e6, rel=1e-3)
    assert tau == pytest.approx(1 / (2 * math.pi * 50e6), rel=1e-3)
    # one pole: pi/2 times the corner, that is 1 / (4 tau)
    assert bandwidth == pytest.approx(1 / (4 * tau), rel=0.01)


def test_closed_loop_stops_at_the_notch():
    frequency, magnitude = one_pole(50e6)
    floor = 0.2 * np.ones_like(frequency)
    floor[frequency < 1e9] = 0
    _, _, _, bandwidth = closed_loop(frequency, np.maximum(magnitude, floor + 1e-6))
    # the floor above the notch would add 0.2^2 x 9 GHz / 1.36^2, about 190 MHz
    assert bandwidth == pytest.approx(50e6 * math.atan(1e9 / 50e6) * 1.0, rel=0.02)


def test_closed_loop_never_falls_fails():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(MeasureError):
        closed_loop(frequency, np.ones(100))


def test_closed_loop_not_flat_fails():
    frequency, magnitude = one_pole(5e3)
    with pytest.raises(MeasureError):
        closed_loop(frequency, magnitude)


# -----------------------------------------------------------------------------
# Step in the integrating phase
# -----------------------------------------------------------------------------

def step_record(step, slew, tau):
    """p2 from 40 to 76 ns; the output slews at slew, then settles with tau."""
    time = np.arange(0, 80e-9, 0.02e-9)
    phase = np.where((time > 40e-9) & (time < 76e-9), 1.8, 0.0)
    start = 40e-9
    linear = abs(step) - slew * tau
    ramp_end = start + linear / slew
    elapsed = time - start
    shape = np.where(time < start, 0.0,
                     np.where(time < ramp_end, slew * elapsed,
                              linear + slew * tau * (1 - np.exp(-(time - ramp_end) / tau))))
    return time, -0.1 + math.copysign(1, step) * shape, phase


@pytest.mark.parametrize("sign", [1, -1])
def test_step_slew_and_settling(sign):
    time, output, phase = step_record(sign * 0.333, 50e6, 3e-9)
    step, slew, settle, tail = step_response(time, output, phase, 0.9)
    assert step == pytest.approx(sign * 0.333, rel=1e-3)
    assert slew == pytest.approx(50e6, rel=0.02)
    ramp_ns = (0.333 - 50e6 * 3e-9) / 50e6 * 1e9
    # 1e-4 of 0.333 V from 0.15 V of exponential, against the value 1 ns
    # before p2 falls, itself short of the asymptote by the residual
    residual = 0.15 * math.exp(-(75 - 40 - ramp_ns) / 3)
    expected = ramp_ns + 3 * math.log(0.15 / (33.3e-6 + residual))
    assert settle * 1e9 == pytest.approx(expected, abs=0.1)
    assert tail == pytest.approx(residual * (math.exp(2 / 3) - 1), rel=0.05)


def test_step_without_pulse_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        step_response(time, np.zeros(100), np.zeros(100), 0.9)


def test_step_too_small_fails():
    time, output, phase = step_record(0.333, 50e6, 3e-9)
    with pytest.raises(MeasureError):
        step_response(time, np.zeros_like(output), phase, 0.9)


# -----------------------------------------------------------------------------
# Integrator steps
# -----------------------------------------------------------------------------

def staircase(steps, first=0.0):
    """A record whose value changes by steps[k] at the middle of cycle k's p2."""
    time = np.arange(0, (len(steps) + 1) * PERIOD, 0.5e-9)
    output = np.full_like(time, first)
    for index, size in enumerate(steps):
        output[time > (index + 0.75) * PERIOD] += size
    return time, output


def test_alternating_steps_known_drift():
    drift = -0.4e-3
    steps = [(-0.2 if k % 2 == 0 else 0.2) + drift + (0.001 if k % 2 else -0.001) for k in range(20)]
    time, output = staircase(steps)
    samples = cycle_samples(time, output, PERIOD, 0, 21)
    positive, negative, found = alternating_steps(samples, True, 0.2)
    assert positive == pytest.approx(0.2 + 0.001 + drift, abs=1e-9)
    assert negative == pytest.approx(-0.2 - 0.001 + drift, abs=1e-9)
    assert found == pytest.approx(drift, abs=1e-9)


def test_alternating_steps_swapped_sign_shows():
    # unequal steps, so a swap of the two means shows as well as a sign
    steps = [(0.2 if k % 2 == 0 else -0.15) for k in range(10)]
    time, output = staircase(steps)
    samples = cycle_samples(time, output, PERIOD, 0, 11)
    positive, negative, drift = alternating_steps(samples, True, 0.2)
    assert positive == pytest.approx(-0.15, abs=1e-9)
    assert negative == pytest.approx(0.2, abs=1e-9)
    assert drift == pytest.approx(0.025, abs=1e-9)
    positive, negative, _ = alternating_steps(samples, False, 0.2)
    assert positive == pytest.approx(0.2, abs=1e-9)
    assert negative == pytest.approx(-0.15, abs=1e-9)


def test_held_drift_and_short_record():
    time, output = staircase([0.05e-3] * 12)
    drift, spread = held_drift(cycle_samples(time, output, PERIOD, 0, 13))
    assert drift == pytest.approx(0.05e-3, rel=1e-6)
    assert spread == pytest.approx(0, abs=1e-12)
    with pytest.raises(MeasureError):
        held_drift(np.array([0.0, 1.0, 2.0]))
    with pytest.raises(MeasureError):
        cycle_samples(time, output, PERIOD, 0, 40)


# -----------------------------------------------------------------------------
# Comparator thresholds
# -----------------------------------------------------------------------------

def triangle(up_threshold, down_threshold, cycles=20, span=4e-3):
    """Inputs of a rising then falling ramp and the bits of a comparator that
    turns at up_threshold on the way up and down_threshold on the way down."""
    rising = np.linspace(-span / 2, span / 2, cycles)
    falling = rising[::-1]
    bits = np.concatenate([(rising > up_threshold), (falling > down_threshold)]).astype(int)
    return np.concatenate([rising, falling]), bits


def test_offset_and_hysteresis_known():
    inputs, bits = triangle(1.5e-3, -0.5e-3, cycles=401)
    offset, hysteresis = offset_and_hysteresis(inputs, bits, 401)
    assert offset == pytest.approx(0.5e-3, abs=2e-5)
    assert hysteresis == pytest.approx(1.0e-3, abs=2e-5)


def test_offset_sign_follows_threshold():
    inputs, bits = triangle(-1.2e-3, -1.2e-3, cycles=401)
    offset, hysteresis = offset_and_hysteresis(inputs, bits, 401)
    assert offset == pytest.approx(-1.2e-3, abs=2e-5)
    assert abs(hysteresis) < 2e-5


def test_threshold_outside_ramp_fails():
    inputs, bits = triangle(5e-3, 5e-3)
    with pytest.raises(MeasureError):
        offset_and_hysteresis(inputs, bits, 20)


def test_threshold_wrong_direction_fails():
    rising = np.linspace(-1e-3, 1e-3, 10)
    with pytest.raises(MeasureError):
        threshold_crossing(rising, (rising < 0).astype(int), True)


def test_decisions_sample_input_and_bit():
    cycles = 12
    time = np.arange(0, (cycles + 1) * PERIOD, 0.2e-9)
    level = 1e-3 * (time / PERIOD - 6)
    # the bit of cycle k appears a quarter period after the decision
    cycle = np.floor(time / PERIOD - 0.75)
    bits = np.where(1e-3 * (cycle + 0.5 - 6) > 0, 1.8, 0.0)
    inputs, found = decisions(time, level, bits, PERIOD, 0, cycles, 0.9)
    assert inputs == pytest.approx(1e-3 * (np.arange(cycles) + 0.5 - 6), abs=1e-9)
    assert list(found) == [int(value > 0) for value in inputs]


def test_spread_of_draws(tmp_path, capsys):
    from measure.blocks import main
    cycles = 16
    time = np.arange(0, (cycles + 4) * PERIOD, 0.5e-9)
    paths = []
    for index, threshold in enumerate([-30e-3, 10e-3, 50e-3]):
        level = np.interp(time, [0, 3 * PERIOD, (3 + cycles) * PERIOD], [-0.12, -0.12, 0.12])
        cycle = np.floor(time / PERIOD - 0.75)
        decided = np.interp((cycle + 0.5) * PERIOD, time, level)
        bits = np.where(decided > threshold, 1.8, 0.0)
        table = np.column_stack([time, level, time, bits])
        path = tmp_path / f"sample{index}.txt"
        np.savetxt(path, table)
        paths.append(str(path))
    assert main(["spread", *paths, "--vdd", "1.8", "--period", str(PERIOD), "--first", "3",
                 "--cycles", str(cycles), "--hysteresis", "0.001"]) == 0
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.strip().splitlines())
    # thresholds resolved to the 16 mV ramp step, less 1 mV of hysteresis
    draws = [float(figures[f"cmp_draw_{index:02d}_mv"]) for index in (1, 2, 3)]
    assert draws == pytest.approx([-31, 9, 49], abs=8.1)
    assert draws[0] < draws[1] < draws[2]
    assert float(figures["cmp_sigma_mv"]) == pytest.approx(np.std(draws, ddof=1), rel=1e-3)
    assert main(["spread", paths[0], "--vdd", "1.8", "--period", str(PERIOD), "--first", "3",
                 "--cycles", str(cycles), "--hysteresis", "0"]) == 1


def test_alternating_steps_short_is_measured_long_fails():
    # a starved OTA's slewed step is data; a step far over nominal is not
    steps = [(-0.06 if k % 2 == 0 else 0.06) for k in range(10)]
    time, output = staircase(steps)
    positive, negative, _ = alternating_steps(cycle_samples(time, output, PERIOD, 0, 11), True, 0.2)
    assert positive == pytest.approx(0.06, abs=1e-9)
    assert negative == pytest.approx(-0.06, abs=1e-9)
    steps = [(-0.35 if k % 2 == 0 else 0.35) for k in range(10)]
    time, output = staircase(steps)
    with pytest.raises(MeasureError):
        alternating_steps(cycle_samples(time, output, PERIOD, 0, 11), True, 0.2)


def test_threshold_of_a_ramp_that_turns_more_than_once():
    # 00010001000111111111: nine zeros, so the threshold sits between inputs 8 and 9
    inputs = np.arange(20) * 0.2e-3
    bits = np.array([int(c) for c in "00010001000111111111"])
    assert threshold_crossing(inputs, bits, True) == pytest.approx(1.7e-3, abs=1e-12)
    falling = 1 - bits
    assert threshold_crossing(inputs, falling, False) == pytest.approx(1.7e-3, abs=1e-12)
    with pytest.raises(MeasureError):
        threshold_crossing(inputs, np.zeros(20, dtype=int), True)


def test_threshold_of_a_ramp_with_a_stray_first_bit():
    # 01111111010000000000 falling: eight ones, so between inputs 7 and 8
    inputs = -np.arange(20) * 2e-3
    bits = np.array([int(c) for c in "01111111010000000000"])
    assert threshold_crossing(inputs, bits, False) == pytest.approx(-15e-3, abs=1e-12)
    with pytest.raises(MeasureError):
        threshold_crossing(inputs, np.array([int(c) for c in "00111111110000000000"]), False)


def test_recovery_rate_after_a_kick_past_the_final_value():
    # from +0.27 V of error a kick to -0.2 V, then a 7 V/us slew back to zero
    from measure.blocks import recovery_rate
    grid = 0.05e-9
    kick = np.linspace(0.27, -0.2, 40)
    ramp = -0.2 + 7e6 * np.arange(0, 25e-9, grid)
    error = np.concatenate([np.full(40, 0.27), kick, np.minimum(ramp, -1e-4)])
    assert recovery_rate(error, grid) == pytest.approx(7e6, rel=0.01)
    # the same kick away from the final value
    error = np.concatenate([np.full(40, -0.27), np.linspace(-0.27, -0.6, 40), np.minimum(-0.6 + 7e6 * np.arange(0, 90e-9, grid), 0)])
    assert recovery_rate(error, grid) == pytest.approx(7e6, rel=0.01)


# -----------------------------------------------------------------------------
# The integrating phase: kick, window, noise gain, tail, held p1
# -----------------------------------------------------------------------------

def recovery(time, travel, kick, slew, tau, start, delay=1e-9):
    """Error from the final value of one p2 that starts at start: delay into
    it the output jumps in 0.5 ns from travel to kick times the travel away,
    then recovers as d err/dt = -slew tanh(err / (slew tau))."""
    size = abs(travel)
    a = slew * tau
    far = start + delay + 0.5e-9
    largest = (1 + kick) * size
    jump = size + (largest - size) * np.clip((time - start - delay) / 0.5e-9, 0, 1)
    tanh_law = a * np.arcsinh(np.sinh(largest / a) * np.exp(-np.maximum(time - far, 0) / tau))
    return math.copysign(1, travel) * np.where(time < far, jump, tanh_law), far


def phase_record(before, travel, kick, slew, tau, gain, start=20e-9, stop=56e-9):
    """One p2 pulse from start to stop; the summing nodes hold the charge:
    output + gain * summing stays at the final value."""
    time = np.arange(0, 80e-9, 0.02e-9)
    final = before + travel
    error, far = recovery(time, travel, kick, slew, tau, start)
    output = final - error
    summing = (final - output) / gain
    phase = np.where((time > start) & (time < stop), 1.8, 0.0)
    return time, output, summing, phase, far


def expected_tail(kick, travel, slew, tau, high=0.04, low=0.008):
    a = slew * tau
    return tau * math.log(math.sinh(high / a) / math.sinh(low / a)) / math.log(high / low)


@pytest.mark.parametrize("travel, kick, gain", [(0.2, 1.2, 1.545), (-0.3, 0.25, 2.8)])
def test_transfer_known_phase(travel, kick, gain):
    from measure.blocks import transfer
    slew, tau = 59e6, 3e-9
    time, output, summing, phase, far = phase_record(-0.05, travel, kick, slew, tau, gain)
    found_kick, window, found_gain, tail = transfer(time, output, summing, 20e-9, 56e-9, -0.05,
                                                    abs(travel))
    assert found_kick == pytest.approx(kick, abs=2e-3)
    assert window == pytest.approx(56e-9 - far, abs=0.06e-9)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    # the tanh law's own tail, 0.5% over tau between 40 and 8 mV
    assert tail == pytest.approx(expected_tail(kick, travel, slew, tau), rel=0.01)
    assert tail == pytest.approx(tau, rel=0.02)


def test_transfer_kick_is_over_the_charge_step_not_a_short_travel():
    # a starved OTA: 50 mV of travel for a charge worth 200 mV, and a jump
    # 240 mV beyond where it started: a kick of 1.2, not 4.8
    from measure.blocks import transfer
    time, output, summing, phase, _ = phase_record(0.0, 0.05, 4.8, 59e6, 3e-9, 1.5)
    kick = transfer(time, output, summing, 20e-9, 56e-9, 0.0, 0.2)[0]
    assert kick == pytest.approx(1.2, abs=2e-3)
    with pytest.raises(MeasureError):
        transfer(time, output, summing, 20e-9, 56e-9, 0.0, 0.0)


def test_transfer_slower_tail_reads_longer():
    from measure.blocks import transfer
    fast = transfer(*phase_record(0.0, 0.2, 1.2, 59e6, 2e-9, 1.5)[:3], 20e-9, 56e-9, 0.0, 0.2)[3]
    slow = transfer(*phase_record(0.0, 0.2, 1.2, 59e6, 4e-9, 1.5)[:3], 20e-9, 56e-9, 0.0, 0.2)[3]
    assert slow / fast == pytest.approx(2.0, rel=0.03)


def test_transfer_refuses_what_it_cannot_read():
    from measure.blocks import transfer
    time, output, summing, phase, _ = phase_record(0.0, 0.2, 1.2, 59e6, 3e-9, 1.5)
    # summing nodes read the other way round: output and summing rise together
    with pytest.raises(MeasureError):
        transfer(time, output, -summing, 20e-9, 56e-9, 0.0, 0.2)
    # a step of 0.5 mV
    with pytest.raises(MeasureError):
        transfer(time, output * 0.0025, summing * 0.0025, 20e-9, 56e-9, 0.0, 0.2)
    # a 10 mV step, whose kick stays within the 40 mV the tail is read from
    with pytest.raises(MeasureError):
        transfer(time, output * 0.05, summing * 0.05, 20e-9, 56e-9, 0.0, 0.01)


def test_transfer_of_a_phase_that_ends_slewing():
    # the figures are read against the output at the phase's end: a phase
    # cut while the OTA slews reads the slew's last stretch as a short tail
    # (a starved OTA's record), and the model's slew term then sets its step
    from measure.blocks import transfer
    time, output, summing, phase, _ = phase_record(0.0, 0.2, 1.2, 59e6, 3e-9, 1.5)
    _, window, _, tail = transfer(time, output, summing, 20e-9, 26e-9, 0.0, 0.2)
    assert window == pytest.approx(4.5e-9, abs=0.06e-9)
    assert tail < 1e-9


def test_held_recovery_step_and_what_p1_left():
    from measure.blocks import held_recovery
    # x1 is 0.1 V at cycle 4's decision, 0.4 V at cycle 5's, then recovers
    # by 60 uV with a 5 ns time constant
    time = np.arange(0, 9 * PERIOD, 0.1e-9)
    decision = 5.5 * PERIOD
    output = np.where(time < 5.1 * PERIOD, 0.1,
                      0.4 - 60e-6 * (1 - np.exp(-np.maximum(time - decision, 0) / 5e-9)))
    step, left = held_recovery(time, output, PERIOD, 5, 0.5)
    assert step == pytest.approx(0.3, abs=1e-6)
    assert left == pytest.approx(60e-6 * (1 - math.exp(-0.5 * PERIOD / 5e-9)), rel=3e-3)
    with pytest.raises(MeasureError):
        held_recovery(time, output, PERIOD, 8, 0.5)


def integrator_record(tmp_path, steps, columns=3):
    time, output = staircase(steps)
    phase = np.where((time / PERIOD) % 1 > 0.56, 1.8, 0.0)
    table = [time, output, time, phase]
    if columns == 3:
        table += [time, np.zeros_like(time)]
    path = tmp_path / "int.txt"
    np.savetxt(path, np.column_stack(table))
    return str(path)


def test_integrator_command_samples_at_the_given_phase(tmp_path, capsys):
    from measure.blocks import main
    # each step lands 0.75 into its cycle: sampled at 0.5 or at 0.8, the
    # steps belong to different cycles, so the first step's sign flips
    steps = [(-0.2 if k % 2 == 0 else 0.2) for k in range(10)]
    path = integrator_record(tmp_path, steps)
    arguments = ["integrator", path, "--period", str(PERIOD), "--first", "0", "--count", "9",
                 "--alternate", "0.2"]
    assert main(arguments + ["--phase", "0.5"]) == 0
    early = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(early["step_pos_mv"]) == pytest.approx(200, abs=1e-6)
    assert main(arguments + ["--phase", "0.8"]) == 0
    late = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(late["step_pos_mv"]) == pytest.approx(-200, abs=1e-6)
    # a record without the summing nodes' column
    assert main(["integrator", integrator_record(tmp_path, steps, 2), "--period", str(PERIOD),
                 "--first", "0", "--count", "9", "--phase", "0.5"]) == 1


def test_transfer_command_figures_and_a_missing_pulse(tmp_path, capsys):
    from measure.blocks import main
    # two cycles, p2 from 0.56 to 1.01 of each period, steps +0.2 then -0.2 V;
    # then a cycle whose p1 is held, flat
    slew, tau, gain = 59e6, 3e-9, 1.545
    time = np.arange(0, 4 * PERIOD, 0.02e-9)
    output = np.zeros_like(time)
    summing = np.zeros_like(time)
    phase = np.zeros_like(time)
    level = 0.0
    for cycle, travel in enumerate([0.2, -0.2]):
        start, stop = (cycle + 0.56) * PERIOD, (cycle + 1.01) * PERIOD
        inside = (time >= start) & (time < (cycle + 1.5) * PERIOD)
        error, _ = recovery(time, travel, 1.2, slew, tau, start)
        output = np.where(inside, level + travel - error, output)
        summing = np.where(inside, error / gain, summing)
        phase = np.where((time > start) & (time < stop), 1.8, phase)
        level += travel
        output = np.where(time >= (cycle + 1.5) * PERIOD, level, output)
    path = tmp_path / "phase.txt"
    np.savetxt(path, np.column_stack([time, output, time, phase, time, summing]))
    arguments = ["transfer", str(path), "--vdd", "1.8", "--period", str(PERIOD), "--phase", "0.5",
                 "--held", "2", "--first", "0", "--nominal", "0.2"]
    assert main(arguments + ["--count", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert int(figures["steps"]) == 2
    # the jump's corner falls between the grid's points: up to 3 mV of slew
    assert float(figures["kick"]) == pytest.approx(1.2, abs=0.02)
    assert float(figures["noise_gain"]) == pytest.approx(gain, rel=2e-3)
    assert float(figures["tail_tau_ns"]) == pytest.approx(3.0, rel=0.02)
    assert float(figures["held_step_mv"]) == pytest.approx(-200, abs=0.01)
    assert float(figures["left_mv"]) == pytest.approx(0, abs=1e-6)
    # the held cycle has no whole phase pulse
    assert main(arguments + ["--count", "3"]) == 1


def test_readout_gain_known_coupling_and_sign():
    from measure.blocks import readout_gain
    # alternating steps -0.2 and +0.19 V (drift -5 mV a cycle); the last step,
    # a falling one, lands 0.4 V of input later and reads 0.45 mV lower
    steps = [-0.2, 0.19, -0.2, 0.19, -0.2, 0.19, -0.2 - 0.45e-3]
    samples = np.concatenate([[0.0], np.cumsum(steps)])
    assert readout_gain(samples, True, 0.4) == pytest.approx(-1.125e-3, rel=1e-9)
    # the same record read with the input's sign swapped gives the other sign
    assert readout_gain(samples, True, -0.4) == pytest.approx(1.125e-3, rel=1e-9)
    # a record whose first step is positive: the last step is a rising one
    rising = np.concatenate([[0.0], np.cumsum([0.19, -0.2, 0.19, -0.2, 0.19 + 0.3e-3])])
    assert readout_gain(rising, False, 0.4) == pytest.approx(0.75e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        readout_gain(samples, True, 0.0)
    with pytest.raises(MeasureError):
        readout_gain(samples[:3], True, 0.4)


def test_integrator_command_readout(tmp_path, capsys):
    from measure.blocks import main
    # nine alternating steps in the window (ten samples), then a rising one
    # 0.3 mV over the others into the sample after it
    steps = [(-0.2 if k % 2 == 0 else 0.2) for k in range(10)]
    steps[9] = 0.2 + 0.3e-3
    path = integrator_record(tmp_path, steps)
    arguments = ["integrator", path, "--period", str(PERIOD), "--first", "0", "--count", "10",
                 "--phase", "0.5", "--alternate", "0.2", "--readout", "0.4"]
    assert main(arguments) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(found["readout_mv_per_v"]) == pytest.approx(0.75, rel=1e-4)
    # x1 at that decision: five -0.2 and five +0.2 steps, the last 0.3 mV over
    assert float(found["large_from_mv"]) == pytest.approx(0.3, abs=1e-6)
    assert float(found["step_neg_mv"]) == pytest.approx(-200, abs=1e-6)
    # a readout asked of held steps fails
    assert main(["integrator", path, "--period", str(PERIOD), "--first", "0", "--count", "10",
                 "--phase", "0.5", "--readout", "0.4"]) == 1


def test_driven_steps_means_by_the_sign_of_x1():
    from measure.blocks import driven_steps
    # x1 alternates +0.1, -0.09 V; x2 moves by x1 + 0.1 mV a cycle
    x1 = np.array([0.1, -0.09, 0.1, -0.09, 0.1, -0.09, 0.1])
    x2 = np.concatenate([[0.0], np.cumsum(x1[:-1] + 1e-4)])
    x1_pos, x2_pos, step_pos, x1_neg, x2_neg, step_neg = driven_steps(x1, x2)
    assert (x1_pos, x1_neg) == (pytest.approx(0.1), pytest.approx(-0.09))
    assert step_pos == pytest.approx(0.1001, abs=1e-12)
    assert step_neg == pytest.approx(-0.0899, abs=1e-12)
    # x2 before the steps taken at positive x1 (0, 0.0102, 0.0204) and at negative
    assert x2_pos == pytest.approx(0.0102, abs=1e-12)
    assert x2_neg == pytest.approx(0.1001 + 0.0102, abs=1e-12)
    # the opposite order: the first step's x1 negative
    found = driven_steps(-x1, -x2)
    assert found[0] == pytest.approx(0.09) and found[2] == pytest.approx(0.0899, abs=1e-12)
    assert found[3] == pytest.approx(-0.1) and found[5] == pytest.approx(-0.1001, abs=1e-12)
    with pytest.raises(MeasureError):
        driven_steps(np.abs(x1), x2)
    with pytest.raises(MeasureError):
        driven_steps(x1[:4], x2[:4])
    with pytest.raises(MeasureError):
        driven_steps(x1, x2[:-1])


def test_driven_command_reads_both_states(tmp_path, capsys):
    from measure.blocks import main
    x1_steps = [0.1 if k == 0 else (-0.2 if k % 2 else 0.2) for k in range(9)]
    time, x1 = staircase(x1_steps)
    x2_steps = [0.0] + [value + 1e-4 for value in np.cumsum(x1_steps)[:-1]]
    _, x2 = staircase(x2_steps)
    path = tmp_path / "driven.txt"
    np.savetxt(path, np.column_stack([time, x1, time, x2]))
    assert main(["driven", str(path), "--period", str(PERIOD), "--first", "1", "--count", "8",
                 "--phase", "0.5"]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(found["x1_pos_mv"]) == pytest.approx(100, abs=1e-6)
    assert float(found["x1_neg_mv"]) == pytest.approx(-100, abs=1e-6)
    assert float(found["step_pos_mv"]) == pytest.approx(100.1, abs=1e-6)
    assert float(found["step_neg_mv"]) == pytest.approx(-99.9, abs=1e-6)
    # a record with one state only fails
    np.savetxt(path, np.column_stack([time, x1]))
    assert main(["driven", str(path), "--period", str(PERIOD), "--first", "1", "--count", "8",
                 "--phase", "0.5"]) == 1
