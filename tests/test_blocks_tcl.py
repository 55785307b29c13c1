# -----------------------------------------------------------------------------
# test_blocks_tcl.py   benches/blocks.tcl: which failures it lets through
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def tcl(script, env=None):
    # from a file: tclsh reading standard input goes on after an error
    assert shutil.which("tclsh"), "tclsh is not installed"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source benches/blocks.tcl\n{script}\n")
        return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True,
                              timeout=60, env=env)


def test_only_a_ramp_that_misses_the_threshold_is_looked_for_again():
    # the message measure.blocks gives for a ramp that misses the threshold,
    # and two that must stay errors: a crashed run and a garbled record
    result = tcl('puts [blocks::outside_ramp "blocks: measure.blocks comparator: '
                 'bits 01110111111100001010 do not start at 0 and end at 1"]\n'
                 'puts [blocks::outside_ramp "blocks: ngspice failed on cmp_fine.sp"]\n'
                 'puts [blocks::outside_ramp "blocks: measure.blocks comparator: '
                 'cmp_fine.txt: line 3 has 2 columns, expected 4 columns"]')
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "0", "0"]


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_VDD="1.8", SIGNOFF_VREF="0.6", SIGNOFF_VCM="0.9", SIGNOFF_CORNER="tt")
    return env


def test_a_missing_start_up_file_fails(tmp_path):
    env = signoff_environment(tmp_path)
    result = tcl("blocks::environment\nputs ready", env)
    assert result.returncode != 0
    assert "start-up file" in result.stderr
    assert "ready" not in result.stdout
    # with the start-up file present the same environment is accepted
    start = tmp_path / "start"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    env["SPICE_USERINIT_DIR"] = str(start)
    result = tcl("blocks::environment\nputs ready", env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["ready"]


# -----------------------------------------------------------------------------
# The comparator's mismatch draw at the corner's seed
# -----------------------------------------------------------------------------

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=7 reltol=1e-3 chgtol=1e-16
.temp 27
"""


def draw_environment(tmp_path, header):
    env = signoff_environment(tmp_path)
    (tmp_path / "header.spice").write_text(header)
    start = tmp_path / "start"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    env["SPICE_USERINIT_DIR"] = str(start)
    return env


def test_draw_header_keeps_the_corner_seed_and_switches_mismatch_on(tmp_path):
    env = draw_environment(tmp_path, HEADER)
    result = tcl("blocks::environment\nset seed [blocks::header_seed]\n"
                 "puts $seed\nputs [blocks::mismatch_header $seed]", env)
    assert result.returncode == 0, result.stderr
    seed, path = result.stdout.split()
    assert seed == "7"
    text = Path(path).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7 reltol=1e-3 chgtol=1e-16\n" in text
    # the corner's own header is left as it was
    assert (tmp_path / "header.spice").read_text() == HEADER


def test_draw_header_without_one_seed_fails(tmp_path):
    for header in (HEADER.replace("seed=7 ", ""),
                   HEADER + ".options seed=8\n",
                   HEADER.replace("seed=7", "seed=seven")):
        env = draw_environment(tmp_path, header)
        result = tcl("blocks::environment\nputs [blocks::header_seed]", env)
        assert result.returncode != 0
        assert "no one seed option" in result.stderr
        shutil.rmtree(tmp_path / "start")


def test_run_takes_nominal_or_draw_only(tmp_path):
    env = draw_environment(tmp_path, HEADER)
    result = tcl("blocks::run 16", env)
    assert result.returncode != 0
    assert "takes nominal or draw, not 16" in result.stderr


# -----------------------------------------------------------------------------
# The integrators' step window ends before the input's edge
# -----------------------------------------------------------------------------

def test_step_window_ends_on_the_last_cycle_before_the_input_edge():
    result = tcl("puts [blocks::step_window]\n"
                 "puts \"$blocks::rst_cycles $blocks::run_cycles $blocks::skip_cycles\"\n"
                 "puts $blocks::decision_phase")
    assert result.returncode == 0, result.stderr
    window, settings, phase = result.stdout.splitlines()
    first, count = map(int, window.split())
    rst, run, skip = map(int, settings.split())
    phase = float(phase)
    assert first == rst + skip
    # int1_step.sp and int2_step.sp: the input steps 0.75 into cycle
    # rst + run - 2; each cycle is sampled at the decision instant
    edge = rst + run - 2 + 0.75
    last = first + count - 1 + phase
    assert last < edge < last + 1


def test_step_window_too_short_fails():
    result = tcl("set blocks::run_cycles 7\nputs [blocks::step_window]")
    assert result.returncode != 0
    assert "the step window holds 4 cycles" in result.stderr
