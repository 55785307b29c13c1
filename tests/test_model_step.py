# -----------------------------------------------------------------------------
# test_model_step.py   es_model's integrator steps for given states
# -----------------------------------------------------------------------------
# Through model/tb_es_step.sv: one line of states in, the model's x1 and x2
# after the integrating phase out. Known answers from the step's equations.
# A line of four (x1 x2 u v) is a step whose decision before was in reset
# and whose next p1 samples the same u.

import math
import re
import shutil
import subprocess

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VREF = 0.6


@pytest.fixture(scope="module")
def stepper(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("step")
    binary = folder / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "es_model.sv"),
                    str(ROOT / "model" / "tb_es_step.sv")], check=True, capture_output=True)

    def run(states, **params):
        states = [tuple(line) + (line[2], line[0], line[1], line[2], 0) if len(line) == 4 else line
                  for line in states]
        states_file = folder / "states.txt"
        out_file = folder / "out.txt"
        states_file.write_text("".join(" ".join(f"{value:.12g}" for value in line) + "\n"
                                       for line in states))
        plusargs = [f"+{key}={value}" for key, value in params.items()]
        result = subprocess.run(["vvp", "-n", str(binary), f"+states={states_file}",
                                 f"+out={out_file}", f"+vref={VREF}", *plusargs],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        rows = [tuple(map(float, line.split())) for line in out_file.read_text().splitlines()]
        shown = {key: float(value) for key, value in
                 re.findall(r"^(g[12]|slew1_solved) = (\S+)$", result.stdout, re.M)}
        note = re.search(r"^slew1 not solved: (.*)$", result.stdout, re.M)
        if note:
            shown["note"] = note.group(1)
        return rows, shown
    return run


# ideal finite terms: 200 dB of gain, no offset
IDEAL = {"gain1_db": 200, "gain2_db": 200}


def test_ideal_step_is_the_difference_equation(stepper):
    rows, _ = stepper([(0.1, -0.2, 0.3, 1), (-0.05, 0.4, -0.2, -1)], **IDEAL)
    assert rows[0][0] == pytest.approx(0.1 + (0.3 - VREF) / 3, abs=1e-9)
    assert rows[0][1] == pytest.approx(-0.2 + 0.1, abs=1e-9)
    assert rows[1][0] == pytest.approx(-0.05 + (-0.2 + VREF) / 3, abs=1e-9)
    assert rows[1][1] == pytest.approx(0.4 - 0.05, abs=1e-9)


def test_state_keeps_only_the_charge_share_of_the_shortfall(stepper):
    # linear settling (no slew given): the output falls short by the travel
    # times exp(-window / tau); the state by g / ng of that, here 1/3 / 1.5
    params = {**IDEAL, "tau1_ns": 10, "window1_ns": 20, "noise_gain1": 1.5}
    rows, _ = stepper([(0.0, 0.0, 0.0, 1)], **params)
    travel = -VREF / 3
    shortfall = travel * math.exp(-2)
    assert rows[0][0] == pytest.approx(travel - shortfall * (1 / 3) / 1.5, abs=1e-9)
    # not the whole shortfall, nor b / (1 + b) of it
    assert abs(rows[0][0] - (travel - shortfall)) > 1e-3
    assert abs(rows[0][0] - (travel - shortfall * 0.25)) > 1e-4


def test_kick_adds_to_the_travel_the_ota_recovers(stepper):
    params = {**IDEAL, "tau1_ns": 10, "window1_ns": 20, "noise_gain1": 1.5, "kick1": 1.2}
    rows, _ = stepper([(0.0, 0.0, 0.0, 1)], **params)
    travel = -VREF / 3
    assert rows[0][0] == pytest.approx(travel - 2.2 * travel * math.exp(-2) / 4.5, abs=1e-9)


def slewed(travel, kick, slew, tau, window, share):
    """The step's equation: sinh(err / a) falls as exp(-t / tau), a = slew tau."""
    a = slew * 1e-3 * tau
    error = math.copysign(a * math.asinh(math.sinh((1 + kick) * abs(travel) / a)
                                         * math.exp(-window / tau)), travel)
    return travel - share * error


def test_slewed_step_follows_the_tanh_law_and_its_input(stepper):
    # 5 V/us for 30 ns moves 150 mV: a 1.0 V charge (333 mV of travel, 733
    # with the kick) slews through the whole window
    params = {**IDEAL, "tau1_ns": 3, "window1_ns": 30, "slew1_v_per_us": 5, "kick1": 1.2,
              "noise_gain1": 1.5}
    rows, _ = stepper([(0.0, 0.0, 0.4, -1), (0.0, 0.0, 0.3, -1), (0.0, 0.0, -0.4, 1)], **params)
    share = (1 / 3) / 1.5
    for row, u, v in zip(rows, (0.4, 0.3, -0.4), (-1, -1, 1)):
        expected = slewed((u - v * VREF) / 3, 1.2, 5, 3, 30, share)
        assert row[0] == pytest.approx(expected, abs=1e-9)
    # a slewed step still moves with its input: 0.1 V less charge, 33 mV less
    # travel, of which the state keeps all but share times 2.2 of it
    assert rows[0][0] - rows[1][0] == pytest.approx(0.1 / 3 * (1 - share * 2.2), rel=1e-6)
    # and the opposite charge gives the opposite step
    assert rows[2][0] == pytest.approx(-rows[0][0], abs=1e-9)


def test_p1_leaves_its_share_of_the_travel(stepper):
    params = {**IDEAL, "left1": 0.01, "left2": -0.02}
    rows, _ = stepper([(0.05, 0.1, 0.0, 1)], **params)
    travel1, travel2 = -VREF / 3, 0.05
    assert rows[0][0] == pytest.approx(0.05 + 1.01 * travel1, abs=1e-9)
    assert rows[0][1] == pytest.approx(0.1 + 0.98 * travel2, abs=1e-9)


def test_gains_solved_so_the_measured_steps_come_back(stepper):
    # the DAC step measured as 0.2006 V at vref 0.6 and es_int2's as 0.2994 V
    # for x1 = 0.3 V, through settling that loses part of each step: the
    # solved charge gains exceed the measured ones, and the model's steps
    # from rest equal the measured ones
    params = {**IDEAL, "b1": 0.2006 / 0.6, "b1_at_v": 0.6, "b2": 0.998, "b2_at_v": 0.3,
              "tau1_ns": 3, "window1_ns": 12, "slew1_v_per_us": 40, "kick1": 1.2,
              "noise_gain1": 1.55, "tau2_ns": 3.5, "window2_ns": 14, "slew2_v_per_us": 50,
              "kick2": 0.2, "noise_gain2": 2.8}
    rows, gains = stepper([(0.0, 0.0, 0.0, 1), (0.3, 0.0, 0.0, 1)], **params)
    assert rows[0][0] == pytest.approx(-0.2006, abs=1e-9)
    assert rows[1][1] == pytest.approx(0.998 * 0.3, abs=1e-9)
    assert gains["g1"] > 0.2006 / 0.6 * 1.0005
    assert gains["g2"] > 0.998 * 1.0005
    # without a charge to solve at, the gains are the measured figures
    _, plain = stepper([(0.0, 0.0, 0.0, 1)], **{key: value for key, value in params.items()
                                                  if not key.endswith("_at_v")})
    assert plain["g1"] == pytest.approx(0.2006 / 0.6, rel=1e-9)
    assert plain["g2"] == pytest.approx(0.998, rel=1e-9)


def test_finite_gain_pole_with_the_noise_gain(stepper):
    # 40 dB, g = 1/3, ng = 1.5: pole (1 + 1.1667 / 100) / (1 + 1.5 / 100)
    params = {"gain1_db": 40, "gain2_db": 200, "noise_gain1": 1.5}
    rows, _ = stepper([(0.2, 0.0, VREF, 1)], **params)
    assert rows[0][0] == pytest.approx(0.2 * (1 + (1.5 - 1 / 3) / 100) / 1.015, abs=1e-9)


def test_readout_of_the_sampled_input(stepper):
    # x1 is read 1.2 mV a volt of the sampled u off its charge state: the
    # state is the read x1 less readout1 u, and the next read adds readout1
    # times the next u. es_int2 takes x1 as read
    params = {**IDEAL, "readout1": -1.2e-3}
    rows, _ = stepper([(0.1, -0.2, 0.5, 1, -0.3, 0.1, -0.2, 0.5, 0),
                       (0.1, -0.2, -0.3, 1, 0.5, 0.1, -0.2, -0.3, 0)], **params)
    for row, u, u_next in zip(rows, (0.5, -0.3), (-0.3, 0.5)):
        assert row[0] == pytest.approx(0.1 + 1.2e-3 * u + (u - VREF) / 3 - 1.2e-3 * u_next,
                                       abs=1e-9)
        assert row[1] == pytest.approx(-0.2 + 0.1, abs=1e-9)
    # the sign: u falling by 0.8 V into the next p1 (the first line) raises
    # the read x1 by 0.96 mV, rising (the second) lowers it as much
    assert rows[0][0] - rows[1][0] == pytest.approx(0.8 / 3 + 2 * 1.2e-3 * 0.8, abs=1e-9)


def test_what_p1_left_of_the_last_step_is_not_state(stepper):
    # the decision before read x1 0.2 V lower and x2 0.1 V higher: with left1
    # 0.01 and left2 -0.02, the states are the reads less 2 mV and plus 2 mV;
    # out of reset (running 0) the reads are the states
    params = {**IDEAL, "left1": 0.01, "left2": -0.02}
    rows, _ = stepper([(0.05, 0.1, 0.0, 1, 0.0, -0.15, 0.2, 0.0, 1),
                       (0.05, 0.1, 0.0, 1, 0.0, -0.15, 0.2, 0.0, 0)], **params)
    travel1, travel2 = -VREF / 3, 0.05
    assert rows[0][0] == pytest.approx(0.05 - 0.002 + 1.01 * travel1, abs=1e-9)
    assert rows[0][1] == pytest.approx(0.1 - 0.002 + 0.98 * travel2, abs=1e-9)
    assert rows[1][0] == pytest.approx(0.05 + 1.01 * travel1, abs=1e-9)
    assert rows[1][1] == pytest.approx(0.1 + 0.98 * travel2, abs=1e-9)


def test_garbled_state_lines_fail(stepper):
    with pytest.raises(AssertionError):
        stepper([(0.0, 0.0, 0.0, 1, 0.0, 0.0, 0.0, 0.0)], **IDEAL)
    with pytest.raises(AssertionError):
        stepper([(0.0, 0.0, 0.0, 1, 0.0, 0.0, 0.0, 0.0, 0.5)], **IDEAL)


SLEWED = {**IDEAL, "tau1_ns": 3, "window1_ns": 30, "slew1_v_per_us": 20, "kick1": 1.2,
          "noise_gain1": 1.5}


def test_slew_rate_solved_so_the_large_step_comes_back(stepper):
    # the model's own large step at 20 V/us; a measured step 0.2 mV short of
    # it asks for a lower rate, 0.2 mV over for a higher one
    rows, _ = stepper([(-0.19, 0.0, 0.4, -1)], **SLEWED)
    own = rows[0][0] + 0.19
    for miss, lower in ((-0.2e-3, True), (0.2e-3, False)):
        params = {**SLEWED, "large1_step": own + miss, "large1_q": 1.0, "large1_x1": -0.19}
        rows, shown = stepper([(-0.19, 0.0, 0.4, -1)], **params)
        assert rows[0][0] + 0.19 == pytest.approx(own + miss, abs=1e-9)
        assert (shown["slew1_solved"] < 20) == lower
        assert shown["slew1_solved"] != pytest.approx(20, rel=1e-3)
    # no large step given: the rate as given
    _, shown = stepper([(-0.19, 0.0, 0.4, -1)], **SLEWED)
    assert shown["slew1_solved"] == pytest.approx(20, rel=1e-12)


def test_a_large_step_out_of_reach_keeps_the_given_rate(stepper):
    # a step larger than the charge could make at any rate
    params = {**SLEWED, "large1_step": 0.5, "large1_q": 1.0, "large1_x1": 0.0}
    rows, shown = stepper([(0.0, 0.0, 0.4, -1)], **params)
    assert shown["slew1_solved"] == pytest.approx(20, rel=1e-12)
    assert shown["note"] == "the large step lies outside the model's reach"
