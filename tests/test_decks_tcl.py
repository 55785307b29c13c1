# -----------------------------------------------------------------------------
# test_decks_tcl.py   benches/decks.tcl: set-up, deck text and figures
# -----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
import time
from pathlib import Path

import pytest

from test_blocks_tcl import signoff_environment

ROOT = Path(__file__).resolve().parent.parent


def tcl(script, env):
    assert shutil.which("tclsh"), "tclsh is not installed"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "script.tcl"
        path.write_text(f"source benches/decks.tcl\n{script}\n")
        return subprocess.run(["tclsh", str(path)], cwd=ROOT, capture_output=True, text=True,
                              timeout=60, env=env)


def with_start_file(tmp_path):
    env = signoff_environment(tmp_path)
    start = tmp_path / "start"
    start.mkdir()
    (start / ".spiceinit").write_text("set num_threads=1\n")
    env["SPICE_USERINIT_DIR"] = str(start)
    return env


def test_setup_without_start_up_file_fails(tmp_path):
    result = tcl("decks::setup testmode\nputs ready", signoff_environment(tmp_path))
    assert result.returncode != 0
    assert result.stderr.startswith("testmode: ") and "start-up file" in result.stderr
    assert "ready" not in result.stdout


def test_setup_without_a_run_folder_fails(tmp_path):
    env = with_start_file(tmp_path)
    del env["SIGNOFF_DIR"]
    result = tcl("decks::setup density\nputs ready", env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_setup_checks_the_variables_a_bench_requires(tmp_path):
    env = with_start_file(tmp_path)
    env["SIGNOFF_VDD"] = "1.8"
    env["SIGNOFF_CORNER"] = ""
    result = tcl("decks::setup int1_tone {VDD}\nputs ready", env)
    assert result.returncode == 0 and result.stdout.split() == ["ready"]
    result = tcl("decks::setup int1_tone {VDD CORNER}\nputs ready", env)
    assert result.returncode != 0
    assert result.stderr.startswith("int1_tone: SIGNOFF_CORNER is not set")
    assert "ready" not in result.stdout


def test_interpreter_is_python_or_the_one_named(tmp_path):
    env = with_start_file(tmp_path)
    env.pop("PYTHON", None)
    assert tcl("puts $decks::interpreter", env).stdout.split() == ["python3"]
    env["PYTHON"] = "/opt/other/python"
    assert tcl("puts $decks::interpreter", env).stdout.split() == ["/opt/other/python"]


def test_deck_is_title_header_cells_then_body(tmp_path):
    env = with_start_file(tmp_path)
    result = tcl('decks::setup testmode\n'
                 'decks::write run "* title" "* own title\\n.include \\$ROOT/x.spice\\n.end"', env)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines == ["* title", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                     f".include {ROOT}/x.spice", ".end"]


def test_figure_is_read_and_a_missing_one_fails(tmp_path):
    env = with_start_file(tmp_path)
    result = tcl('decks::setup testmode\n'
                 'puts [decks::figure "a = 1\\nx1_mean_v = -0.0042\\n" x1_mean_v]\n'
                 'decks::figure "count = many" count', env)
    assert result.stdout.split() == ["-0.0042"]
    assert result.returncode != 0
    assert "no figure count" in result.stderr


def test_param_reads_a_number_or_expression_and_fails_on_text(tmp_path):
    env = with_start_file(tmp_path)
    deck = ".param amp = 0.4\n.param fin = '12.6e6 / 1024'\n.param name = abc\n"
    result = tcl('decks::setup sine\n'
                 f'set deck "{deck}"\n'
                 'puts [decks::param $deck amp a.sp]\n'
                 'puts [decks::param $deck fin a.sp]\n'
                 'decks::param $deck name a.sp', env)
    assert [float(value) for value in result.stdout.split()] == [0.4, 12.6e6 / 1024]
    assert result.returncode != 0
    assert "a.sp: no .param name that is a number" in result.stderr


def test_python_runs_a_module_in_the_root_and_a_failure_names_it(tmp_path):
    env = with_start_file(tmp_path)
    result = tcl('decks::setup sine\n'
                 'puts [decks::python {measure.int1tone --help} help]\n'
                 'decks::python {measure.int1tone missing.txt} "int1_tone post"', env)
    assert "first-integrator step error on a tone" in result.stdout
    assert result.returncode != 0
    assert result.stderr.startswith("sine: int1_tone post: ")


def with_fake_ngspice(tmp_path, script):
    env = with_start_file(tmp_path)
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/bash\n" + script)
    program.chmod(0o755)
    env["PATH"] = f"{folder}:{env['PATH']}"
    return env


def test_a_run_in_the_background_lets_the_bench_go_on_and_finish_returns_its_log(tmp_path):
    env = with_fake_ngspice(tmp_path, 'sleep 1\necho "ran $2 in $(pwd)"\n')
    result = tcl('decks::setup sine\n'
                 'set run [decks::start record]\n'
                 'puts beside\n'
                 'puts [decks::finish record $run]\n'
                 'puts [decks::ngspice block]', env)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line]
    assert lines == ["beside", f"ran record.sp in {tmp_path}", f"ran block.sp in {tmp_path}"]
    assert (tmp_path / "record.log").read_text() == f"ran record.sp in {tmp_path}\n"


@pytest.mark.parametrize("script, said", [
    ("echo partial\nexit 3\n", "sine: ngspice failed on record.sp"),
    ("echo 'Error: unknown subckt'\n", "sine: record.sp: Error: unknown subckt"),
], ids=["failed run", "error in its log"])
def test_a_failed_or_erring_run_fails_the_bench(tmp_path, script, said):
    env = with_fake_ngspice(tmp_path, script)
    result = tcl("decks::setup sine\ndecks::finish record [decks::start record]\nputs after", env)
    assert result.returncode != 0
    assert result.stderr.startswith(said)
    assert "after" not in result.stdout


def test_a_failing_bench_stops_its_run_in_the_background(tmp_path):
    env = with_fake_ngspice(tmp_path, 'echo $$ > ran.pid\nsleep 3\necho finished > ran.end\n')
    result = tcl("decks::setup sine\n"
                 "set run [decks::start record]\n"
                 "after 500\n"
                 "decks::fail {block simulations failed}", env)
    assert result.returncode != 0
    assert result.stderr.startswith("sine: block simulations failed")
    assert (tmp_path / "ran.pid").exists()
    time.sleep(4)
    assert not (tmp_path / "ran.end").exists()
