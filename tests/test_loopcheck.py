# -----------------------------------------------------------------------------
# test_loopcheck.py   loop equation check against known trajectories
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.loopcheck import A1, A2, B, check
from measure.waveform import MeasureError

import records


def trajectory(u, vref, cycles, x2_gain=1.0, a2=A2):
    """Ideal loop at a DC input u."""
    return records.trajectory(np.full(cycles, u), vref, x2_gain, a2)


@pytest.mark.parametrize("u", [-0.3, 0.0, 0.21])
def test_ideal_loop_passes(u):
    assert check(u, *trajectory(u, 0.6, 256), 0.6) == (0, 0, 0)


def test_dead_second_integrator_is_caught():
    x1, x2, v = trajectory(0.21, 0.6, 256, x2_gain=0.0, a2=0.0)
    step1, step2, decision = check(0.21, x1, x2, v, 0.6)
    assert step1 == 0
    assert step2 > 100


def test_lost_summer_branch_is_caught():
    x1, x2, v = trajectory(0.21, 0.6, 256, a2=0.0)
    assert check(0.21, x1, x2, v, 0.6)[2] > 0


def test_summer_branch_within_tolerance_passes():
    # an x1 branch at 0.95 of nominal, as es_sum reads at tt
    x1, x2, v = [0.0], [0.0], []
    for n in range(256):
        bit = 1.0 if 0.21 + 0.95 * A1 * x1[-1] + A2 * x2[-1] > 0 else -1.0
        v.append(bit)
        x2.append(x2[-1] + x1[-1])
        x1.append(x1[-1] + B * (0.21 - bit * 0.6))
    assert check(0.21, np.array(x1), np.array(x2), np.array(v), 0.6) == (0, 0, 0)


def test_wrong_decision_is_caught():
    x1, x2, v = trajectory(0.1, 0.6, 64)
    bad = v.copy()
    n = int(np.argmax(np.abs(0.1 + A1 * x1[:-1] + A2 * x2[:-1])))
    bad[n] = -bad[n]
    assert check(0.1, x1, x2, bad, 0.6)[2] == 1


def test_reference_sign_matters():
    x1, x2, v = trajectory(0.1, 0.6, 64)
    assert check(0.1, x1, x2, v, -0.6)[0] > 0


def test_step_errors_known_offset():
    from measure.loopcheck import step_errors

    x1, x2, v = trajectory(0.1, 0.6, 32)
    x1 = x1.copy()
    x1[5:] += 0.002
    worst1, worst2 = step_errors(0.1, x1, x2, v, 0.6)
    assert worst1 == pytest.approx(0.002, abs=1e-9)
    assert worst2 == pytest.approx(0.002, abs=1e-9)


def test_bad_input_fails():
    x1, x2, v = trajectory(0.1, 0.6, 16)
    with pytest.raises(MeasureError):
        check(0.1, x1[:-1], x2, v, 0.6)
    with pytest.raises(MeasureError):
        check(0.1, x1, x2, v * 0.5, 0.6)
    x1[3] = np.nan
    with pytest.raises(MeasureError):
        check(0.1, x1, x2, v, 0.6)


def test_states_from_record(tmp_path):
    from measure.loopcheck import states

    x1, x2, v = trajectory(0.21, 0.6, 12)
    records.write_record(tmp_path / "record.txt", x1, x2, v)
    got1, got2, gotv = states(tmp_path / "record.txt", 1.8, 11)
    assert got1 == pytest.approx(x1[:12])
    assert got2 == pytest.approx(x2[:12])
    assert list(gotv) == list(v[:11])
    assert check(0.21, got1, got2, gotv, 0.6) == (0, 0, 0)
