# -----------------------------------------------------------------------------
# test_model_step.py   es_model's integrator steps for given states
# -----------------------------------------------------------------------------
# Through model/tb_es_step.sv: one line of states in, the model's x1 and x2
# after the integrating phase out. Known answers from the step's equations.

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
        shown = dict(re.findall(r"^(g[12]) = (\S+)$", result.stdout, re.M))
        return rows, {key: float(value) for key, value in shown.items()}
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
