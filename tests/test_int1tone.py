# -----------------------------------------------------------------------------
# test_int1tone.py   the first integrator's step error on a tone
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import int1tone
from measure.int1tone import (combine, decision_states, harmonics, in_band_orders, step_error,
                              whole_periods)
from measure.loopcheck import A1, A2, B, tone_at_decisions
from measure.waveform import MeasureError

import records

AMP = 0.4
VREF = 0.6
CYCLES = 64
TONE = int1tone.CLOCK_HZ / CYCLES


def loop_with_error(u, error):
    """The ideal loop with error(u, v) added to each step's charge."""
    x1, x2, v = [0.0], [0.0], []
    for value in u:
        bit = 1.0 if value + A1 * x1[-1] + A2 * x2[-1] > 0 else -1.0
        v.append(bit)
        x2.append(x2[-1] + x1[-1])
        x1.append(x1[-1] + B * (value - bit * VREF + error(value, bit)))
    return np.array(x1), np.array(x2), np.array(v)


def cubic(c):
    """A step error of c (u / AMP)^3: its third harmonic is c / 4."""
    return lambda value, bit: c * (value / AMP) ** 3


def record(tmp_path, error, cycles=CYCLES):
    u = tone_at_decisions(AMP, int1tone.CLOCK_HZ / cycles, cycles)
    x1, _, v = loop_with_error(u, error)
    path = tmp_path / "int1_tone_bits.txt"
    records.write_record(path, x1, None, v)
    return path, u, x1, v


def test_cubic_error_reads_its_third_harmonic(tmp_path):
    c = 40e-6
    path, u, x1, v = record(tmp_path, cubic(c))
    x1_read, v_read = decision_states(path, records.VDD, CYCLES)
    assert np.allclose(x1_read, x1, atol=1e-12)
    assert np.array_equal(v_read, v)
    found = harmonics(step_error(u, x1_read, v_read, VREF), 1, AMP, [2, 3, 4, 5, 6])
    assert found[3] == pytest.approx(20 * math.log10(c / 4 / AMP), abs=0.01)
    for k in (2, 4, 5, 6):
        assert found[k] < -200


def test_fifth_and_second_harmonics(tmp_path):
    # sin^5 = (10 sin - 5 sin 3 + sin 5) / 16; an even error a (u/AMP)^2 has a
    # cos 2 term of a / 2
    c, a = 32e-6, 20e-6
    path, u, _, _ = record(tmp_path, lambda value, bit: c * (value / AMP) ** 5 + a * (value / AMP) ** 2)
    x1, v = decision_states(path, records.VDD, CYCLES)
    found = harmonics(step_error(u, x1, v, VREF), 1, AMP, [2, 3, 5])
    assert found[5] == pytest.approx(20 * math.log10(c / 16 / AMP), abs=0.01)
    assert found[3] == pytest.approx(20 * math.log10(5 * c / 16 / AMP), abs=0.01)
    assert found[2] == pytest.approx(20 * math.log10(a / 2 / AMP), abs=0.01)


def test_two_periods_put_the_harmonic_in_bin_two_k():
    u = tone_at_decisions(AMP, 2 * int1tone.CLOCK_HZ / 128, 128)
    error = 40e-6 * (u / AMP) ** 3
    assert harmonics(error, 2, AMP, [3])[3] == pytest.approx(20 * math.log10(10e-6 / AMP), abs=0.01)
    # read as one period, the bin holds nothing of it
    assert harmonics(error, 1, AMP, [3])[3] < -200


def test_reference_sign_and_edges_matter(tmp_path):
    path, u, _, _ = record(tmp_path, cubic(40e-6))
    x1, v = decision_states(path, records.VDD, CYCLES)
    right = step_error(u, x1, v, VREF)
    assert np.max(np.abs(right)) < 50e-6
    # a DAC of the wrong sign, or the bits taken one cycle late
    assert np.max(np.abs(step_error(u, x1, v, -VREF))) > 0.5
    assert np.max(np.abs(step_error(u, x1, np.roll(v, 1), VREF))) > 0.5


def test_combine_adds_powers():
    sndr, sfdr = combine(90.0, 100.0, {2: -110.0, 3: -80.0})
    assert sndr == pytest.approx(-10 * math.log10(1e-9 + 1e-8 + 1e-11), abs=1e-9)
    assert sfdr == pytest.approx(80.0)


@pytest.mark.parametrize("order", [(-85.0, -90.0), (-90.0, -85.0)])
def test_combine_takes_the_largest_harmonic_either_way(order):
    assert combine(95.0, 100.0, {3: order[0], 5: order[1]})[1] == pytest.approx(85.0)


@pytest.mark.parametrize("model_sfdr, harmonic, worst", [(84.0, -90.0, 84.0), (96.0, -90.0, 90.0)])
def test_combine_takes_the_worse_of_model_and_harmonic(model_sfdr, harmonic, worst):
    assert combine(95.0, model_sfdr, {3: harmonic})[1] == pytest.approx(worst)


def test_in_band_orders():
    assert in_band_orders(24e3, 79 * 12.6e6 / 262144) == [2, 3, 4, 5, 6]
    with pytest.raises(MeasureError):
        in_band_orders(24e3, 15e3)


def test_whole_periods():
    assert whole_periods(1024, 12.6e6 / 1024) == 1
    assert whole_periods(1024, 3 * 12.6e6 / 1024) == 3
    with pytest.raises(MeasureError):
        whole_periods(1000, 12.6e6 / 1024)


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        decision_states(tmp_path / "missing.txt", records.VDD, CYCLES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(MeasureError):
        decision_states(garbled, records.VDD, CYCLES)
    path, u, _, _ = record(tmp_path, cubic(40e-6))
    with pytest.raises(MeasureError):
        decision_states(path, records.VDD, CYCLES + 10)
    x1, v = decision_states(path, records.VDD, CYCLES)
    with pytest.raises(MeasureError):
        step_error(u, x1[:-1], v, VREF)
    with pytest.raises(MeasureError):
        step_error(u, x1, v * 0.5, VREF)
    with pytest.raises(MeasureError):
        combine(float("nan"), 90.0, {3: -90.0})
    with pytest.raises(MeasureError):
        combine(90.0, 90.0, {})


def test_main_prints_the_figures(tmp_path, capsys):
    c = 40e-6
    path, _, _, _ = record(tmp_path, cubic(c))
    assert int1tone.main([str(path), "--vdd", str(records.VDD), "--vref", str(VREF),
                          "--cycles", str(CYCLES), "--amplitude", str(AMP), "--tone", repr(TONE),
                          "--model-sndr", "90", "--model-sfdr", "100",
                          "--model-tone", repr(79 * 12.6e6 / 262144), "--band", "24e3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    h3 = 20 * math.log10(c / 4 / AMP)
    assert float(figures["h3_dbc"]) == pytest.approx(h3, abs=0.01)
    assert figures["worst_harmonic"] == "3"
    assert float(figures["sndr_db"]) == pytest.approx(-10 * math.log10(1e-9 + 10 ** (h3 / 10)), abs=0.01)
    assert float(figures["sfdr_db"]) == pytest.approx(-h3, abs=0.01)
    with pytest.raises(MeasureError):
        int1tone.main([str(path), "--vdd", "1.8", "--vref", "0.6", "--cycles", "60",
                       "--amplitude", "0.4", "--tone", repr(TONE), "--model-sndr", "90",
                       "--model-sfdr", "100", "--model-tone", "3797", "--band", "24e3"])
