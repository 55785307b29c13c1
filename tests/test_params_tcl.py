# -----------------------------------------------------------------------------
# test_params_tcl.py   model/params.tcl: es_model's terms from block figures
# -----------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# block figures of one corner, as benches/blocks.tcl returns them
FIGURES = {
    "cs1_ff": 2000.0, "cf1_ff": 6000.0, "cs2_ff": 400.0, "cf2_ff": 400.0,
    "sum_u_ff": 150.0, "sum_x1_ff": 550.0, "sum_x2_ff": 200.0,
    "int1_step_pos_mv": 200.2, "int1_step_neg_mv": -201.0, "int1_release_mv": 1.6,
    "int1_readout_mv_per_v": -1.13, "int1_large_from_mv": -190.0, "int1_input_mv": 400.0,
    "ota1_gain_db": 74.0, "ota2_gain_db": 66.8, "int1_drift_mv": -0.37, "int2_drift_mv": 0.0004,
    "tau1_ns": 2.95, "tau2_ns": 4.15, "slew1_v_per_us": 59.0, "slew2_v_per_us": 55.6,
    "cmp_offset_mv": -2.5, "cmp_hysteresis_mv": 0.1,
    "ota1_white_nv": 11.1, "ota2_white_nv": 23.4, "nbw1_mhz": 63.0, "nbw2_mhz": 54.7,
    "int1_noise_gain": 1.544, "int1_kick": 1.228, "int1_window_ns": 32.19,
    "int1_tail_tau_ns": 3.017, "int1_held_step_mv": 333.9, "int1_left_mv": 0.031,
    "int2_noise_gain": 2.826, "int2_kick": 0.21, "int2_window_ns": 34.21,
    "int2_tail_tau_ns": 3.51, "int2_held_step_mv": 299.3, "int2_left_mv": 0.0008,
    "int2_input_mv": 300.0,
    # int2_driven.sp: b2 0.998, vos2 +0.1 mV, OTA2's leak from 66.8 dB and
    # noise gain 2.826 with Cs2 = Cf2 (the steps follow from these)
    "int2_driven_x1_pos_mv": 100.2, "int2_driven_x2_pos_mv": -99.9,
    "int2_driven_step_pos_mv": 100.1450042018, "int2_driven_x1_neg_mv": -99.9,
    "int2_driven_x2_neg_mv": 0.3, "int2_driven_step_neg_mv": -99.6005369496,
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


def test_comparator_offset_is_the_block_figure(tmp_path):
    result, values = params(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    # the comparator's offset and hysteresis as found, in volts, sign kept
    assert values["cmp_offset"] == pytest.approx(-2.5e-3, rel=1e-12)
    assert values["cmp_hyst"] == pytest.approx(0.1e-3, rel=1e-12)
    # b1 from the measured DAC steps (unequal, so a swapped sign shows), and
    # a1 from unequal capacitances: Cx1 / Cu, not its inverse
    assert values["b1"] == pytest.approx((200.2 + 201.0) / 1200, rel=1e-12)
    assert values["a1"] == pytest.approx(550 / 150, rel=1e-12)
    # a spread in the figures adds no draw of its own
    result, spread = params(tmp_path, {**FIGURES, "cmp_sigma_mv": 5.0})
    assert result.returncode == 0, result.stderr
    assert spread["cmp_offset"] == values["cmp_offset"]


def test_missing_comparator_offset_fails(tmp_path):
    figures = {key: value for key, value in FIGURES.items() if key != "cmp_offset_mv"}
    result, values = params(tmp_path, figures)
    assert result.returncode != 0
    assert "block figure cmp_offset_mv is missing" in result.stderr
    assert "cmp_offset" not in values
