# -----------------------------------------------------------------------------
# test_params_step.py   model/params.tcl: the integrators' step terms
# -----------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# block figures of one corner, as benches/blocks.tcl returns them; the AC
# time constants (tau1_ns, tau2_ns) differ from the step records' on purpose
FIGURES = {
    "cs1_ff": 2000.0, "cf1_ff": 6000.0, "cs2_ff": 400.0, "cf2_ff": 400.0,
    "sum_u_ff": 150.0, "sum_x1_ff": 550.0, "sum_x2_ff": 200.0,
    "int1_step_pos_mv": 200.2, "int1_step_neg_mv": -201.0, "int1_release_mv": 1.6,
    "ota1_gain_db": 74.0, "ota2_gain_db": 66.8, "int1_drift_mv": -0.4, "int2_drift_mv": 0.002,
    "tau1_ns": 2.95, "tau2_ns": 4.15, "slew1_v_per_us": 59.0, "slew2_v_per_us": 55.6,
    "cmp_offset_mv": -2.5, "cmp_hysteresis_mv": 0.1,
    "ota1_white_nv": 11.1, "ota2_white_nv": 23.4, "nbw1_mhz": 63.0, "nbw2_mhz": 54.7,
    "int1_noise_gain": 1.544, "int1_kick": 1.228, "int1_window_ns": 32.19,
    "int1_tail_tau_ns": 3.017, "int1_held_step_mv": 333.9, "int1_left_mv": 0.031,
    "int2_noise_gain": 2.826, "int2_kick": 0.21, "int2_window_ns": 34.21,
    "int2_tail_tau_ns": 3.51, "int2_held_step_mv": 299.3, "int2_left_mv": 0.0008,
    "int2_input_mv": 300.0,
}


def params(tmp_path, figures):
    assert shutil.which("tclsh"), "tclsh is not installed"
    freqs = np.logspace(0, 9, 91)
    for ota in (1, 2):
        table = tmp_path / f"ota{ota}_noise_density.txt"
        density = np.sqrt((20e-9) ** 2 + (200e-9) ** 2 / freqs)
        table.write_text("".join(f"{f:.6e} {d:.6e}\n" for f, d in zip(freqs, density)))
        figures = {**figures, f"ota{ota}_noise_file": str(table)}
    pairs = " ".join(f"{key} {value}" for key, value in figures.items())
    script = (f"source model/params.tcl\n"
              f"dict for {{k v}} [model::params {{{pairs}}} 27 0.6 {sys.executable}] "
              f"{{puts \"$k = $v\"}}\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(script)
        result = subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True,
                                timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key] = float(value)
    return result, values


def test_loop_coefficients_from_the_measured_steps(tmp_path):
    result, values = params(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    # the DAC steps' half difference over vref, taken at vref
    assert values["b1"] == pytest.approx(0.2006 / 0.6, rel=1e-12)
    assert values["b1_at_v"] == pytest.approx(0.6, rel=1e-12)
    assert values["int1_step_ratio"] == pytest.approx(0.2006 / 0.6 * 3, rel=1e-12)
    # es_int2's step over its input, not the input over the step
    assert values["b2"] == pytest.approx(299.3 / 300, rel=1e-12)
    assert values["b2_at_v"] == pytest.approx(0.3, rel=1e-12)
    # the offsets referred through the measured coefficients
    assert values["vos1"] == pytest.approx(-0.4e-3 / (0.2006 / 0.6), rel=1e-12)
    assert values["vos2"] == pytest.approx(0.002e-3 / (299.3 / 300), rel=1e-12)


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
    assert "t_int_ns" not in values


@pytest.mark.parametrize("missing", ["int1_kick", "int2_noise_gain", "int1_left_mv",
                                     "int2_input_mv", "int2_tail_tau_ns"])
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
