# -----------------------------------------------------------------------------
# test_params_step.py   model/params.tcl: the integrators' step terms
# -----------------------------------------------------------------------------

import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

from test_params_tcl import FIGURES as BLOCK_FIGURES, ROOT, params

# block figures of one corner, as benches/blocks.tcl returns them (those of
# test_params_tcl.py with other drifts); the AC time constants (tau1_ns,
# tau2_ns) differ from the step records' on purpose
FIGURES = {**BLOCK_FIGURES, "int1_drift_mv": -0.4, "int2_drift_mv": 0.002}


def test_loop_coefficients_from_the_measured_steps(tmp_path):
    result, values = params(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    # the DAC steps' half difference over vref, taken at vref
    assert values["b1"] == pytest.approx(0.2006 / 0.6, rel=1e-12)
    assert values["b1_at_v"] == pytest.approx(0.6, rel=1e-12)
    assert values["int1_step_ratio"] == pytest.approx(0.2006 / 0.6 * 3, rel=1e-12)
    # es_int2's gain with x1 from OTA1: the difference of its steps less
    # OTA2's leak on x2 over the difference of x1 (the figures are built with
    # b2 0.998 and vos2 +0.1 mV; without the leak b2 reads 2.3e-4 high), at
    # half that difference; the ideal-driven large step beside it
    assert values["b2"] == pytest.approx(0.998, rel=1e-9)
    assert values["b2_at_v"] == pytest.approx(0.10005, rel=1e-12)
    assert values["int2_large_step_ratio"] == pytest.approx(299.3 / 300, rel=1e-12)
    # the offsets referred through the measured coefficients
    assert values["vos1"] == pytest.approx(-0.4e-3 / (0.2006 / 0.6), rel=1e-12)
    assert values["vos2"] == pytest.approx(0.1e-3, rel=1e-6)
    assert values["vos2_ideal_source"] == pytest.approx(0.002e-3 / 0.998, rel=1e-9)


def test_phase_terms_come_from_the_step_records(tmp_path):
    result, values = params(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    assert values["noise_gain1"] == pytest.approx(1.544)
    assert values["noise_gain2"] == pytest.approx(2.826)
    assert values["kick1"] == pytest.approx(1.228)
    assert values["kick2"] == pytest.approx(0.21)
    assert values["window1_ns"] == pytest.approx(32.19)
    assert values["window2_ns"] == pytest.approx(34.21)
    # the records' tails, not the AC decks' time constants
    assert values["tau1_ns"] == pytest.approx(3.017)
    assert values["tau2_ns"] == pytest.approx(3.51)
    assert values["slew1_v_per_us"] == pytest.approx(59.0)
    # what p1 left over the held step (mV over mV), not its inverse
    assert values["left1"] == pytest.approx(0.031 / 333.9, rel=1e-12)
    assert values["left2"] == pytest.approx(0.0008 / 299.3, rel=1e-12)
    # the readout in V/V from mV/V, its sign kept
    assert values["readout1"] == pytest.approx(-1.13e-3, rel=1e-12)
    # the large step for the slew solve: es_int1's held step with the charge
    # of u_step on a dn cycle (u + vref), from x1 less the readout of u_step
    # and less p1's remainder of the -201 mV step into it
    assert values["large1_step"] == pytest.approx(0.3339, rel=1e-12)
    assert values["large1_q"] == pytest.approx(1.0, rel=1e-12)
    assert values["large1_x1"] == pytest.approx(-0.19 + 1.13e-3 * 0.4 + 0.031 / 333.9 * 0.201,
                                                rel=1e-12)
    assert "t_int_ns" not in values


@pytest.mark.parametrize("missing", ["int1_kick", "int2_noise_gain", "int1_left_mv",
                                     "int2_input_mv", "int2_tail_tau_ns",
                                     "int1_readout_mv_per_v", "int2_driven_step_neg_mv",
                                     "int2_driven_x2_pos_mv", "int1_large_from_mv"])
def test_a_missing_step_figure_fails(tmp_path, missing):
    figures = {key: value for key, value in FIGURES.items() if key != missing}
    result, values = params(tmp_path, figures)
    assert result.returncode != 0
    assert f"block figure {missing} is missing" in result.stderr


def test_a_garbled_step_figure_fails(tmp_path):
    result, _ = params(tmp_path, {**FIGURES, "int1_window_ns": "nan?"})
    assert result.returncode != 0
    result, _ = params(tmp_path, {**FIGURES, "int2_input_mv": 0.0})
    assert result.returncode != 0


def test_every_step_term_is_an_es_model_parameter(tmp_path):
    script = ("source model/params.tcl\n"
              "foreach n {b1_at_v b2_at_v noise_gain1 noise_gain2 kick1 kick2 window1_ns window2_ns "
              "left1 left2 tau1_ns slew2_v_per_us t_int_ns int1_step_ratio} "
              "{puts \"$n [model::known $n]\"}\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(script)
        result = subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True,
                                timeout=60)
    known = dict(line.split() for line in result.stdout.splitlines())
    assert result.returncode == 0, result.stderr
    assert all(known[name] == "1" for name in list(known)[:12])
    # the old fixed phase time is gone; the step ratio is printed, not read
    assert known["t_int_ns"] == "0"
    assert known["int1_step_ratio"] == "0"


def test_driven_steps_must_straddle_zero(tmp_path):
    result, _ = params(tmp_path, {**FIGURES, "int2_driven_x1_neg_mv": 0.5})
    assert result.returncode != 0
    assert "do not straddle zero" in result.stderr
