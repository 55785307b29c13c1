# -----------------------------------------------------------------------------
# test_logic.py   the counter bench and the flow's report, known cases
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path, *folders):
    for folder in folders:
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run(root, *command, without=()):
    environment = {k: v for k, v in os.environ.items()
                   if not k.startswith("SIGNOFF_") and k not in without}
    return subprocess.run(command, cwd=root, env=environment, capture_output=True,
                          text=True, timeout=300)


# the report reads the work folder it is given, with or without the stock flow
def report(root):
    return run(root, "tclsh", "flow/es_count.tcl", "report", without=("FLOW_HOME",))


def failures(result):
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return int(found[0])


def rtl_copy(tmp_path):
    root = project_copy(tmp_path, "rtl", "model")
    (root / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "rtl.tcl", root / "benches")
    return root


# -----------------------------------------------------------------------------
# RTL bench
# -----------------------------------------------------------------------------

def test_rtl_clean(tmp_path):
    result = run(rtl_copy(tmp_path), "tclsh", "benches/rtl.tcl")
    assert result.returncode == 0, result.stderr
    assert failures(result) == 0
    assert len(re.findall(r"^counts, .*: 1888 checks, 0 failed$", result.stdout, re.M)) == 4
    assert "reset: 90 samples, 0 unknown" in result.stdout


def test_rtl_window_off_by_one(tmp_path):
    root = rtl_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "count_window_off_by_one.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    result = run(root, "tclsh", "benches/rtl.tcl")
    assert result.returncode == 0, result.stderr
    # seven windows of one cycle or more in each of the four runs end late
    assert len(re.findall(r"done after the last edge: got 0, expected 1", result.stdout)) == 28
    assert failures(result) >= 28


def test_rtl_unknown_after_reset(tmp_path):
    root = rtl_copy(tmp_path)
    source = root / "rtl" / "es_count.sv"
    text = source.read_text()
    source.write_text(text.replace("      count     <= '0;\n", "", 1))
    result = run(root, "tclsh", "benches/rtl.tcl")
    assert result.returncode == 0, result.stderr
    unknown = re.search(r"^reset: 90 samples, (\d+) unknown$", result.stdout, re.M)
    assert unknown and int(unknown.group(1)) > 0
    assert failures(result) >= int(unknown.group(1))


def test_rtl_missing_source(tmp_path):
    root = rtl_copy(tmp_path)
    (root / "rtl" / "es_count.sv").unlink()
    result = run(root, "tclsh", "benches/rtl.tcl")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_rtl_garbled_summary(tmp_path):
    root = rtl_copy(tmp_path)
    bench = root / "rtl" / "tb_es_count.sv"
    bench.write_text(bench.read_text().replace("checks, %0d failed", "checks and %0d failed"))
    result = run(root, "tclsh", "benches/rtl.tcl")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# -----------------------------------------------------------------------------
# Flow report, on a work folder written here
# -----------------------------------------------------------------------------

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

MARKER = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
"""


def flow_copy(tmp_path, first, last, markers, complete=True):
    root = project_copy(tmp_path, "flow")
    base = root / "build" / "flow"
    results = base / "results" / "sky130hd" / "es_count" / "base"
    logs = base / "logs" / "sky130hd" / "es_count" / "base"
    reports = base / "reports" / "sky130hd" / "es_count" / "base"
    for folder in (results, logs, reports):
        folder.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        (results / name).write_text("not a database\n")
    log = ROUTE_LOG.format(first=first, last=last)
    if not complete:
        log = log.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    (logs / "5_2_route.log").write_text(log)
    (reports / "5_route_drc.rpt").write_text(MARKER * markers)
    return root


def test_flow_route_count_last_iteration(tmp_path):
    result = report(flow_copy(tmp_path, 12, 4, 2))
    assert "detailed route: 4 violations" in result.stdout
    # the database here is not one, so the timing step must fail
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout


def test_flow_route_count_markers(tmp_path):
    result = report(flow_copy(tmp_path, 2, 3, 5))
    assert "detailed route: 5 violations" in result.stdout
    assert result.returncode != 0


def test_flow_route_incomplete(tmp_path):
    result = report(flow_copy(tmp_path, 0, 0, 0, complete=False))
    assert result.returncode != 0
    assert "routing not complete" in result.stderr


def test_flow_missing_results(tmp_path):
    root = project_copy(tmp_path, "flow")
    result = report(root)
    assert result.returncode != 0
    assert "left no 6_final.odb" in result.stderr
    assert "route_violations" not in result.stdout


def test_flow_needs_flow_home(tmp_path):
    # the stock flow without FLOW_HOME stops before it empties the work folder
    root = flow_copy(tmp_path, 12, 4, 2)
    result = run(root, "tclsh", "flow/es_count.tcl", without=("FLOW_HOME",))
    assert result.returncode != 0
    assert "flow: FLOW_HOME is not set" in result.stderr
    assert "route_violations" not in result.stdout
    assert (root / "build" / "flow" / "logs" / "sky130hd" / "es_count" / "base" / "5_2_route.log").exists()
