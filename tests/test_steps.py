# -----------------------------------------------------------------------------
# test_steps.py   the step maps: plan, states, comparison and coverage
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import steps
from measure.steps import B1, PERIOD, MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
VREF = 0.6


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------

def plan_arrays(rows):
    return {"reset": np.array([r[0] for r in rows]), "u": np.array([r[1] for r in rows]),
            "v": np.array([r[2] for r in rows]), "judged": np.array([r[3] for r in rows])}


def ideal_states(plan, gain1=B1, gain2=1.0):
    """x1[n], x2[n] of the difference equations through the plan, zero in
    reset and at each release."""
    cycles = len(plan["reset"])
    x1, x2 = np.zeros(cycles), np.zeros(cycles)
    for n in range(cycles - 1):
        if plan["reset"][n] or plan["reset"][n + 1]:
            continue
        x1[n + 1] = x1[n] + gain1 * (plan["u"][n] - plan["v"][n] * VREF)
        x2[n + 1] = x2[n] + gain2 * x1[n]
    return x1, x2


def write_record(path, plan, x1, x2, grid=0.25e-9, bump=0.01):
    """clk, rst_n, x1, x2 as wrdata writes them. Cycle n's p1 is
    [n T, (n + 1/2) T); the states move to cycle n's values in p2 before it,
    at (n - 0.3) T, first by bump too much, and settle to them at
    (n + 0.4) T, so only the end of p1 reads them."""
    cycles = len(plan["reset"])
    time = np.arange(0.0, (cycles - 0.4) * PERIOD, grid)
    phase = time / PERIOD
    clock = np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)
    cycle = np.clip(np.floor(phase + 0.3).astype(int), 0, cycles - 1)
    early = np.mod(phase + 0.3, 1.0) < 0.7
    # rst_n low from three quarters into the cycle before a reset cycle to a
    # quarter into the one after it
    low = np.zeros(len(time), dtype=bool)
    for n in np.nonzero(plan["reset"])[0]:
        low |= (phase >= n - 0.25) & (phase < n + 1.25)
    rst_n = np.where(low, 0.0, VDD)
    columns = []
    for value in (clock, rst_n, x1[cycle] + bump * early, x2[cycle] - bump * early):
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture(scope="module")
def planned():
    rows, counts1, counts2 = steps.plan(VREF)
    return rows, counts1, counts2


@pytest.fixture(scope="module")
def short_plan():
    rows, _, _ = steps.plan(VREF, segments=2, segment_cycles=8)
    return rows


# -----------------------------------------------------------------------------
# Maps
# -----------------------------------------------------------------------------

def test_maps_hold_the_cells_that_stay_in_the_swing():
    map1, map2 = steps.maps(VREF)
    assert map1.required.shape == (6, 8)
    assert map2.required.shape == (10, 6)
    assert np.count_nonzero(map1.required) == 36
    assert np.count_nonzero(map2.required) == 54
    # x1 at -0.25 V may step by +0.35 V, at +0.25 V it may not
    i, j = map1.cells([-0.25, 0.25], [0.35, 0.35])
    assert (i[0], j[0]) == (0, 7)
    assert i[1] == -1
    i, j = map1.cells([0.25], [-0.35])
    assert (i[0], j[0]) == (5, 0)


def test_step_size_bins_follow_the_reference():
    # b1 (0.6 + vref): 0.4 V at 0.6 V, 0.3 V at 0.3 V
    assert steps.maps(0.6)[0].step_edges[-1] == pytest.approx(0.4)
    assert steps.maps(0.3)[0].step_edges[-1] == pytest.approx(0.3)


def test_counts_place_values_in_their_bins():
    map1, _ = steps.maps(VREF)
    counts = map1.counts([0.05, 0.05, -0.05, 0.31], [0.15, -0.15, 0.15, 0.0])
    assert counts[3, 5] == 1 and counts[3, 2] == 1 and counts[2, 5] == 1
    assert counts.sum() == 3


# -----------------------------------------------------------------------------
# The plan
# -----------------------------------------------------------------------------

def test_plan_visits_every_cell_inside_the_swing(planned):
    rows, counts1, counts2 = planned
    map1, map2 = steps.maps(VREF)
    # every cell, most of them twice (the aim), nothing outside the map
    assert counts1[map1.required].min() >= 1 and counts2[map2.required].min() >= 1
    assert np.mean(counts1[map1.required] >= 2) > 0.9 and np.mean(counts2[map2.required] >= 2) > 0.9
    assert not np.any(counts1[~map1.required]) and not np.any(counts2[~map2.required])
    x1 = np.array([r[4] for r in rows])
    x2 = np.array([r[5] for r in rows])
    assert np.max(np.abs(x1)) <= steps.X1_SWING
    assert np.max(np.abs(x2)) <= steps.X2_SWING
    u = np.array([r[1] for r in rows])
    assert np.max(np.abs(u)) <= steps.FULL_SCALE


def test_plan_is_the_same_each_time(planned):
    rows, _, _ = steps.plan(VREF)
    assert rows == planned[0]


def test_plan_bits_give_the_step_sign(planned):
    plan = plan_arrays(planned[0])
    x1, _ = ideal_states(plan)
    n = np.nonzero(plan["judged"])[0]
    step = B1 * (plan["u"][n] - plan["v"][n] * VREF)
    # a one steps x1 down, a zero up
    assert np.all(np.sign(step) == -plan["v"][n])
    assert np.allclose(x1[n + 1] - x1[n], step)


def test_plan_judges_no_step_across_a_reset(planned):
    plan = plan_arrays(planned[0])
    n = np.nonzero(plan["judged"])[0]
    assert not np.any(plan["reset"][n]) and not np.any(plan["reset"][n + 1])
    # the first step after each release is the lead, not judged
    releases = np.nonzero(plan["reset"][:-1] & ~plan["reset"][1:])[0] + 1
    ends = np.nonzero(~plan["reset"][:-1] & plan["reset"][1:])[0] + 1
    assert len(releases) == len(ends) + 1 > 1
    assert np.all(np.append(ends, len(plan["reset"])) - releases == steps.SEGMENT_CYCLES)
    assert not np.any(plan["judged"][releases])
    # the release cycle samples u = 0
    assert np.all(plan["u"][releases] == 0.0)
    assert releases[0] == steps.START_RESET_CYCLES
    # reset cycles take no charge into the release: u = v vref
    held = plan["reset"]
    assert np.allclose(plan["u"][held] - plan["v"][held] * VREF, 0.0)


def test_plan_file_round_trip_and_garbled_plans_fail(tmp_path, short_plan):
    path = tmp_path / "plan.txt"
    steps.write_plan(path, short_plan)
    plan = steps.read_plan(path)
    assert np.array_equal(plan["v"], [r[2] for r in short_plan])
    table = np.loadtxt(path)
    bad = tmp_path / "bad.txt"

    def garbled(column, row, value):
        changed = table.copy()
        changed[row, column] = value
        return changed

    # a bit of 2, a cycle out of order, a plan that does not start in reset,
    # u beyond the full scale, a row cut short
    for changed in (garbled(3, -3, 2.0), garbled(0, 5, 7.0), garbled(1, 0, 0.0),
                    garbled(2, -3, 0.7)):
        np.savetxt(bad, changed)
        with pytest.raises(MeasureError):
            steps.read_plan(bad)
    lines = path.read_text().splitlines()
    bad.write_text("\n".join(lines[:6] + ["7 0 0.1"] + lines[7:]) + "\n")
    with pytest.raises(MeasureError):
        steps.read_plan(bad)
    with pytest.raises(MeasureError):
        steps.read_plan(tmp_path / "missing.txt")


def test_a_judged_step_into_a_reset_fails(tmp_path, short_plan):
    rows = list(short_plan)
    last = max(n for n, r in enumerate(rows) if not r[0] and n + 1 < len(rows) and rows[n + 1][0])
    rows[last] = rows[last][:3] + (True,) + rows[last][4:]
    path = tmp_path / "plan.txt"
    steps.write_plan(path, rows)
    with pytest.raises(MeasureError, match="reset"):
        steps.read_plan(path)


# -----------------------------------------------------------------------------
# The deck's sources
# -----------------------------------------------------------------------------

def pwl_points(text, name):
    block = text.split(f"{name} ", 1)[1].split("+ )", 1)[0]
    numbers = [float(x) for line in block.splitlines()[1:] for x in line[2:].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def level_at(points, t):
    return np.interp(t, *points)


def test_sources_set_u_in_p2_before_and_gates_in_p1(short_plan):
    text = steps.stimulus(short_plan, VDD)
    plan = plan_arrays(short_plan)
    inp, inn = pwl_points(text, "vinp"), pwl_points(text, "vinn")
    dp, dn = pwl_points(text, "vdp"), pwl_points(text, "vdn")
    for n in range(1, len(plan["u"])):
        sampled = (n + 0.45) * PERIOD
        # u is the difference of the two sides, held through p1 of its cycle
        assert level_at(inp, sampled) - level_at(inn, sampled) == pytest.approx(plan["u"][n])
        assert level_at(inp, (n - 0.2) * PERIOD) - level_at(inn, (n - 0.2) * PERIOD) == \
            pytest.approx(plan["u"][n])
        # the gates hold the cycle's bit through its p2: dp high for a one
        for t in ((n + 0.3) * PERIOD, (n + 0.99) * PERIOD):
            assert level_at(dp, t) == pytest.approx(VDD if plan["v"][n] > 0 else 0.0)
            assert level_at(dn, t) == pytest.approx(0.0 if plan["v"][n] > 0 else VDD)
    assert "steps_cycles = %d" % len(plan["u"]) in text


def test_reset_rises_in_the_release_cycle_and_falls_after_the_last_state(short_plan):
    text = steps.stimulus(short_plan, VDD)
    plan = plan_arrays(short_plan)
    rst = pwl_points(text, "vrstn")
    for n in range(len(plan["reset"])):
        # rst_n at each decision is low exactly in reset cycles
        assert (level_at(rst, (n + 0.5) * PERIOD) < VDD / 2) == plan["reset"][n]
    release = int(np.nonzero(~plan["reset"])[0][0])
    assert level_at(rst, (release + 0.2) * PERIOD) < VDD / 2
    assert level_at(rst, (release + 0.3) * PERIOD) > VDD / 2


# -----------------------------------------------------------------------------
# States and the comparison
# -----------------------------------------------------------------------------

def test_states_are_read_as_p1_ends(tmp_path, short_plan):
    plan = plan_arrays(short_plan)
    x1, x2 = ideal_states(plan)
    path = tmp_path / "steps.txt"
    write_record(path, plan, x1, x2)
    read1, read2 = steps.record_states(path, plan, VDD)
    # the bump is 10 mV until 0.4 T into p1: mid-p1 or the rising edge would show it
    assert np.max(np.abs(read1 - x1)) < 1e-9
    assert np.max(np.abs(read2 - x2)) < 1e-9


def test_a_record_off_the_plan_fails(tmp_path, short_plan):
    plan = plan_arrays(short_plan)
    x1, x2 = ideal_states(plan)
    path = tmp_path / "steps.txt"
    write_record(path, plan, x1, x2)
    other = dict(plan, reset=np.roll(plan["reset"], 1))
    with pytest.raises(MeasureError, match="rst_n"):
        steps.record_states(path, other, VDD)
    longer = {key: np.concatenate([value, value[-1:]]) for key, value in plan.items()}
    with pytest.raises(MeasureError, match="falls of clk"):
        steps.record_states(path, longer, VDD)
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(MeasureError):
        steps.record_states(path, plan, VDD)


def ideal_model(found):
    """The difference equations' states after each judged step."""
    return (found["x1"] + B1 * (found["u"] - found["v"] * VREF), found["x2"] + found["x1"])


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line
            and not line.startswith("#")}


def test_worst_difference_is_found_in_either_order(planned):
    plan = plan_arrays(planned[0])
    x1, x2 = ideal_states(plan)
    found = steps.judged_steps(plan, x1, x2)
    model = ideal_model(found)
    # two unequal differences in x1, in both orders, one of each sign
    for first, second in ((-30e-6, 12e-6), (12e-6, -30e-6)):
        shifted = (model[0].copy(), model[1])
        shifted[0][3] += first
        shifted[0][40] += second
        result = figures(steps.report(found, shifted, 1, VREF))
        assert result["worst_uv"] == pytest.approx(30.0, abs=0.01)
        # the second integrator's steps are untouched
        assert figures(steps.report(found, shifted, 2, VREF))["worst_uv"] == pytest.approx(0.0, abs=0.01)
    assert steps.worst([1.0, -3.0, 3.0, 2.0], 3) == [1, 2, 3]
    assert steps.worst([1.0, 3.0, -3.0, 2.0], 3) == [1, 2, 3]


def test_second_integrator_is_judged_on_x2_with_x1_as_its_step(planned):
    plan = plan_arrays(planned[0])
    x1, x2 = ideal_states(plan)
    found = steps.judged_steps(plan, x1, x2)
    model = ideal_model(found)
    # a second integrator at twice its gain: its differences are x1, up to 0.3 V
    doubled = (model[0], found["x2"] + 2 * found["x1"])
    result = figures(steps.report(found, doubled, 2, VREF))
    assert result["worst_uv"] == pytest.approx(np.max(np.abs(found["x1"])) * 1e6, rel=1e-6)
    assert result["worst_uv"] > 2.5e5
    assert figures(steps.report(found, doubled, 1, VREF))["worst_uv"] == pytest.approx(0.0, abs=0.01)
    result = figures(steps.report(found, model, 2, VREF))
    assert result["empty_cells"] == 0 and result["map_cells"] == 54
    assert result["fewest_visits"] >= 1


def test_a_swapped_reference_sign_shows_in_the_first_integrator(planned):
    plan = plan_arrays(planned[0])
    x1, x2 = ideal_states(plan)
    found = steps.judged_steps(plan, x1, x2)
    wrong = (found["x1"] + B1 * (found["u"] + found["v"] * VREF), found["x2"] + found["x1"])
    # 2 b1 vref = 0.4 V on every step
    assert figures(steps.report(found, wrong, 1, VREF))["worst_uv"] == pytest.approx(4e5, rel=1e-6)


def test_an_empty_cell_fails_and_names_it(planned):
    plan = plan_arrays(planned[0])
    x1, x2 = ideal_states(plan)
    found = steps.judged_steps(plan, x1, x2)
    model = ideal_model(found)
    # drop every step of x1 from -0.3 to -0.2 V with a step from +0.3 to +0.4 V
    step = B1 * (found["u"] - found["v"] * VREF)
    keep = ~((found["x1"] < -0.2) & (step > 0.3 - 1e-9))
    assert not np.all(keep)
    thinned = {key: value[keep] for key, value in found.items()}
    with pytest.raises(MeasureError, match=r"1 cells of the map not visited: x1 -0.3 V, step \+0.3 V"):
        steps.report(thinned, (model[0][keep], model[1][keep]), 1, VREF)


def test_model_output_must_match_the_steps(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("0.1 0.2\n0.1 0.2\n")
    assert steps.read_model(path, 2)[1][1] == 0.2
    with pytest.raises(MeasureError):
        steps.read_model(path, 3)
    path.write_text("0.1 0.2\n0.1 nan\n")
    with pytest.raises(MeasureError):
        steps.read_model(path, 2)
    with pytest.raises(MeasureError):
        steps.read_model(tmp_path / "missing.txt", 2)


# -----------------------------------------------------------------------------
# The command line and es_model's step bench on a synthetic record
# -----------------------------------------------------------------------------

def run(arguments):
    return subprocess.run([sys.executable, "-m", "measure.steps", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_ideal_model_meets_an_ideal_record_through_tb_es_step(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    plan_path, stimulus = tmp_path / "plan.txt", tmp_path / "stimulus.spice"
    result = run(["plan", "--vref", str(VREF), "--vdd", str(VDD), "--plan", str(plan_path),
                  "--stimulus", str(stimulus)])
    assert result.returncode == 0, result.stderr
    plan = steps.read_plan(plan_path)
    x1, x2 = ideal_states(plan)
    record = tmp_path / "steps.txt"
    write_record(record, plan, x1, x2)
    states = tmp_path / "states.txt"
    result = run(["states", str(record), str(plan_path), "--vdd", str(VDD), "--out", str(states)])
    assert result.returncode == 0, result.stderr
    vvp = tmp_path / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "model/es_model.sv", "model/tb_es_step.sv"],
                   cwd=ROOT, check=True, timeout=120)
    model = tmp_path / "model.txt"
    ideal = [line.replace(" ", "") for line in (ROOT / "tests/cases/ideal.params").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    subprocess.run(["vvp", "-n", str(vvp), f"+states={states}", f"+out={model}", f"+vref={VREF}",
                    *[f"+{line}" for line in ideal]], cwd=ROOT, check=True, capture_output=True,
                   timeout=120)
    for integrator in (1, 2):
        result = run(["compare", str(record), str(plan_path), str(model), "--vdd", str(VDD),
                      "--vref", str(VREF), "--integrator", str(integrator), "--table",
                      str(tmp_path / "table.txt")])
        assert result.returncode == 0, result.stderr
        found = figures(result.stdout.splitlines())
        assert found["worst_uv"] < 0.01
        assert found["empty_cells"] == 0
        assert found["steps"] == np.count_nonzero(plan["judged"])
    # a model run on other states is caught by its size or its values
    model.write_text("\n".join(model.read_text().splitlines()[:-1]) + "\n")
    result = run(["compare", str(record), str(plan_path), str(model), "--vdd", str(VDD),
                  "--vref", str(VREF), "--integrator", "1", "--table", str(tmp_path / "table.txt")])
    assert result.returncode != 0 and "rows" in result.stderr


def test_command_line_fails_on_a_missing_record(tmp_path, short_plan):
    plan_path = tmp_path / "plan.txt"
    steps.write_plan(plan_path, short_plan)
    result = run(["states", str(tmp_path / "none.txt"), str(plan_path), "--vdd", "1.8",
                  "--out", str(tmp_path / "states.txt")])
    assert result.returncode != 0
    assert result.stderr.startswith("steps: ")


def test_bench_script_takes_one_integrator_and_needs_signoff(tmp_path):
    assert shutil.which("tclsh"), "tclsh is not installed"
    for arguments in ([], ["int3"], ["int1", "int2"]):
        result = subprocess.run(["tclsh", "benches/steps.tcl", *arguments], cwd=ROOT,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert "usage" in result.stderr
    # without signoff's run folder it stops before any simulation
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", "benches/steps.tcl", "int1"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_plan_takes_negative_figures_as_name_value(tmp_path):
    # the bench passes block figures as --name=value: -1.2e-08 alone reads as an option
    arguments = ["plan", "--vref=0.6", "--vdd=1.8", f"--plan={tmp_path / 'plan.txt'}",
                 f"--stimulus={tmp_path / 'stimulus.spice'}", "--drift1=-3.5e-04", "--drift2=-1.2e-08"]
    result = run(arguments)
    assert result.returncode == 0, result.stderr
    assert "plan_steps = " in result.stdout


def test_a_plan_that_cannot_visit_every_cell_fails():
    with pytest.raises(MeasureError, match="do not plan every cell"):
        steps.plan(VREF, max_segments=2)
    with pytest.raises(MeasureError):
        steps.plan(-0.6)


def test_states_file_carries_the_next_u_and_the_decision_before(planned, tmp_path):
    plan = plan_arrays(planned[0])
    x1, x2 = ideal_states(plan)
    found = steps.judged_steps(plan, x1, x2)
    path = tmp_path / "states.txt"
    steps.write_states(path, found)
    table = np.loadtxt(path, ndmin=2)
    assert table.shape == (len(found["cycle"]), 9)
    n = found["cycle"]
    assert np.allclose(table[:, 0], x1[n]) and np.allclose(table[:, 1], x2[n])
    assert np.allclose(table[:, 2], plan["u"][n]) and np.allclose(table[:, 3], plan["v"][n])
    # the next cycle's u, not the last one's, and the other way round
    assert np.allclose(table[:, 4], plan["u"][n + 1])
    assert np.allclose(table[:, 7], plan["u"][n - 1])
    assert np.allclose(table[:, 5], x1[n - 1]) and np.allclose(table[:, 6], x2[n - 1])
    # the plan judges no step just after a release: every decision before a
    # judged step is running; one put in reset reads 0 there alone
    assert np.all(table[:, 8] == 1)
    held = {**plan, "reset": plan["reset"].copy()}
    held["reset"][n[5] - 1] = True
    steps.write_states(path, steps.judged_steps(held, x1, x2))
    table = np.loadtxt(path, ndmin=2)
    assert list(np.nonzero(table[:, 8] == 0)[0]) == [5]
