# -----------------------------------------------------------------------------
# test_levels.py   dynamic-range figures and the sweep's records, known answers
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.bitstream import figures, read_bits
from measure.levels import (FULL_SCALE_V, Point, analyse, largest_input, read_manifest, read_sweep,
                            tone_dbfs, trend)
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal.params"
POINTS = 2 ** 14
TONE_BIN = 5


# -----------------------------------------------------------------------------
# tone amplitude
# -----------------------------------------------------------------------------

def sine(amplitude, tone_bin=TONE_BIN, points=POINTS):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points + 0.3)


def test_tone_of_known_amplitude():
    # half and a quarter of full scale: -6.02 and -12.04 dBFS, not the power's half
    assert tone_dbfs(sine(0.5), TONE_BIN) == pytest.approx(-6.0206, abs=1e-3)
    assert tone_dbfs(sine(0.25), TONE_BIN) == pytest.approx(-12.0412, abs=1e-3)
    assert tone_dbfs(sine(1.0), TONE_BIN) == pytest.approx(0.0, abs=1e-3)


def test_tone_absent_fails():
    with pytest.raises(MeasureError):
        tone_dbfs(np.zeros(POINTS), TONE_BIN)


# -----------------------------------------------------------------------------
# trend, dynamic range, peak and the largest input, on curves of known shape
# -----------------------------------------------------------------------------

LEVELS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -4, -3, -2, -1.5, -1, -0.5, 0]


def known_curve(floor_db=93.5, top=None):
    """SNDR = level + floor_db, then the top of the curve as given."""
    top = top or {-4: 88.0, -3: 89.0, -2: 90.0, -1.5: 89.5, -1: 87.0, -0.5: 81.0, 0: 52.0}
    return [top.get(level, level + floor_db) for level in LEVELS]


def points(levels, sndr, tone_off=0.0):
    return [Point(level, value, value + 10, level + tone_off, 0.3, 0.5 + 0.01 * k)
            for k, (level, value) in enumerate(zip(levels, sndr))]


def test_trend_and_dynamic_range_of_a_known_curve():
    found = analyse(points(LEVELS, known_curve()))
    assert found["fit_slope_db_per_db"] == pytest.approx(1.0, abs=1e-9)
    # SNDR = 0 dB at -93.5 dBFS: a dynamic range of +93.5 dB, the level below full scale
    assert found["zero_sndr_level_dbfs"] == pytest.approx(-93.5, abs=1e-6)
    assert found["dynamic_range_db"] == pytest.approx(93.5, abs=1e-6)
    # fitted: the levels 20 dB or more below the peak's (-2 dBFS), so -100 to -30
    assert list(found["fit_levels"]) == [-100, -90, -80, -70, -60, -50, -40, -30]
    assert found["peak_sndr_db"] == 90.0
    assert found["peak_level_dbfs"] == -2


def test_dynamic_range_follows_the_floor():
    # 10 dB more noise is 10 dB less range, not 20 and not the other way
    assert analyse(points(LEVELS, known_curve(83.5)))["dynamic_range_db"] == pytest.approx(83.5, abs=1e-6)


def test_trend_slope_not_one_fails():
    sndr = [0.5 * level + 60.0 if level <= -20 else value for level, value in zip(LEVELS, known_curve())]
    with pytest.raises(MeasureError, match="dB a dB"):
        trend(LEVELS, sndr)


def test_trend_with_too_few_low_levels_fails():
    levels = [-30, -20, -10, -2, 0]
    with pytest.raises(MeasureError):
        trend(levels, [63.5, 73.5, 83.5, 90.0, 52.0])


@pytest.mark.parametrize("first, second, level", [(90.0, 91.0, -2), (91.0, 90.0, -3)])
def test_peak_is_the_highest_in_either_order(first, second, level):
    sndr = known_curve(top={-3: first, -2: second, -1.5: 85.0, -1: 80.0, -0.5: 70.0, 0: 52.0})
    found = analyse(points(LEVELS, sndr))
    assert found["peak_sndr_db"] == max(first, second)
    assert found["peak_level_dbfs"] == level


@pytest.mark.parametrize("short_at_minus_1, expected", [(5.9, -1.0), (6.1, -1.5)])
def test_largest_input_is_the_last_within_6_db(short_at_minus_1, expected):
    # trend: level + 93.5; at -1 dBFS 92.5 less the shortfall; -0.5 dBFS 12 dB short
    sndr = known_curve(top={-2: 90.0, -1.5: 90.5, -1: 92.5 - short_at_minus_1, -0.5: 81.0, 0: 52.0})
    assert analyse(points(LEVELS, sndr))["max_input_dbfs"] == expected
    # the same curve given from the top down
    assert largest_input(LEVELS[::-1], sndr[::-1], 1.0, 93.5) == expected


def test_largest_input_stops_below_a_dip():
    # a level 7 dB short in the middle ends what the loop follows there
    sndr = known_curve()
    sndr[LEVELS.index(-10)] = -10 + 93.5 - 7.0
    assert largest_input(LEVELS, sndr, 1.0, 93.5) == -20


def test_largest_input_not_placed_fails():
    # no level leaves the trend: the overload is above the sweep
    with pytest.raises(MeasureError, match="above the sweep"):
        largest_input(LEVELS, [level + 93.5 for level in LEVELS], 1.0, 93.5)


def test_largest_input_reported_with_its_point():
    found = analyse(points(LEVELS, known_curve()))
    assert found["max_input_dbfs"] == -1
    assert found["max_input_sndr_db"] == 87.0
    assert found["max_input_x2_peak_v"] == pytest.approx(0.5 + 0.01 * LEVELS.index(-1))


def test_record_whose_tone_is_not_its_level_fails():
    # an amplitude twice the level's: 6 dB off at every fitted level
    with pytest.raises(MeasureError, match="tone"):
        analyse(points(LEVELS, known_curve(), tone_off=6.02))


# -----------------------------------------------------------------------------
# records: levels.txt and each run's bits and log
# -----------------------------------------------------------------------------

def modulator_bits(level, floor_db=70.0, seed=7):
    """A second-order one-bit loop (unity signal transfer), 0 and 1 as the model
    writes them. Its input carries, beside the tone, 8 tones of equal size on
    every third bin from 9 to 30, which the window keeps apart: in-band noise
    floor_db below a full-scale tone."""
    count = POINTS + 512
    n = np.arange(count)
    bins = np.arange(9, 31, 3)
    size = math.sqrt(10 ** (-floor_db / 10) / len(bins))
    phases = np.random.default_rng(seed).uniform(0.0, 2 * np.pi, len(bins))
    u = 10 ** (level / 20) * np.sin(2 * np.pi * TONE_BIN * n / POINTS)
    u = u + size * np.sin(2 * np.pi * np.outer(n, bins) / POINTS + phases).sum(axis=1)
    x1 = x2 = 0.0
    bits = np.empty(count, dtype=int)
    for k in range(count):
        v = 1.0 if x2 >= 0 else -1.0
        bits[k] = v > 0
        x1 += u[k] - v
        x2 += x1 - v
    return bits


def write_sweep(folder, levels, run="tt", date="2026-12-25", amplitude_scale=1.0, x2_line=True):
    lines = ["# test sweep", f"date = {date}"] if date else ["# test sweep"]
    for level in levels:
        sub = folder / run / f"{level:.1f}"
        sub.mkdir(parents=True)
        (sub / "model_bits.txt").write_text("".join(f"{bit}\n" for bit in modulator_bits(level)))
        log = "x1_peak_v = 0.29\n" + ("x2_peak_v = 0.61\n" if x2_line else "")
        (sub / "command.log").write_text(log + "sndr_db = 1\n")
        amplitude = amplitude_scale * FULL_SCALE_V * 10 ** (level / 20)
        lines.append(f"{run} {level:.1f} {amplitude:.9g} {run}/{level:.1f} model.params")
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")


def test_sweep_reads_each_record_with_the_model_post(tmp_path):
    write_sweep(tmp_path, [-10.0, -50.0])
    date, runs = read_sweep(tmp_path, points=POINTS, tone_bin=TONE_BIN)
    assert date == "2026-12-25"
    curve = runs["tt"]
    assert [point.level for point in curve] == [-50.0, -10.0]
    for point in curve:
        stream = read_bits(tmp_path / "tt" / f"{point.level:.1f}" / "model_bits.txt", POINTS)
        assert point.sndr == figures(stream, TONE_BIN)[0]
        assert point.tone == pytest.approx(point.level, abs=0.1)
        assert point.x2_peak == 0.61
    # 40 dB of level is 40 dB of SNDR on this loop's noise floor
    assert curve[1].sndr - curve[0].sndr == pytest.approx(40.0, abs=0.2)


def test_sweep_figures_of_a_modulated_curve(tmp_path):
    levels = [-70.0, -50.0, -30.0, -20.0, -10.0, -4.0, -2.0, -1.0, 0.0, 1.0]
    write_sweep(tmp_path, levels)
    _, runs = read_sweep(tmp_path, points=POINTS, tone_bin=TONE_BIN)
    found = analyse(runs["tt"])
    # the input's noise 70 dB below full scale: SNDR = 0 dB at -70 dBFS
    assert found["dynamic_range_db"] == pytest.approx(70.0, abs=0.1)
    assert found["fit_slope_db_per_db"] == pytest.approx(1.0, abs=0.01)
    assert list(found["fit_levels"]) == [-70.0, -50.0, -30.0]
    # the loop overloads at full scale (SNDR 53 dB, 16 dB short of the trend)
    assert found["max_input_dbfs"] == -1.0


def test_sweep_with_amplitude_not_its_level_fails(tmp_path):
    write_sweep(tmp_path, [-10.0], amplitude_scale=2.0)
    with pytest.raises(MeasureError, match="dBFS"):
        read_manifest(tmp_path)


def test_sweep_without_date_fails(tmp_path):
    write_sweep(tmp_path, [-10.0], date=None)
    with pytest.raises(MeasureError, match="date"):
        read_manifest(tmp_path)


def test_sweep_with_missing_or_garbled_records_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_manifest(tmp_path)
    write_sweep(tmp_path, [-10.0, -20.0])
    (tmp_path / "tt" / "-20.0" / "model_bits.txt").unlink()
    with pytest.raises(MeasureError):
        read_sweep(tmp_path, points=POINTS, tone_bin=TONE_BIN)
    with open(tmp_path / "levels.txt", "a") as handle:
        handle.write("tt minus-ten 0.1 tt/x model.params\n")
    with pytest.raises(MeasureError):
        read_manifest(tmp_path)


def test_sweep_without_the_states_peak_fails(tmp_path):
    write_sweep(tmp_path, [-10.0], x2_line=False)
    with pytest.raises(MeasureError, match="x2_peak_v"):
        read_sweep(tmp_path, points=POINTS, tone_bin=TONE_BIN)


def test_sweep_with_a_level_twice_fails(tmp_path):
    write_sweep(tmp_path, [-10.0])
    text = (tmp_path / "levels.txt").read_text()
    (tmp_path / "levels.txt").write_text(text + text.splitlines()[-1] + "\n")
    with pytest.raises(MeasureError, match="twice"):
        read_sweep(tmp_path, points=POINTS, tone_bin=TONE_BIN)


# -----------------------------------------------------------------------------
# the model bench's amplitude option, and the sweep's own checks
# -----------------------------------------------------------------------------

def run_tcl(*args):
    assert shutil.which("tclsh"), "tclsh is not installed"
    return subprocess.run(["tclsh", *args], cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_model_bench_takes_the_amplitude(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    result = run_tcl("benches/model.tcl", "--params", str(IDEAL), "--dir", str(tmp_path), "--amplitude", "0.15")
    assert result.returncode == 0, result.stderr
    # 0.15 V of the 0.6 V full scale: -12.04 dBFS at the bitstream, not -6 or -24
    stream = read_bits(tmp_path / "model_bits.txt", 2 ** 18)
    assert tone_dbfs(stream, 79) == pytest.approx(20 * math.log10(0.15 / 0.6), abs=0.02)
    assert float(re.search(r"^sndr_db = (\S+)$", result.stdout, re.M).group(1)) > 85.0


@pytest.mark.parametrize("value", ["loud", "-0.1"])
def test_model_bench_refuses_a_garbled_amplitude(tmp_path, value):
    result = run_tcl("benches/model.tcl", "--params", str(IDEAL), "--dir", str(tmp_path), "--amplitude", value)
    assert result.returncode != 0
    assert "amplitude" in result.stderr


def test_sweep_without_a_corners_parameters_fails(tmp_path):
    result = run_tcl("benches/levels.tcl", "--blocks", str(tmp_path), "--out", str(tmp_path / "out"),
                     "--corners", "tt")
    assert result.returncode != 0
    assert "tt" in result.stderr
    assert not (tmp_path / "out" / "levels.txt").exists()


def test_sweep_refuses_a_level_above_full_scale(tmp_path):
    result = run_tcl("benches/levels.tcl", "--blocks", str(tmp_path), "--out", str(tmp_path / "out"),
                     "--levels", "-60 -20 1")
    assert result.returncode != 0
